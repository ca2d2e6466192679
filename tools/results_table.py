#!/usr/bin/env python3
"""Markdown table of every row at every corner, from a signoff run's spec/values.csv and spec/table.md."""

import argparse
import csv
import os
import sys
import tomllib

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]


def specification(paths):
    """[(name, about, limit, unit)] of every [[spec]] row, in order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            limit = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
            rows.append((row["name"], row.get("about", row["name"]), limit, row.get("unit", "")))
    return rows


def values(path):
    """{row: {corner: [values]}} and {row: netlist}."""
    found, netlists = {}, {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            netlists[record["row"]] = record["netlist"]
    return found, netlists


def statuses(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                found[cells[0]] = cells[7]
    return found


def span(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run's spec folder, such as build/signoff/vcsel_driver/spec")
    parser.add_argument("limits", nargs="+", help="the configuration and limits files whose rows are listed")
    parser.add_argument("--run", required=True, help="words that name the run")
    args = parser.parse_args(argv)
    paths = [os.path.join(args.folder, name) for name in ("values.csv", "table.md")] + args.limits
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        parser.error(f"{missing[0]} does not exist")
    found, netlists = values(paths[0])
    status = statuses(paths[1])
    rows = specification(args.limits)
    if not rows or not status:
        parser.error("no rows to list")
    print(f"Figures from {args.run}, with the range over each corner's runs (samples, temperatures, responsivities).\n")
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From | Status |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, about, limit, unit in rows:
        corners = found.get(name, {})
        cells = [span(corners[corner]) if corner in corners else "" for corner in CORNERS]
        print(f"| {name} | {limit} | {unit} | " + " | ".join(cells) + f" | {netlists.get(name, '')} | {status.get(about, 'not listed')} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
