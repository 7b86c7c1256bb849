"""Band-shift screening of dies at wafer sort"""

import argparse
import math
import os
import re
import sys

import numpy as np

from . import parameters as parameter_files
from . import screen

# process groups: the specification's corners that judge a die, and the corner it is sorted at
GROUPS = {
    "typical": (["tt"], "tt"),
    "slow": (["slow_cold", "slow_hot"], "sort_slow"),
    "fast": (["fast_cold"], "sort_fast"),
}

# specification rows that a die must meet at each of its corners
ROWS = {
    "s21_2g45_db": (8.0, None),
    "s21_5g25_db": (8.0, None),
    "s11_low_band_db": (None, -7.0),
    "s11_high_band_db": (None, -7.0),
    "notch_ghz": (3.3, 3.9),
    "notch_depth_db": (12.0, None),
}

# a notch outside the model's search window fails its rows instead of voiding the run
NOTCH_ROWS = ("notch_ghz", "notch_depth_db")

# tester readings: a lower limit on the in-band rises, a window on the sort tones
READINGS = {
    "rise_2g45_mv": "low",
    "rise_5g25_mv": "low",
    "rise_3g3_mv": "window",
    "rise_3g9_mv": "window",
    "sort_ratio_db": "window",
}
RISES = ("rise_2g45_mv", "rise_5g25_mv", "rise_3g3_mv", "rise_3g9_mv")

# the transistor bench that measures each rise, for the check of the model
TRANSISTOR_BENCH = {"rise_2g45_mv": "detector", "rise_5g25_mv": "detector",
                    "rise_3g3_mv": "sort_tones", "rise_3g9_mv": "sort_tones"}

# The meter reads each rise as two DC readings, idle and with the tone, each with
# this repeatability, so a rise carries sqrt(2) times it.
METER_MV = 0.1

# share of the good dies of the setting seed left outside each side of each limit
GUARD = 0.001
TRADE_OFF = (0.0, 0.0005, 0.001, 0.0025, 0.005)

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")


class ScreeningError(RuntimeError):
    pass


def find_parameters(pattern, corner):
    """Path of a corner's saved model parameters, from a pattern with {corner} in it."""
    path = pattern.format(corner=corner)
    if not os.path.isfile(path):
        raise ScreeningError(f"no model parameters for {corner}: {path} not found")
    return path


def read_figures(path):
    """Figures of each bench from the lines 'BENCH CORNER: name=value, ...' of a run record.

    Each figure is kept as its range (low, high), because signoff prints a name that a
    bench printed more than once as "low..high".
    """
    if not os.path.isfile(path):
        raise ScreeningError(f"{path} not found")
    figures = {}
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            text = text.strip()
            if not text:
                continue
            match = FIGURE_LINE.match(text)
            if not match:
                raise ScreeningError(f"{path}:{number}: unreadable line: {text!r}")
            bench = figures.setdefault(match.group(1), {})
            for item in match.group(3).split(","):
                name, _, value = item.strip().partition("=")
                low, _, high = value.partition("..")
                try:
                    low = float(low)
                    high = float(high) if high else low
                except ValueError:
                    raise ScreeningError(f"{path}:{number}: unreadable figure {item.strip()!r}")
                bench[name] = (low, high)
    return figures


def calibration(figures, corner):
    """Transistor rise over model rise for each reading, from one corner's runs."""
    model = figures.get("model")
    if model is None:
        raise ScreeningError(f"no model figures at {corner}")
    factors = {}
    for name in RISES:
        bench = figures.get(TRANSISTOR_BENCH[name], {})
        if name not in bench or name not in model:
            raise ScreeningError(f"no {name} from {TRANSISTOR_BENCH[name]} and the model at {corner}")
        transistors, modelled = bench[name], model[name]
        if transistors[0] != transistors[1] or modelled[0] != modelled[1]:
            raise ScreeningError(f"{name} at {corner} has more than one value")
        if not modelled[0] > 0:
            raise ScreeningError(f"the model's {name} at {corner} is not positive")
        factors[name] = transistors[0] / modelled[0]
    return factors


def meets(figures, rows=ROWS):
    """True for each die that meets every row."""
    good = None
    for name, (low, high) in rows.items():
        values = np.asarray(figures[name], dtype=float)
        missing = ~np.isfinite(values)
        if np.any(missing) and name not in NOTCH_ROWS:
            raise ScreeningError(f"{name} has no value for some dies")
        passing = ~missing
        if low is not None:
            passing &= np.where(missing, False, values >= low)
        if high is not None:
            passing &= np.where(missing, False, values <= high)
        good = passing if good is None else good & passing
    return good


def tester_readings(figures, factors, generator):
    """Rises as the tester reads them, corrected to the transistors, with the meter's
    repeatability, and the ratio of the sort tones."""
    readings = {}
    for name in RISES:
        values = np.asarray(figures[name], dtype=float) * factors[name]
        readings[name] = values + generator.normal(0, METER_MV * math.sqrt(2), values.shape)
    # Each sort rise is floored at one repeatability before the ratio is taken, because
    # the ratio of two rises below the meter's resolution means nothing.
    readings["sort_ratio_db"] = 10 * np.log10(np.maximum(readings["rise_3g3_mv"], METER_MV)
                                              / np.maximum(readings["rise_3g9_mv"], METER_MV))
    return readings


