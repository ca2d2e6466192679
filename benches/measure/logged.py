"""Figures computed from the values that a deck prints in its log, 'name = number'."""

import os
import re
import sys

from waves import MeasureError, figure, run_folder


def values(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match[1].lower() in names:
                try:
                    found[match[1].lower()] = float(match[2])
                except ValueError:
                    raise MeasureError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def testpin_error(found):
    """Worst error of the test pin against one hundredth of the selected current, in percent, and its selection."""
    if found["comp_delta_imod"] < 0.1e-3:
        raise MeasureError(f"the compensation changes IMOD by {found['comp_delta_imod'] * 1e3:.3f} mA, under 0.1 mA")
    pairs = {"bias": ("bias_atest", "bias_out"), "modulation": ("mod_atest", "mod_out"), "compensation": ("comp_delta_atest", "comp_delta_imod")}
    errors = {}
    for selection, (atest, output) in pairs.items():
        if found[output] <= 0:
            raise MeasureError(f"the {selection} current is not positive")
        errors[selection] = 100.0 * abs(found[atest] - found[output] / 100.0) / (found[output] / 100.0)
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def supply_change(found, cases):
    """Worst change of IMOD from its nominal-supply value, in percent."""
    nominal = found["imod_nominal"]
    if nominal <= 0:
        raise MeasureError("the nominal IMOD is not positive")
    changes = {case: 100.0 * abs(found[case] / nominal - 1.0) for case in cases}
    worst = max(changes, key=changes.get)
    return changes[worst], worst


def stack_margin(found, devices):
    margins = {device: found[f"{device}_vds"] - found[f"{device}_vdss"] for device in devices}
    worst = min(margins, key=margins.get)
    return margins[worst], worst


TESTPIN = ["bias_atest", "bias_out", "mod_atest", "mod_out", "comp_delta_atest", "comp_delta_imod"]
SUPPLY = [f"imod_{index}" for index in range(9)]
STACK = ["tail", "switch", "cascode", "sink", "sink_cascode"]


def main(argv):
    log = os.path.join(run_folder(), "run.log")
    if argv[1:] == ["testpin"]:
        error, _ = testpin_error(values(log, TESTPIN))
        figure("error_pct", error)
    elif argv[1:] == ["supply"]:
        found = values(log, SUPPLY + ["imod_nominal"])
        change, _ = supply_change(found, SUPPLY)
        figure("imod_change_pct", change)
    elif argv[1:] == ["stack"]:
        names = [f"{device}_{part}" for device in STACK for part in ("vds", "vdss")]
        margin, _ = stack_margin(values(log, names), STACK)
        figure("margin_v", margin)
    elif len(argv) == 4 and argv[1] == "atmost":
        found = values(log, [argv[2]])[argv[2]]
        if not found <= float(argv[3]):
            raise MeasureError(f"{argv[2]} is {found:.4g}, above {argv[3]}")
    elif len(argv) == 5 and argv[1] == "near":
        found, target = values(log, [argv[2]])[argv[2]], float(argv[3])
        if not abs(found / target - 1.0) * 100.0 <= float(argv[4]):
            raise MeasureError(f"{argv[2]} is {found:.4g}, not within {argv[4]} % of {target:g}")
    else:
        raise MeasureError("usage: logged.py testpin|supply|stack|atmost NAME LIMIT|near NAME TARGET PERCENT")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ValueError) as error:
        sys.exit(f"logged: {error}")
