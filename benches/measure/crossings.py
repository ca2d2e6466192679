"""Threshold crossings of a 2.5 Gb/s run's received light, each with its edge's direction and the run lengths
before and after it, to show which transitions set the crossing spread."""

import argparse
import collections
import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import eye  # noqa: E402
import prbs7  # noqa: E402
from waves import MeasureError, table  # noqa: E402


def run_length(bits, index, step):
    """Bits equal to bits[index] from index onwards in the direction of step, index included."""
    length, value = 0, bits[index]
    while 0 <= index < len(bits) and bits[index] == value:
        length += 1
        index += step
    return length


def classify(path, rate, column):
    bit = 1.0 / rate
    data = table(path, ["time", column])
    bits = prbs7.prbs7(eye.FIRST + eye.PATTERN + 1)
    time, light = eye.received(data["time"], data[column], rate)
    found = eye.eye(time, light, bits, prbs7.START_S, bit)
    start, delay = prbs7.START_S, found["latency_ps"] * 1e-12
    begin, end = start + eye.FIRST * bit, start + (eye.FIRST + eye.PATTERN) * bit
    crossings, offsets = eye.threshold_crossings(time, light, found["threshold_mw"] * 1e-3, begin, end, start,
                                                 delay, bit)
    rows = []
    for when, offset in zip(crossings, offsets):
        edge = int(round((when - start - delay - offset) / bit))
        if not 1 <= edge < len(bits) or bits[edge] == bits[edge - 1]:
            raise MeasureError(f"a crossing at {when * 1e9:.3f} ns has no data edge at bit {edge}")
        rows.append((edge, "rise" if bits[edge] else "fall", run_length(bits, edge - 1, -1),
                     run_length(bits, edge, 1), offset * 1e12))
    return found, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("tables", nargs="+", help="prbs25.txt or prbs25_off.txt of a run")
    parser.add_argument("--rate", type=float, default=2.5, help="bit rate in Gb/s")
    parser.add_argument("--column", default="light", help="the table's column to read through the receiver")
    parser.add_argument("--each", action="store_true", help="print every crossing too")
    args = parser.parse_args(argv)
    for path in args.tables:
        found, rows = classify(path, args.rate * 1e9, args.column)
        offsets = numpy.array([row[4] for row in rows])
        print(f"{path}: jitter {found['jitter_ps']:.1f} ps, eye {found['eye_pct']:.1f} %, {len(rows)} crossings")
        if args.each:
            for edge, direction, before, after, offset in rows:
                print(f"  bit {edge:3d} {direction} after {before} before {after}: {offset:+7.1f} ps")
        groups = collections.defaultdict(list)
        for _, direction, before, after, offset in rows:
            groups[(direction, min(before, 4), min(after, 2))].append(offset)
        print("  edge  run before  run after  count   mean     min     max  (ps from the mean crossing)")
        for key in sorted(groups):
            values = numpy.array(groups[key])
            before = f"{key[1]}+" if key[1] == 4 else str(key[1])
            after = f"{key[2]}+" if key[2] == 2 else str(key[2])
            print(f"  {key[0]:4s}  {before:>10s}  {after:>9s}  {len(values):5d}  {values.mean():+6.1f}  "
                  f"{values.min():+6.1f}  {values.max():+6.1f}")
        order = numpy.argsort(offsets)
        for label, picks in (("earliest", order[:3]), ("latest", order[::-1][:3])):
            text = ", ".join(f"bit {rows[i][0]} {rows[i][1]} after {rows[i][2]} ({rows[i][4]:+.1f})" for i in picks)
            print(f"  {label}: {text}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"crossings: {error}")
