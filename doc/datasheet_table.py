#!/usr/bin/env python3
# Datasheet table from a sign-off run

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")


class TableError(RuntimeError):
    pass


def rows_of(config):
    """Specification and project rows, in file order, with the includes first."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    """Values of each row at each place of the run, as the run wrote them."""
    if not path.is_file():
        raise TableError(f"{path} not found: run signoff first")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} at {line['where']} has no number")
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def cell(places, corner, samples):
    """The figure at one corner: the nominal run, or the range over the mismatch samples."""
    found = [value for where, numbers in places.items() for value in numbers
             if where == corner or (samples and where.startswith(corner + " "))]
    if not found:
        return ""
    # a bench may print one figure twice, rounded differently
    low, high = f"{min(found):.4g}", f"{max(found):.4g}"
    return low if low == high else f"{low} to {high}"


def table(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit",
             "     - Source"] + [f"     - {corner}" for corner in CORNERS]
    for row in rows:
        if row.get("stretch"):
            continue
        name = row["name"]
        places = values.get(name)
        if places is None:
            raise TableError(f"the run has no value for row {name}")
        source = "model" if row["figure"].startswith("model.") else "extracted"
        samples = row.get("samples")
        about = row["about"] + (f" ({samples} mismatch samples)" if samples else "")
        lines += [f"   * - {about}", f"     - {limit_text(row)}", f"     - {source}"]
        lines += [f"     - {cell(places, corner, samples)}" for corner in CORNERS]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the datasheet's table of rows.")
    parser.add_argument("--values", type=Path,
                        default=ROOT / "build/signoff/dualband_lna/spec/values.csv")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/dualband_lna.toml")
    options = parser.parse_args(argv)
    print(f"datasheet_table: reading {options.values}", file=sys.stderr)
    print(table(rows_of(options.config), read_values(options.values)))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
