"""Datasheet curves of the dual-band LNA."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
DETECTOR_CORNERS = ("tt", "slow_hot")
BANDS_GHZ = ((2.40, 2.4835), (5.15, 5.35))
CENTRES_GHZ = (2.45, 5.25)
LIMIT_ROWS = ("s21_2g45", "s21_5g25", "s11_low_band", "s11_high_band", "notch_frequency",
              "nf_2g45", "nf_5g25", "detector_2g45", "detector_5g25")
LOW_GAIN_ROWS = {"lg_s21_2g45": ("min", "max"), "lg_s21_5g25": ("min", "max"),
                 "lg_s11_low_band": ("max",), "lg_s11_high_band": ("max",)}
PARAMETERS = {"S11": (0, 0), "S21": (1, 0), "S12": (0, 1), "S22": (1, 1)}
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:green"}


class CurveFileError(ValueError):
    pass


def numeric_rows(path, columns, comments):
    """Return the numeric rows of a text file as an array, skipping comment lines."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CurveFileError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CurveFileError(f"{path}: unreadable: {error}") from None
    rows = []
    for number, text in enumerate(lines, 1):
        text = text.strip()
        if not text or text.startswith(comments):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise CurveFileError(f"{path}:{number}: {len(fields)} columns where {columns} belong")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveFileError(f"{path}:{number}: not a number in {text!r}") from None
    if not rows:
        raise CurveFileError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveFileError(f"{path}: holds nan or inf")
    return data


def read_touchstone(path):
    """Return the frequencies in Hz and the 2-port S-matrices of a Touchstone file in RI format."""
    path = Path(path)
    data = numeric_rows(path, 9, ("!", "#"))
    options = [line.split() for line in path.read_text().splitlines() if line.startswith("#")]
    expected = ["#", "hz", "s", "ri", "r", "50"]
    if len(options) != 1 or [field.lower() for field in options[0]] != expected:
        raise CurveFileError(f"{path}: option line is not '# Hz S RI R 50'")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise CurveFileError(f"{path}: frequencies do not rise")
    pairs = data[:, 1::2] + 1j*data[:, 2::2]
    # Touchstone orders a 2-port row as S11 S21 S12 S22
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return frequency, s


def read_noise_figure(path):
    """Return frequencies in Hz and noise figures in dB from the noise sweep."""
    data = numeric_rows(path, 2, ("*",))
    return data[:, 0], data[:, 1]


