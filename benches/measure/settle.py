"""Settling of the PTAT current from zero, the worst over the start-up cases of a run.

Each case is a wrdata table of time, the PTAT current and the signal whose 90 % starts the clock: VDDA where the
supplies ramp from zero with EN high, EN where it rises on settled supplies with the loop at zero current.

    python3 settle.py [FILE:COLUMN ...]

in $SIGNOFF_DIR. Without arguments the cases are those that the deck listed in startup_cases.txt, a line each
('startup.txt vdda'), since the deck runs the EN case in one of its runs only.
"""

import os
import sys

import numpy

from waves import MeasureError, crossing, figure, parse_number, run_folder, table

CASE_LIST = "startup_cases.txt"

# the current before the clock starts must be this fraction of its final value or less, so that a case starts from zero
ZERO = 0.01


def settle_time(time, current, supply, temperature_c, band=0.02):
    """Time from 90 % of the final supply until the current stays within band of its last value."""
    time, current, supply = (numpy.asarray(values, dtype=float) for values in (time, current, supply))
    if not (len(time) == len(current) == len(supply)) or len(time) < 3:
        raise MeasureError("time, current and supply differ in length or hold under three points")
    if not numpy.all(numpy.isfinite(time) & numpy.isfinite(current) & numpy.isfinite(supply)):
        raise MeasureError("a value is not finite")
    if numpy.any(numpy.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time runs backwards")
    final = current[-1]
    if final < 0.5 * 10e-6 * (temperature_c + 273.15) / 300.0:
        raise MeasureError(f"the PTAT current ends at {final * 1e6:.3g} uA, under half its nominal value")
    quiet = time >= time[0] + 0.8 * (time[-1] - time[0])
    if numpy.any(numpy.abs(supply[quiet] - supply[-1]) > 0.01 * abs(supply[-1])):
        raise MeasureError("the supply is still moving in the last fifth of the run, so the run stopped short")
    start = crossing(time, supply, 0.9 * supply[-1], time[0], rising=True)
    if not numpy.isfinite(start):
        raise MeasureError("the supply never reaches 90 % of its final value")
    if abs(current[0]) > ZERO * final:
        raise MeasureError(f"the current starts at {current[0] * 1e6:.3g} uA, not from zero")
    outside = numpy.nonzero(numpy.abs(current / final - 1.0) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if time[last + 1 if last + 1 < len(time) else last] > time[0] + 0.8 * (time[-1] - time[0]):
        raise MeasureError("the current is still moving in the last fifth of the run")
    return max(0.0, time[last + 1] - start)


def worst_settle(cases, temperature_c, band=0.02, vdd=None):
    """(worst settling time, its case's name, {name: time}) over cases {name: (time, current, supply)}.

    Every case must settle, and all must end at the same current within band, since they reach one operating point.
    Where vdd is given, every supply (or EN) must end within 2 % of it."""
    if not cases:
        raise MeasureError("no start-up case")
    if vdd is not None:
        for name, waves in cases.items():
            end = numpy.asarray(waves[2], dtype=float)[-1]
            if not abs(end - vdd) <= 0.02 * vdd:
                raise MeasureError(f"{name}: the supply ends at {end:.4g} V, not at {vdd:.4g} V")
    times = {name: settle_time(*waves, temperature_c, band) for name, waves in cases.items()}
    finals = [numpy.asarray(waves[1], dtype=float)[-1] for waves in cases.values()]
    if max(finals) > (1 + band) * min(finals):
        raise MeasureError(f"the cases end at different currents, {min(finals) * 1e6:.4g} to {max(finals) * 1e6:.4g} uA")
    name = max(times, key=times.get)
    return times[name], name, times


def read_cases(folder, specs):
    """{case name: (time, current, supply)} from FILE:COLUMN specs in folder."""
    cases = {}
    for file, column in specs:
        data = table(os.path.join(folder, file), ["time", "iptat", column])
        cases[os.path.splitext(file)[0]] = (data["time"], data["iptat"], data[column])
    return cases


def parse_specs(arguments):
    specs = []
    for argument in arguments:
        file, _, column = argument.partition(":")
        if not file or not column:
            raise MeasureError(f"{argument!r} is not FILE:COLUMN")
        specs.append((file, column))
    return specs


def listed_cases(folder):
    """(file, column) pairs from the deck's case list, which must name at least one case and nothing else."""
    path = os.path.join(folder, CASE_LIST)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file, so the deck listed no case")
    specs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: {line.strip()!r} is not 'FILE COLUMN'")
            specs.append((words[0], words[1]))
    if not specs:
        raise MeasureError(f"{path}: no case")
    if len(set(specs)) != len(specs):
        raise MeasureError(f"{path}: a case is listed twice")
    return specs


def main(arguments):
    folder = run_folder()
    cases = read_cases(folder, parse_specs(arguments) or listed_cases(folder))
    temperature = parse_number(os.environ.get("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    vdd = parse_number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD") if "SIGNOFF_VDD" in os.environ else None
    worst, name, times = worst_settle(cases, temperature, vdd=vdd)
    for case, value in times.items():
        print(f"{case}: settles in {value * 1e6:.4g} us")
    figure("settle_us", worst * 1e6)
    figure("final_ua", cases[name][1][-1] * 1e6)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"settle: {error}")
