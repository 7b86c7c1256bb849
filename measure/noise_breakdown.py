"""Noise contributions from ngspice noise summaries."""

import os
import re
import sys
from collections import OrderedDict

LINE = re.compile(r"^(\S.*?)\s*=\s*([-+0-9.eE]+)\s*$")
REPEATED = re.compile(r"^(.*x\w*?\d)[a-z]$")


class NoiseFileError(ValueError):
    pass


def read_summary(path):
    """Return the output noise density and each element's total, in V/sqrt(Hz)."""
    values = OrderedDict()
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            text = text.strip()
            if not text:
                continue
            match = LINE.match(text)
            if not match:
                raise NoiseFileError(f"{path}:{number}: unreadable line: {text!r}")
            values.setdefault(match.group(1), float(match.group(2)))
    if "onoise_spectrum" not in values or "frequency" not in values:
        raise NoiseFileError(f"{path}: no onoise_spectrum or frequency")
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = OrderedDict()
    for name in names:
        # skip the partial terms, which extend their element's name
        if any(name != other and name.startswith(other) and name[len(other)] in "_ "
               for other in names):
            continue
        totals[name] = values[name]
    if not totals:
        raise NoiseFileError(f"{path}: no element contributions")
    return values["frequency"], values["onoise_spectrum"], totals


def instance_path(element):
    """Instance path of an element below the device under test."""
    if "." not in element:
        return ["bench " + element[len("onoise_"):]]
    path = element.split(".", 1)[1].split(".")[:-1]
    if path and path[0] == "xdut":
        path = path[1:]
    return path or [element]


def group_name(path):
    """Name an instance, with repeated instances (xm1a, xm1b, ...) merged."""
    repeated = REPEATED.match(path[-1])
    if repeated:
        path = path[:-1] + [repeated.group(1)]
    return ".".join(path)


def shares(path, tolerance=0.02):
    """Share of the output noise power for each group, checked against the total."""
    frequency, total, elements = read_summary(path)
    power = OrderedDict()
    instances = {}
    for element, density in elements.items():
        path = instance_path(element)
        name = group_name(path)
        power[name] = power.get(name, 0.0) + density ** 2
        instances.setdefault(name, set()).add(".".join(path))
    summed = sum(power.values())
    if total <= 0 or abs(summed / total ** 2 - 1) > tolerance:
        raise NoiseFileError(
            f"{path}: contributions add up to {summed:.4g} V^2/Hz against {total ** 2:.4g}")
    return frequency, {name: (value / total ** 2, len(instances[name])) for name, value in power.items()}


def table(paths):
    columns = [shares(path) for path in paths]
    names = sorted({name for _, column in columns for name in column},
                   key=lambda name: -max(column.get(name, (0, 0))[0] for _, column in columns))
    head = "element".ljust(34) + "".join(f"{frequency / 1e9:9.2f} GHz" for frequency, _ in columns)
    lines = ["noise contributions, share of the amplifier's output noise power (noiseless source)", head]
    for name in names:
        instances = max(column.get(name, (0, 0))[1] for _, column in columns)
        label = name if instances == 1 else f"{name} ({instances})"
        cells = "".join(f"{100 * column.get(name, (0, 0))[0]:11.2f} %" for _, column in columns)
        lines.append(label.ljust(34) + cells)
    return "\n".join(lines)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = argv or ["noise_2g45.txt", "noise_5g25.txt"]
    try:
        print(table([os.path.join(folder, name) for name in names]))
    except (OSError, NoiseFileError) as error:
        print(f"noise breakdown failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
