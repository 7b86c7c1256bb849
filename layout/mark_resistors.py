#!/usr/bin/env python3
# Mark rppd bodies with EXTBlock

import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d wants EXTBlock 0.18 um around the whole resistor poly, heads included.
ENCLOSURE_UM = 0.18


def local_region(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: mark_resistors.py CELL.gds")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"mark_resistors: {path} not found")

    layout = db.Layout()
    layout.read(str(path))
    extblock = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)

    # find rppd bodies cell by cell, as Magic keeps each device in its own cell
    marked = 0
    for cell in layout.each_cell():
        body = local_region(cell, layout, POLYRES)
        if body.is_empty():
            continue
        body = body.interacting(local_region(cell, layout, SALBLOCK))
        body = body.interacting(local_region(cell, layout, PSD))
        body = body.not_interacting(local_region(cell, layout, NSD))
        if body.is_empty():
            continue

        # add the contact heads, then grow by the enclosure
        heads = local_region(cell, layout, GATPOLY).interacting(body)
        resistor = (body + heads).merged()
        cell.shapes(extblock).insert(resistor.sized(grow))
        count = body.count()
        marked += count
        print(f"mark_resistors: {cell.name}: {count} rppd body")

    if marked == 0:
        sys.exit(f"mark_resistors: no rppd body found in {path}")
    layout.write(str(path))
    print(f"mark_resistors: marked {marked} rppd bodies in {path}")


if __name__ == "__main__":
    main()
