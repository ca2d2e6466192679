"""Test-pin error against one hundredth of the selected current, over bias, modulation and compensation."""

import os
import sys

from logged import values
from waves import MeasureError, figure, run_folder

CLAMP_LEAST = 14e-3
SETTLED = 1e-3
# each case with the selection that the controller must hold while it is read
SELECTIONS = {"bias_high": 0b001, "bias_low": 0b001, "mod_low": 0b010, "mod_high": 0b010, "tap_a": 0b011, "tap_b": 0b111}
LOGGED = [f"{case}_{part}" for case in SELECTIONS for part in ("out", "out_early", "pin", "pin_early", "select")]


def error_pct(atest, current):
    if not current > 0:
        raise MeasureError(f"the selected current is {current:.4g} A, not positive")
    return 100.0 * abs(atest - current / 100.0) / (current / 100.0)


def readings(found):
    """Output and test-pin currents of each case, checked for their selection and for settling.

    A reading may move by SETTLED of what it measures in its last 1 us. For the compensation that is the change
    between the taps, since IMOD at a tap whose loop is open only fades.
    """
    read, early = {}, {}
    for case, selection in SELECTIONS.items():
        held = round(found[f"{case}_select"])
        if held != selection:
            raise MeasureError(f"{case}: the selection read {held:03b}, not {selection:03b}")
        read[case] = (found[f"{case}_out"], -found[f"{case}_pin"])
        early[case] = (found[f"{case}_out_early"], -found[f"{case}_pin_early"])
    change = [a - b for a, b in zip(read["tap_a"], read["tap_b"])]
    for case in SELECTIONS:
        scales = change if case.startswith("tap_") else read[case]
        for name, late, before, scale in zip(("output", "test pin"), read[case], early[case], scales):
            if abs(late - before) > SETTLED * abs(scale):
                raise MeasureError(f"{case}: the {name} current moved by {abs(late - before) * 1e6:.3g} uA in the last 1 us, "
                                   f"{100 * abs(late - before) / abs(scale):.3g} % of what it measures, so it has not settled")
    return read


def bias_errors(read, tolerance=0.05):
    """At the forces found for 10 mA and for 1 mA of bias."""
    errors = {}
    for case, target in (("bias_high", 10e-3), ("bias_low", 1e-3)):
        out, atest = read[case]
        if abs(out / target - 1.0) > tolerance:
            raise MeasureError(f"the force found for {target * 1e3:g} mA gives {out * 1e3:.4g} mA of bias")
        errors[f"bias_{target * 1e3:g}ma"] = error_pct(atest, out)
    return errors


def modulation_errors(read, low=2e-3, tolerance=0.1):
    """At the code nearest 2 mA, and at the largest code."""
    out, atest = read["mod_low"]
    if abs(out / low - 1.0) > tolerance:
        raise MeasureError(f"the code chosen for {low * 1e3:g} mA gives {out * 1e3:.3g} mA")
    return {"modulation_low": error_pct(atest, out), "modulation_largest": error_pct(read["mod_high"][1], read["mod_high"][0])}


def compensation_error(read, least=0.1e-3):
    """The change from test tap a to tap b, of IMOD and of the test-pin current."""
    (imod_a, atest_a), (imod_b, atest_b) = read["tap_a"], read["tap_b"]
    if imod_a - imod_b < least:
        raise MeasureError(f"the compensation changes IMOD by {(imod_a - imod_b) * 1e3:.3f} mA, under {least * 1e3:g} mA")
    if imod_a >= CLAMP_LEAST:
        raise MeasureError(f"IMOD reaches {imod_a * 1e3:.2f} mA with compensation, at the clamp")
    return {"compensation": error_pct(atest_a - atest_b, imod_a - imod_b)}


def worst(errors):
    name = max(errors, key=errors.get)
    return errors[name], name


def main():
    read = readings(values(os.path.join(run_folder(), "run.log"), LOGGED))
    errors = bias_errors(read) | modulation_errors(read) | compensation_error(read)
    for name, value in errors.items():
        figure(f"{name}_pct", value)
    value, _ = worst(errors)
    figure("error_pct", value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"testpin: {error}")