def draw(loaded, factors, dies, seed):
    """Draw dies of every process group, judge them and read them at sort."""
    population = {}
    for offset, (group, (corners, sort)) in enumerate(GROUPS.items()):
        generator = np.random.default_rng([seed, offset])
        capacitor, inductor, local = screen.random_dies(dies, int(generator.integers(2**32)))

        # take each corner once, the die's capacitor factor in place of the corner's own scale
        figures = {corner: screen.figures(loaded[corner], capacitor / loaded[corner]["cap_scale"],
                                          inductor, local)
                   for corner in dict.fromkeys(corners + [sort])}

        # judge every die at the specification's corners of its process
        failed = {name: np.zeros(dies, dtype=bool) for name in ROWS}
        for corner in corners:
            for name, bounds in ROWS.items():
                failed[name] |= ~meets({name: figures[corner][name]}, {name: bounds})

        # read the detector at the sort corner
        population[group] = {
            "good": ~np.any(list(failed.values()), axis=0),
            "failed": failed,
            "readings": tester_readings(figures[sort], factors[sort], generator),
        }
    return population


def set_limits(population, guard=GUARD):
    """One limit set for every process, from the good dies' readings of every group."""
    limits = {}
    for name, kind in READINGS.items():
        values = np.concatenate([part["readings"][name][part["good"]]
                                 for part in population.values()])
        if len(values) == 0:
            raise ScreeningError("no good dies to set limits on")
        low = float(np.quantile(values, guard))
        high = float(np.quantile(values, 1 - guard)) if kind == "window" else None
        limits[name] = (low, high)
    return limits


def rejected(readings, limits):
    """True for each die that falls outside any limit."""
    reject = None
    for name, (low, high) in limits.items():
        out = readings[name] < low
        if high is not None:
            out |= readings[name] > high
        reject = out if reject is None else reject | out
    return reject


def wilson(hits, total, z=1.96):
    """Share and its 95% Wilson score interval."""
    if total <= 0:
        raise ScreeningError("no dies to take a share of")
    share = hits / total
    centre = (share + z * z / (2 * total)) / (1 + z * z / total)
    half = z * math.sqrt(share * (1 - share) / total + z * z / (4 * total * total)) / (1 + z * z / total)
    return share, max(0.0, centre - half), min(1.0, centre + half)


def score(population, limits):
    """Failing dies, those caught, good dies and those rejected, by group and in all."""
    rows = []
    totals = np.zeros(4, dtype=int)
    for group, part in population.items():
        reject = rejected(part["readings"], limits)
        bad = ~part["good"]
        counts = np.array([np.sum(bad), np.sum(reject & bad),
                           np.sum(part["good"]), np.sum(reject & part["good"])])
        rows.append((group, *counts.tolist()))
        totals += counts
    rows.append(("all", *totals.tolist()))
    return rows


def share_text(hits, total):
    if total == 0:
        return "no dies"
    share, low, high = wilson(hits, total)
    return f"{100 * share:.1f}% ({100 * low:.1f} to {100 * high:.1f}%)"


def report(limits, rows, population, dies, seeds):
    lines = [f"screening: {dies} dies a process group, limits set on seed {seeds[0]} "
             f"with {100 * GUARD:g}% of the good dies outside each side, scored on seed {seeds[1]}",
             "limits:"]
    for name, (low, high) in limits.items():
        upper = f"{high:.2f}" if high is not None else "none"
        lines.append(f"  {name}: low {low:.2f}, high {upper}")
    lines.append("group    failing  caught  share caught (95%)      good  rejected  share rejected (95%)")
    for group, bad, caught, good, overkill in rows:
        lines.append(f"{group:8s} {bad:7d} {caught:7d}  {share_text(caught, bad):22s} {good:6d} "
                     f"{overkill:9d}  {share_text(overkill, good)}")
    lines.append("rows missed by the scored dies:")
    for group, part in population.items():
        counts = ", ".join(f"{name} {int(np.sum(mask))}" for name, mask in part["failed"].items())
        lines.append(f"  {group}: {counts}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="path of each corner's model parameters, with {corner}")
    parser.add_argument("records", help="path of each corner's figure record, with {corner}")
    parser.add_argument("--dies", type=int, default=4000)
    parser.add_argument("--seeds", type=int, nargs=2, default=(1, 2))
    arguments = parser.parse_args(argv)
    if arguments.dies < 2000:
        raise ScreeningError("the screening needs at least 2,000 dies a corner")
    if arguments.seeds[0] == arguments.seeds[1]:
        raise ScreeningError("limits must be scored on a fresh seed")

    # load each corner and check the model's rises against the transistors
    corners = list(dict.fromkeys(corner for spec, sort in GROUPS.values() for corner in spec + [sort]))
    loaded, factors = {}, {}
    print("screening: transistor rise over model rise at the nominal die")
    for corner in corners:
        path = find_parameters(arguments.parameters, corner)
        loaded[corner] = parameter_files.load(path)
        factors[corner] = calibration(read_figures(arguments.records.format(corner=corner)), corner)
        ratios = ", ".join(f"{name} {value:.3f}" for name, value in factors[corner].items())
        print(f"  {corner}: {ratios}", flush=True)

    # set the limits on one seed, score them on another
    setting = draw(loaded, factors, arguments.dies, arguments.seeds[0])
    limits = set_limits(setting)
    scoring = draw(loaded, factors, arguments.dies, arguments.seeds[1])
    print("\n".join(report(limits, score(scoring, limits), scoring, arguments.dies,
                           arguments.seeds)))

    # show what other guard bands would trade, each set and scored the same way
    print("guard band trade-off, all groups:")
    for guard in TRADE_OFF:
        _, bad, caught, good, overkill = score(scoring, set_limits(setting, guard))[-1]
        print(f"  {100 * guard:5.2f}% a side: caught {share_text(caught, bad)}, "
              f"rejected {share_text(overkill, good)}")


if __name__ == "__main__":
    try:
        main()
    except ScreeningError as error:
        sys.exit(f"screening: {error}")
