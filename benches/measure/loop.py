"""Phase margin of a loop gain, from a voltage ratio or from Middlebrook's double injection."""

import glob
import math
import os
import sys

import numpy

from waves import MeasureError, figure, run_folder, table


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of a complex loop gain, and that frequency."""
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    magnitude = numpy.abs(gain)
    if not magnitude[0] > 1.0:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop is open")
    below = numpy.nonzero(magnitude <= 1.0)[0]
    if not len(below):
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    phase = numpy.unwrap(numpy.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if not -135.0 <= math.degrees(phase[0]) <= 45.0:
        raise MeasureError(f"the loop gain's phase is {math.degrees(phase[0]):.0f} degrees at {frequency[0]:.3g} Hz, so the feedback has the wrong sign")
    low, high = numpy.log(magnitude[index - 1]), numpy.log(magnitude[index])
    fraction = low / (low - high)
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    where = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))
    return 180.0 + math.degrees(crossing), where


def worst(folder, prefix):
    margins = {}
    for path in sorted(glob.glob(os.path.join(folder, f"{prefix}_*.txt"))):
        data = table(path, ["frequency", "re", "im"])
        margins[os.path.basename(path)[len(prefix) + 1:-4]] = phase_margin(data["frequency"], data["re"] + 1j * data["im"])
    if not margins:
        raise MeasureError(f"no {prefix}_*.txt loop-gain file in {folder}")
    case = min(margins, key=lambda name: margins[name][0])
    return margins[case], case


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from the voltage ratio -v(return)/v(drive) and the current ratio -i(return)/i(drive)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def injected(folder, prefix):
    """Frequencies and loop gain from PREFIX_voltage.txt and PREFIX_current.txt, the two runs at one break."""
    runs = [table(os.path.join(folder, f"{prefix}_{run}.txt"), ["frequency", "re", "im"]) for run in ("voltage", "current")]
    voltage, current = runs
    if len(voltage["frequency"]) != len(current["frequency"]) or not numpy.allclose(voltage["frequency"], current["frequency"], rtol=1e-6):
        raise MeasureError(f"the voltage and current runs of {prefix} are not at the same frequencies")
    with numpy.errstate(divide="ignore", invalid="ignore"):
        gain = double_injection(voltage["re"] + 1j * voltage["im"], current["re"] + 1j * current["im"])
    if not numpy.all(numpy.isfinite(gain)):
        raise MeasureError(f"the double injection of {prefix} is not finite at every frequency")
    return voltage["frequency"], gain


def worst_injected(folder, prefixes):
    """Worst phase margin over several double-injection breaks, with its crossover and prefix."""
    margins = {prefix: phase_margin(*injected(folder, prefix)) for prefix in prefixes}
    prefix = min(margins, key=lambda name: margins[name][0])
    return margins[prefix], prefix


def main(argv):
    if len(argv) >= 3 and argv[1] == "double":
        (margin, frequency), _ = worst_injected(run_folder(), argv[2:])
    elif len(argv) == 3:
        (margin, frequency), _ = worst(run_folder(), argv[1])
        cases = len(glob.glob(os.path.join(run_folder(), f"{argv[1]}_*.txt")))
        if cases != int(argv[2]):
            raise MeasureError(f"{cases} loop-gain files, not {argv[2]}")
    else:
        raise MeasureError("usage: loop.py PREFIX EXPECTED_CASES, or loop.py double PREFIX [PREFIX ...]")
    figure("pm_deg", margin)
    figure("crossover_hz", frequency)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ValueError) as error:
        sys.exit(f"loop: {error}")
