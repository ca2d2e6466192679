"""Figures computed from the values that a deck prints in its log, 'name = number'."""

import os
import re
import sys

from waves import MeasureError, figure, run_folder


def printed(path, names):
    """Every value printed under each name, in the order printed."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {name: [] for name in names}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match[1].lower() in names:
                try:
                    found[match[1].lower()].append(float(match[2]))
                except ValueError:
                    raise MeasureError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
    missing = [name for name in names if not found[name]]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def values(path, names):
    """The last value printed under each name."""
    return {name: listed[-1] for name, listed in printed(path, names).items()}


def supply_change(found, cases):
    """Worst change of IMOD from its nominal-supply value, in percent."""
    nominal = found["imod_nominal"]
    if nominal <= 0:
        raise MeasureError("the nominal IMOD is not positive")
    changes = {case: 100.0 * abs(found[case] / nominal - 1.0) for case in cases}
    worst = max(changes, key=changes.get)
    return changes[worst], worst


SUPPLY = [f"imod_{index}" for index in range(9)]


def main(argv):
    log = os.path.join(run_folder(), "run.log")
    if argv[1:] == ["supply"]:
        found = values(log, SUPPLY + ["imod_nominal"])
        change, _ = supply_change(found, SUPPLY)
        figure("imod_change_pct", change)
    elif len(argv) == 4 and argv[1] == "atmost":
        found = max(printed(log, [argv[2]])[argv[2]])
        if not found <= float(argv[3]):
            raise MeasureError(f"{argv[2]} is {found:.4g}, above {argv[3]}")
    elif len(argv) == 4 and argv[1] == "atleast":
        found = min(printed(log, [argv[2]])[argv[2]])
        if not found >= float(argv[3]):
            raise MeasureError(f"{argv[2]} is {found:.4g}, below {argv[3]}")
    else:
        raise MeasureError("usage: logged.py supply|atmost|atleast NAME LIMIT")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ValueError) as error:
        sys.exit(f"logged: {error}")
