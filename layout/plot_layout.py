#!/usr/bin/env python3
# Layout snapshot

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/lna_core_layout.png")
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

# load the layout with the kit's layer colours
if not gds.is_file():
    sys.exit(f"plot_layout: {gds} not found")
print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.load_layout(str(gds), True)
layer_props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if layer_props.is_file():
    view.load_layer_props(str(layer_props))
view.max_hier()

# frame the top cell with a small margin
layout = view.cellview(0).layout()
box = layout.top_cell().dbbox().enlarged(5, 5)
view.zoom_box(box)
height = round(width * box.height() / box.width())

# write the PNG
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), width, height)
print(f"plot_layout: wrote {png}, {width} x {height}, {png.stat().st_size // 1024} kB")
