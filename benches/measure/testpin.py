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
LOGGED += ["analysis_temp"]


# where each test tap's loop starts, and how far the analysis must lie from it before the tap is called closed
# or open. 15 C is past the 12 C that the knee row allows a start to miss by
TAP_STARTS = {"tap_a": -60.0, "tap_b": -10.0}
START_MARGIN = 15.0
CLOSED_LEAST = 0.1e-3


def closed_taps(temperature):
    """Whether each tap's loop is closed at the analysis temperature."""
    closed = {}
    for case, start in TAP_STARTS.items():
        if temperature >= start + START_MARGIN:
            closed[case] = True
        elif temperature <= start - START_MARGIN:
            closed[case] = False
        else:
            raise MeasureError(f"{case}: the analysis at {temperature:g} C is within {START_MARGIN:g} C of the tap's "
                               f"start near {start:g} C, so its loop is neither surely closed nor surely open")
    return closed


def error_pct(atest, current):
    if not current > 0:
        raise MeasureError(f"the selected current is {current:.4g} A, not positive")
    return 100.0 * abs(atest - current / 100.0) / (current / 100.0)


def readings(found, closed):
    """Output and test-pin currents of each case, checked for their selection and for settling.

    A reading may move by SETTLED of what it measures in its last 1 us. For a tap that is the change between the
    taps, since IMOD at a tap whose loop is open only fades, and for a tap whose loop is closed also its own
    reading, where that is smaller.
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
        scales = read[case]
        if case in closed:
            scales = [min(abs(own), abs(both)) if closed[case] else both for own, both in zip(read[case], change)]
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


def compensation_errors(read, temperature, least=0.1e-3):
    """Each tap whose loop is closed against its own IMOD, and the change between the taps.

    Returns the errors and a line for each tap left out.
    """
    (imod_a, atest_a), (imod_b, atest_b) = read["tap_a"], read["tap_b"]
    if imod_a - imod_b < least:
        raise MeasureError(f"the compensation changes IMOD by {(imod_a - imod_b) * 1e3:.3f} mA, under {least * 1e3:g} mA")
    if max(imod_a, imod_b) >= CLAMP_LEAST:
        raise MeasureError(f"IMOD reaches {max(imod_a, imod_b) * 1e3:.2f} mA with compensation, at the clamp")
    errors, notes = {}, []
    for case, closed in closed_taps(temperature).items():
        imod, atest = read[case]
        if not closed:
            notes.append(f"{case}: left out at {temperature:g} C, its loop starts near {TAP_STARTS[case]:g} C and is open")
            continue
        if imod < CLOSED_LEAST:
            raise MeasureError(f"{case}: its loop is closed at {temperature:g} C, but IMOD there is "
                               f"{imod * 1e3:.3g} mA, under {CLOSED_LEAST * 1e3:g} mA")
        errors[case] = error_pct(atest, imod)
    errors["tap_change"] = error_pct(atest_a - atest_b, imod_a - imod_b)
    return errors, notes


def worst(errors):
    name = max(errors, key=errors.get)
    return errors[name], name


def main():
    found = values(os.path.join(run_folder(), "run.log"), LOGGED)
    temperature = found["analysis_temp"]
    read = readings(found, closed_taps(temperature))
    compensation, notes = compensation_errors(read, temperature)
    for note in notes:
        print(note)
    for case in ("tap_a", "tap_b"):
        figure(f"{case}_ma", 1e3 * read[case][0])
    figure("tap_change_ma", 1e3 * (read["tap_a"][0] - read["tap_b"][0]))
    errors = bias_errors(read) | modulation_errors(read) | compensation
    for name, value in errors.items():
        figure(f"{name}_pct", value)
    value, _ = worst(errors)
    figure("error_pct", value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"testpin: {error}")