def read_detector_rise(path):
    """Return {band in GHz: (powers in dBm, rises in mV)} from the detector sweep."""
    data = numeric_rows(path, 4, ("*",))
    curves = {}
    for band in np.unique(data[:, 0]):
        rows = data[data[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        curves[float(band)] = (rows[:, 1], rows[:, 3])
    return curves


def netlist_source(run_folder):
    """Name what the run simulated, from the cell comments that signoff writes in cells.spice."""
    path = Path(run_folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CurveFileError(f"{path}: missing, so the source of the curves is unknown") from None
    cells = {}
    for line in lines:
        if line.startswith(".subckt"):
            cells.setdefault(line.split()[1], "schematic")
        if line.startswith("* ") and ", extracted" in line:
            cells[line[2:].split(",")[0]] = "extracted"
    if not cells:
        raise CurveFileError(f"{path}: no cells")
    kinds = set(cells.values())
    if kinds == {"schematic"}:
        return "schematic"
    if kinds == {"extracted"}:
        if "dualband_top" in cells:
            return "extracted layout"
        return "extracted leaves, estimated wiring"
    return "partly extracted"


def spec_rows(path, names):
    """Return {row: (min, max)} of the named [[spec]] rows and the whole table of a TOML file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CurveFileError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CurveFileError(f"{path}: unreadable: {error}") from None
    rows = {row.get("name"): (row.get("min"), row.get("max")) for row in table.get("spec", [])}
    missing = [name for name in names if name not in rows]
    if missing:
        raise CurveFileError(f"{path}: no rows {', '.join(missing)}")
    return {name: rows[name] for name in names}, table


def read_limits(path):
    """Return {row: (min, max)} and {corner: description} from the locked limits."""
    rows, table = spec_rows(path, LIMIT_ROWS)
    corners = {}
    for corner in table.get("corner", []):
        corners[corner["name"]] = (f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, "
                                   f"{corner['temp']:g} \u00b0C)")
    return rows, corners


def read_low_gain_limits(path):
    """Return {row: (min, max)} of the project's low-gain rows, each holding the bounds drawn."""
    rows, _ = spec_rows(path, LOW_GAIN_ROWS)
    for name, sides in LOW_GAIN_ROWS.items():
        for side in sides:
            if rows[name][("min", "max").index(side)] is None:
                raise CurveFileError(f"{path}: row {name} has no {side}")
    return rows


class Runs:
    """Finds the files that signoff sim left for each bench and corner."""

    def __init__(self, root):
        self.root = Path(root)
        self.sources = set()

    def file(self, bench, corner, name):
        found = sorted(self.root.glob(f"**/{bench}/{corner}/{name}"),
                       key=lambda path: path.stat().st_mtime)
        if not found:
            raise CurveFileError(f"no {name} of bench {bench} at {corner} under {self.root} "
                                 "(make curves runs the benches)")
        if len(found) > 1:
            print(f"  {len(found)} runs hold {bench}/{corner}/{name}, taking the newest")
        print(f"  reading {found[-1]}")
        self.sources.add(netlist_source(found[-1].parent))
        return found[-1]

    def source(self):
        if len(self.sources) != 1:
            raise CurveFileError(f"the runs come from different netlists: {sorted(self.sources)}")
        return next(iter(self.sources))


def shade_bands(axes):
    for index, (low, high) in enumerate(BANDS_GHZ):
        axes.axvspan(low, high, color="gold", alpha=0.35, lw=0,
                     label="bands" if index == 0 else None)


def centre_limits(axes, levels, marker, label):
    """Mark a limit that holds at each band centre, pointing into the allowed side."""
    axes.plot(CENTRES_GHZ, levels, marker, color="red", ms=8, ls="none", label=label)


def band_limits(axes, levels, label):
    """Draw a limit that holds over each whole band as a red segment."""
    for index, ((low, high), level) in enumerate(zip(BANDS_GHZ, levels)):
        axes.hlines(level, low, high, colors="red", linewidths=3,
                    label=label if index == 0 else None)


def bound_label(kind, levels):
    """Word a limit at each band centre, naming both levels only when they differ."""
    text = f"{levels[0]:g}" if levels[0] == levels[1] else f"{levels[0]:g} and {levels[1]:g}"
    return f"limit: {kind} {text} dB at 2.45 and 5.25 GHz"


def draw_corners(axes, curves, corners, parameter, low, high, style="-", labelled=True):
    """Draw one S-parameter in dB from low to high GHz, one line a corner."""
    row, column = PARAMETERS[parameter]
    for corner, (frequency, s) in curves.items():
        ghz = frequency/1e9
        keep = (ghz >= low) & (ghz <= high)
        db = 20*np.log10(np.abs(s[keep, row, column]))
        axes.plot(ghz[keep], db, style, color=COLOURS.get(corner), lw=1.2,
                  label=corners[corner] if labelled else None)


def corner_list(corners):
    names = list(corners)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def finish(axes, figure, title, path, outside=False):
    axes.grid(True, alpha=0.4)
    if outside:
        axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    else:
        axes.legend(fontsize=7, loc="best")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"  wrote {path}")


def plot_sparameters(curves, limits, corners, source, low, high, name, out):
    """Plot S21 and S11 in dB from low to high GHz, one line a corner."""
    s21_min = [limits["s21_2g45"][0], limits["s21_5g25"][0]]
    s11_max = [limits["s11_low_band"][1], limits["s11_high_band"][1]]
    notch_low, notch_high = limits["notch_frequency"]
    paths = []
    for parameter in ("S21", "S11"):
        figure, axes = plt.subplots(figsize=(6.4, 4.2))
        shade_bands(axes)
        if parameter == "S21":
            axes.axvspan(notch_low, notch_high, color="grey", alpha=0.15, lw=0,
                         label=f"notch window, {notch_low:g} to {notch_high:g} GHz")
        draw_corners(axes, curves, corners, parameter, low, high)
        if parameter == "S21":
            centre_limits(axes, s21_min, "^", f"limit: at least {min(s21_min):g} dB at "
                          "2.45 and 5.25 GHz")
        else:
            band_limits(axes, s11_max, f"limit: at most {max(s11_max):g} dB over each band")
        axes.set_xlim(low, high)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(f"{parameter} (dB)")
        path = Path(out) / f"{parameter.lower()}_{name}.png"
        title = (f"{parameter} from {low:g} to {high:g} GHz\n{source.capitalize()}, "
                 f"at {corner_list(curves)}")
        finish(axes, figure, title, path)
        paths.append(path)
    return paths


def zoom_axes(curves, corners, parameter, figsize=(6.4, 4.2)):
    """A figure of one S-parameter from 2 to 6 GHz with the bands shaded and the corners drawn."""
    figure, axes = plt.subplots(figsize=figsize)
    shade_bands(axes)
    draw_corners(axes, curves, corners, parameter, 2, 6)
    return figure, axes


def finish_zoom(axes, figure, parameter, suffix, mode, curves, source, out, outside=False):
    """Label a 2 to 6 GHz figure of one mode and write it as <parameter>_zoom_<suffix>.png."""
    axes.set_xlim(2, 6)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(f"{parameter} (dB)")
    path = Path(out) / f"{parameter.lower()}_zoom_{suffix}.png"
    title = (f"{parameter} {mode} from 2 to 6 GHz\n{source.capitalize()}, "
             f"at {corner_list(curves)}")
    finish(axes, figure, title, path, outside=outside)
    return path


def plot_low_gain(curves, rows, corners, source, out):
    """Plot S21 and S11 in low gain from 2 to 6 GHz against the project's low-gain rows."""
    s21_min = [rows["lg_s21_2g45"][0], rows["lg_s21_5g25"][0]]
    s21_max = [rows["lg_s21_2g45"][1], rows["lg_s21_5g25"][1]]
    s11_max = [rows["lg_s11_low_band"][1], rows["lg_s11_high_band"][1]]
    paths = []
    for parameter in ("S21", "S11"):
        figure, axes = zoom_axes(curves, corners, parameter)
        if parameter == "S21":
            centre_limits(axes, s21_min, "^", bound_label("at least", s21_min))
            centre_limits(axes, s21_max, "v", bound_label("at most", s21_max))
            # leave room under the curves, where the legend goes
            bottom, top = axes.get_ylim()
            axes.set_ylim(bottom - 0.4*(top - bottom), top)
        else:
            band_limits(axes, s11_max, f"limit: at most {max(s11_max):g} dB over each band")
        paths.append(finish_zoom(axes, figure, parameter, "lg", "in low gain (LG high)",
                                 curves, source, out))
    return paths


def plot_both_gains(high_gain, low_gain, corners, source, parameter, out):
    """Plot one S-parameter from 2 to 6 GHz in high gain (solid) and low gain (dashed)."""
    figure, axes = zoom_axes(high_gain, corners, parameter, figsize=(8.4, 4.2))
    draw_corners(axes, low_gain, corners, parameter, 2, 6, style="--", labelled=False)
    axes.plot([], [], "-", color="grey", lw=1.2, label="high gain")
    axes.plot([], [], "--", color="grey", lw=1.2, label="low gain")
    return finish_zoom(axes, figure, parameter, "gains", "in high and low gain", high_gain,
                       source, out, outside=True)


def plot_power_down(curves, corners, source, out):
    """Plot S21 and S11 in power-down from 2 to 6 GHz."""
    paths = []
    for parameter in ("S21", "S11"):
        figure, axes = zoom_axes(curves, corners, parameter)
        paths.append(finish_zoom(axes, figure, parameter, "pd", "in power-down (EN low)",
                                 curves, source, out))
    return paths


def plot_noise(curves, limits, corners, source, out):
    """Plot the noise figure from 1 to 7 GHz, clipped above the bands' range."""
    figure, axes = plt.subplots(figsize=(8.4, 4.2))
    shade_bands(axes)
    for corner, (frequency, nf) in curves.items():
        axes.plot(frequency/1e9, nf, color=COLOURS.get(corner), lw=1.2, label=corners[corner])
    levels = [limits["nf_2g45"][1], limits["nf_5g25"][1]]
    centre_limits(axes, levels, "v", f"limit: at most {levels[0]:g} dB at 2.45 GHz, "
                  f"{levels[1]:g} dB at 5.25 GHz")
    top = 12
    frequency, nf = max(curves.values(), key=lambda curve: np.max(curve[1]))
    if np.max(nf) > top:
        axes.text(frequency[np.argmax(nf)]/1e9, top - 0.3, f"notch, up to {np.max(nf):.0f} dB",
                  ha="center", va="top", fontsize=7, backgroundcolor="white")
    axes.set_xlim(1, 7)
    axes.set_ylim(0, top)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    path = Path(out) / "noise_figure.png"
    title = (f"Noise figure from a 290 K source, 1 to 7 GHz\n{source.capitalize()}, "
             f"at {corner_list(curves)}")
    finish(axes, figure, title, path, outside=True)
    return path


def plot_detector(curves, limits, corners, source, out):
    """Plot the rise at TEST against available power, one line a band and corner."""
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    styles = {2.45: "-o", 5.25: "--s"}
    for corner, bands in curves.items():
        for band, (power, rise) in sorted(bands.items()):
            axes.semilogy(power, np.clip(rise, 1e-3, None), styles.get(band, "-"),
                          color=COLOURS.get(corner), ms=4, lw=1.2,
                          label=f"{band:g} GHz, {corners[corner]}")
    least = max(limits["detector_2g45"][0], limits["detector_5g25"][0])
    axes.plot([-25], [least], "^", color="red", ms=9,
              label=f"limit: at least {least:g} mV at -25 dBm in each band")
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Rise at TEST (mV)")
    path = Path(out) / "detector_rise.png"
    title = (f"Detector rise at TEST in test mode, 1 Mohm and 10 pF load\n"
             f"{source.capitalize()}, at {corner_list(curves)}")
    finish(axes, figure, title, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from the sweep benches.")
    parser.add_argument("runs", nargs="?", default=ROOT / "build" / "signoff",
                        help="folder holding the runs of signoff sim (default build/signoff)")
    parser.add_argument("--out", default=ROOT / "build" / "curves" / "plots",
                        help="folder for the PNG files")
    parser.add_argument("--limits", default=ROOT / "signoff" / "dualband_lna.limits.toml")
    parser.add_argument("--rows", default=ROOT / "signoff" / "dualband_lna.toml",
                        help="configuration holding the project's low-gain rows")
    options = parser.parse_args(argv)

    try:
        print(f"== limits from {options.limits} and {options.rows}")
        limits, corners = read_limits(options.limits)
        low_gain_limits = read_low_gain_limits(options.rows)
        runs = Runs(options.runs)
        Path(options.out).mkdir(parents=True, exist_ok=True)

        # read every run first, so a missing one stops the script before any plot
        print(f"== runs under {options.runs}")
        wide = {corner: read_touchstone(runs.file("sparam_sweep", corner, "sparam_wide.s2p"))
                for corner in CORNERS}
        zoom = {corner: read_touchstone(runs.file("sparam_sweep", corner, "sparam_zoom.s2p"))
                for corner in CORNERS}
        zoom_low_gain = {corner: read_touchstone(runs.file("sparam_sweep", corner,
                                                           "sparam_zoom_lg.s2p"))
                         for corner in CORNERS}
        zoom_power_down = {corner: read_touchstone(runs.file("sparam_sweep", corner,
                                                             "sparam_zoom_pd.s2p"))
                           for corner in CORNERS}
        noise = {corner: read_noise_figure(runs.file("noise_sweep", corner, "noise_figure.txt"))
                 for corner in CORNERS}
        detector = {corner: read_detector_rise(runs.file("detector_sweep", corner,
                                                          "detector_rise.txt"))
                    for corner in DETECTOR_CORNERS}
        source = runs.source()

        print(f"== plots of the {source} into {options.out}")
        plot_sparameters(wide, limits, corners, source, 0.1, 15, "wide", options.out)
        plot_sparameters(zoom, limits, corners, source, 2, 6, "zoom", options.out)
        plot_low_gain(zoom_low_gain, low_gain_limits, corners, source, options.out)
        for parameter in ("S22", "S12"):
            plot_both_gains(zoom, zoom_low_gain, corners, source, parameter, options.out)
        plot_power_down(zoom_power_down, corners, source, options.out)
        plot_noise(noise, limits, corners, source, options.out)
        plot_detector(detector, limits, corners, source, options.out)
    except CurveFileError as error:
        print(f"plot_curves failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
