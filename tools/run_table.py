#!/usr/bin/env python3
"""Tables of every row of one signoff run, from the values and the verdicts that the run left in its spec folder."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
WHERE = re.compile(r"^(\S+)(?: (.*))?$")
SOURCES = (("model.", "model"), ("tmc_sim.", "RTL"), ("tmc_flow.", "RTL"))


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files that it includes, in their order."""
    if not os.path.isfile(config):
        raise TableError(f"{config}: no such file")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += rows_of(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(config))), name))
    for row in data.get("spec", []):
        for key in ("name", "figure", "unit", "about"):
            if key not in row:
                raise TableError(f"{config}: row {row.get('name', '?')} has no {key}")
        if "min" not in row and "max" not in row:
            raise TableError(f"{config}: row {row['name']} has neither min nor max")
        rows.append(row)
    return rows


def values_of(path):
    """Each row's values, as (corner, condition, sample, value) in the order that the run wrote them."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table (row, where, value)")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            sample = SAMPLE.match(line["where"])
            if sample:
                corner, condition, draw = sample[1], "", int(sample[2])
            else:
                match = WHERE.match(line["where"] or "")
                if not match:
                    raise TableError(f"{path}:{number}: no corner in {line['where']!r}")
                corner, condition, draw = match[1], match[2] or "", None
            found.setdefault(line["row"], []).append((corner, condition, draw, value))
    return found


def pending_of(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        return {line.split()[0].split(":")[-1] for line in handle if line.strip() and not line.startswith("#")}


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def margin(row, value):
    """How far a value lies inside its limits, negative outside."""
    return min(row["max"] - value if "max" in row else math.inf, value - row["min"] if "min" in row else math.inf)


def judged(row, value):
    return margin(row, value) >= 0


def worst(row, entries):
    return min(entries, key=lambda entry: margin(row, entry[3]))


def state(row, entries, pending):
    if not entries:
        return "no value"
    if all(judged(row, entry[3]) for entry in entries):
        return "stretch, met" if row.get("stretch") else "met"
    if row.get("stretch"):
        return "stretch, missed"
    return "pending" if row["name"] in pending else "missed"


def limit(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])} {row['unit']}"
    return f"{'max' if 'max' in row else 'min'} {number(row.get('max', row.get('min')))} {row['unit']}"


def source(row):
    return next((name for prefix, name in SOURCES if row["figure"].startswith(prefix)), "transistors")


def by_corner(entries):
    cells = {}
    for corner in CORNERS:
        values = [entry[3] for entry in entries if entry[0] == corner]
        draws = [entry for entry in entries if entry[0] == corner and entry[2] is not None]
        if draws:
            cells[corner] = f"{span(values)} over {len(draws)} draws"
        elif values:
            cells[corner] = span(values)
    return cells


def markdown(rows, values, pending):
    lines = ["| row (limit) | " + " | ".join(CORNERS) + " | state |", "|---" * (len(CORNERS) + 2) + "|"]
    for row in rows:
        entries = values.get(row["name"], [])
        cells = by_corner(entries)
        lines.append(f"| {row['name']} ({limit(row)}) | " + " | ".join(cells.get(corner, "") for corner in CORNERS)
                     + f" | {state(row, entries, pending)} |")
    return "\n".join(lines) + "\n"


def rst(rows, values, pending, run):
    lines = [f".. generated by tools/run_table.py from the values of {run}; edit the generator, not this file", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 36 12 16 18 10 8", ""]
    for head in ("Parameter", "Limit", "Typical", "Worst (corner)", "Source", "State"):
        lines.append(f"   {'* -' if head == 'Parameter' else '  -'} {head}")
    for row in rows:
        entries = values.get(row["name"], [])
        typical = [entry[3] for entry in entries if entry[0] == "typical"]
        draws = [entry for entry in entries if entry[2] is not None]
        if entries:
            bad = worst(row, entries)
            where = f"typical, draw {bad[2]}" if bad[2] is not None else " ".join(filter(None, bad[:2]))
            worst_cell = f"{number(bad[3])} ({where})"
        else:
            worst_cell = ""
        typical_cell = f"{span(typical)} over {len(draws)} draws" if draws else (span(typical) if typical else "")
        lines += [f"   * - {row['about']}", f"     - {limit(row)}", f"     - {typical_cell}", f"     - {worst_cell}",
                  f"     - {source(row)}", f"     - {state(row, entries, pending)}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run's spec folder, holding values.csv")
    parser.add_argument("--config", default="signoff/vcsel_driver.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", help="the run that made the values, named in the rst table's first line")
    parser.add_argument("--rst", help="write the datasheet's table here")
    args = parser.parse_args(argv)
    try:
        rows = rows_of(args.config)
        values = values_of(os.path.join(args.spec, "values.csv"))
        pending = pending_of(args.pending)
        unknown = sorted(set(values) - {row["name"] for row in rows})
        if unknown:
            raise TableError(f"values of rows that {args.config} does not hold: {', '.join(unknown)}")
        if args.rst:
            if not args.run:
                raise TableError("--rst needs --run, the run that made the values")
            with open(args.rst, "w") as handle:
                handle.write(rst(rows, values, pending, args.run))
        sys.stdout.write(markdown(rows, values, pending))
    except TableError as error:
        sys.exit(f"run_table: {error}")


if __name__ == "__main__":
    main()
