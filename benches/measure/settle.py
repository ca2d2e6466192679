"""Settling of the PTAT current after the supplies ramp from zero."""

import os
import sys

import numpy

from waves import MeasureError, crossing, figure, parse_number, run_folder, table


def settle_time(time, current, supply, temperature_c, band=0.02):
    """Time from 90 % of the final supply until the current stays within band of its last value."""
    final = current[-1]
    if final < 0.5 * 10e-6 * (temperature_c + 273.15) / 300.0:
        raise MeasureError(f"the PTAT current ends at {final * 1e6:.3g} uA, under half its nominal value")
    start = crossing(time, supply, 0.9 * supply[-1], time[0], rising=True)
    if not numpy.isfinite(start):
        raise MeasureError("the supply never reaches 90 % of its final value")
    outside = numpy.nonzero(numpy.abs(current / final - 1.0) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if time[last + 1 if last + 1 < len(time) else last] > time[0] + 0.8 * (time[-1] - time[0]):
        raise MeasureError("the current is still moving in the last fifth of the run")
    return max(0.0, time[last + 1] - start)


def main():
    data = table(os.path.join(run_folder(), "startup.txt"), ["time", "iptat", "vdda"])
    temperature = parse_number(os.environ.get("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    figure("settle_us", settle_time(data["time"], data["iptat"], data["vdda"], temperature) * 1e6)
    figure("final_ua", data["iptat"][-1] * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"settle: {error}")
