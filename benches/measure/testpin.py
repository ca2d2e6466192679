"""Test-pin error against one hundredth of the selected current, over bias, modulation and compensation."""

import os
import sys

import numpy

from logged import values
from waves import MeasureError, figure, run_folder, table

CLAMP_LEAST = 14e-3
LOGGED = ["mod_low_out", "mod_low_atest", "mod_high_out", "mod_high_atest", "comp_delta_imod", "comp_delta_atest", "comp_imod"]


def error_pct(atest, current):
    if not current > 0:
        raise MeasureError(f"the selected current is {current:.4g} A, not positive")
    return 100.0 * abs(atest - current / 100.0) / (current / 100.0)


def at_current(output, atest, target):
    """Test-pin current where the output current, rising along the sweep, crosses the target."""
    if not output.min() <= target <= output.max():
        raise MeasureError(f"the sweep covers {output.min() * 1e3:.3g} to {output.max() * 1e3:.3g} mA, not {target * 1e3:g} mA")
    return float(numpy.interp(target, output, atest))


def bias_errors(output, atest, targets=(1e-3, 10e-3)):
    """The sweep must rise steadily from half the lowest target to the first point at or above the highest one."""
    if output[-1] < output[0]:
        output, atest = output[::-1], atest[::-1]
    start = numpy.nonzero(output >= 0.5 * min(targets))[0]
    end = numpy.nonzero(output >= max(targets))[0]
    if not len(start) or not len(end):
        raise MeasureError(f"the bias sweep covers {output.min() * 1e3:.3g} to {output.max() * 1e3:.3g} mA, not {min(targets) * 1e3:g} to {max(targets) * 1e3:g} mA")
    span = slice(start[0], end[0] + 1)
    if end[0] <= start[0] or numpy.any(numpy.diff(output[span]) <= 0):
        raise MeasureError("the bias current does not rise steadily along the sweep")
    return {f"bias_{target * 1e3:g}ma": error_pct(at_current(output[span], atest[span], target), target) for target in targets}


def modulation_errors(found, low=2e-3, tolerance=0.1):
    """At the code nearest 2 mA, and at the largest code."""
    if abs(found["mod_low_out"] / low - 1.0) > tolerance:
        raise MeasureError(f"the code chosen for {low * 1e3:g} mA gives {found['mod_low_out'] * 1e3:.3g} mA")
    return {"modulation_low": error_pct(found["mod_low_atest"], found["mod_low_out"]),
            "modulation_largest": error_pct(found["mod_high_atest"], found["mod_high_out"])}


def compensation_error(found, least=0.1e-3):
    if found["comp_delta_imod"] < least:
        raise MeasureError(f"the compensation changes IMOD by {found['comp_delta_imod'] * 1e3:.3f} mA, under {least * 1e3:g} mA")
    if found["comp_imod"] >= CLAMP_LEAST:
        raise MeasureError(f"IMOD reaches {found['comp_imod'] * 1e3:.2f} mA with compensation, at the clamp")
    return {"compensation": error_pct(found["comp_delta_atest"], found["comp_delta_imod"])}


def worst(errors):
    name = max(errors, key=errors.get)
    return errors[name], name


def main():
    folder = run_folder()
    bias = table(os.path.join(folder, "testpin_bias.txt"), ["output", "atest"])
    found = values(os.path.join(folder, "run.log"), LOGGED)
    errors = bias_errors(bias["output"], bias["atest"])
    errors |= modulation_errors(found)
    errors |= compensation_error(found)
    for name, value in errors.items():
        figure(f"{name}_pct", value)
    value, _ = worst(errors)
    figure("error_pct", value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"testpin: {error}")
