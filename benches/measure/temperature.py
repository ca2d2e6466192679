"""Knee, tempco and npn13G2 collector-emitter voltage from one set of temperature sweeps, a file a start code."""

import glob
import os
import sys

import numpy

from waves import MeasureError, figure, run_folder, table

CODES = 16
STRAIGHT = 0.002


def coded_temperature(code):
    return 20.0 + code * 55.0 / 15.0


def range_bottom(code):
    """Coldest point of a code's own range on the 2 C grid, 26 C below its coded temperature."""
    return 2.0 * numpy.floor((coded_temperature(code) - 26.0) / 2.0)


def own_ranges(found):
    """Each sweep cut to its code's own range. A sweep carried further down for the collector-emitter voltages
    keeps its colder points out of the knee's line."""
    cut = {}
    for code, (temp, imod) in found.items():
        keep = temp >= range_bottom(code) - 1e-6
        if keep.sum() < 3:
            raise MeasureError(f"start code {code}: fewer than three points at or above {range_bottom(code):g} C")
        cut[code] = (temp[keep], imod[keep])
    return cut


def knee(temp, imod, coded, bound=False):
    """First temperature where imod exceeds by 1 % the least-squares line fitted from the coldest point to coded - 20 C.

    With bound set, a knee above the sweep returns its top, and one at or below its coldest point returns that
    point, each a bound of where the knee lies. A fit whose points leave the line by more than STRAIGHT, or whose
    line rises more than twice as fast as a PTAT current, has the knee inside it, which counts as the coldest point
    too."""
    if numpy.any(numpy.diff(temp) <= 0):
        raise MeasureError("the temperatures do not rise")
    fit = temp <= coded - 20.0
    if fit.sum() < 3:
        raise MeasureError(f"fewer than three points below {coded - 20:g} C to fit")
    slope, offset = numpy.polyfit(temp[fit], imod[fit], 1)
    ratio = imod / (slope * temp + offset) - 1.0
    steep = slope / (slope * (coded - 20.0) + offset) > 2.0 / (coded - 20.0 + 273.15)
    if bound and (steep or numpy.max(numpy.abs(ratio[fit])) > STRAIGHT):
        return temp[0]
    above = numpy.nonzero(ratio > 0.01)[0]
    if not len(above):
        if bound:
            return temp[-1]
        raise MeasureError(f"no knee below {temp[-1]:g} C for {coded:g} C")
    index = above[0]
    if index == 0:
        if bound:
            return temp[0]
        raise MeasureError("the current is already 1 % above its line at the coldest point")
    fraction = (0.01 - ratio[index - 1]) / (ratio[index] - ratio[index - 1])
    return temp[index - 1] + fraction * (temp[index] - temp[index - 1])


def sweeps(paths):
    """{code: (temperature, imod)} from tables of one row a code and temperature, in any order."""
    if isinstance(paths, str):
        paths = [paths]
    parts = [table(path, ["code", "temperature", "imod"]) for path in paths]
    path = ", ".join(paths)
    data = {name: numpy.concatenate([part[name] for part in parts]) for name in ("code", "temperature", "imod")}
    codes = numpy.round(data["code"])
    if numpy.any(numpy.abs(codes - data["code"]) > 1e-6):
        raise MeasureError(f"{path}: a start code is not a whole number")
    found = {}
    for code in range(CODES):
        rows = codes == code
        if rows.sum() < 3:
            raise MeasureError(f"{path}: no sweep for start code {code}")
        order = numpy.argsort(data["temperature"][rows])
        found[code] = (data["temperature"][rows][order], data["imod"][rows][order])
    if len(codes) != sum(len(temp) for temp, _ in found.values()):
        raise MeasureError(f"{path}: rows with a start code outside 0 to {CODES - 1}")
    return found


def knee_error(found):
    """Worst distance of the knee from its coded temperature, and the code where it is.

    A code whose knee lies outside its sweep counts from the sweep's end, a lower bound of its error."""
    errors = {code: abs(knee(temp, imod, coded_temperature(code), bound=True) - coded_temperature(code)) for code, (temp, imod) in found.items()}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def tempco(temp, imod, coded, target=None, tolerance=0.02):
    """Mean tempco in %/C over the 30 C above the knee."""
    at = knee(temp, imod, coded)
    if at + 30.0 > temp[-1]:
        raise MeasureError(f"the sweep ends at {temp[-1]:g} C, short of the knee at {at:.1f} C plus 30 C")
    start, end = numpy.interp([at, at + 30.0], temp, imod)
    if target is not None and abs(start / target - 1.0) > tolerance:
        raise MeasureError(f"the current at the knee is {start * 1e3:.3f} mA, not within {tolerance:.0%} of {target * 1e3:g} mA")
    return (end / start - 1.0) / 30.0 * 100.0


def nearest(variants, coded, target):
    """The sweep whose current at its knee is nearest the target."""
    def distance(sweep):
        temp, imod = sweep
        return abs(numpy.interp(knee(temp, imod, coded), temp, imod) / target - 1.0)
    return min(variants, key=distance)


def worst_tempco(found, target=None):
    """Lowest tempco over the codes. With a target, each code takes its sweep nearest the target at the knee."""
    values = {}
    for code, sweep in found.items():
        if target is not None:
            sweep = nearest(sweep, coded_temperature(code), target)
        values[code] = tempco(*sweep, coded_temperature(code), target)
    worst = min(values, key=values.get)
    return values[worst], worst


def first_only(paths):
    """The start codes that the deck held at their first sweep, once a knee had missed by more than the search allows."""
    held = set()
    for path in paths:
        data = table(path, ["code", "first_only"])
        if numpy.any((data["first_only"] != 0) & (data["first_only"] != 1)):
            raise MeasureError(f"{path}: first_only is neither 0 nor 1")
        held |= {int(round(code)) for code, flag in zip(data["code"], data["first_only"]) if flag}
    return sorted(held)


def highest_vce(paths, columns=("vce_a", "vce_b", "vce_d")):
    """Highest collector-emitter voltage over every point of every sweep."""
    return max(float(numpy.max(values)) for path in paths for values in table(path, list(columns)).values())


def main(argv):
    if len(argv) != 2 or argv[1] != "knee":
        raise MeasureError("usage: temperature.py knee")
    folder = run_folder()
    paths = [os.path.join(folder, f"knee_{code}.txt") for code in range(CODES)]
    high = sorted(glob.glob(os.path.join(folder, "knee_*_high.txt")))
    found = own_ranges(sweeps(paths + high))
    error, code = knee_error(found)
    figure("error_c", error)
    figure("worst_code", code)
    figure("vce_max_v", highest_vce(paths + high))
    # codes held at their first sweep need not be at 6 mA or reach 30 C past their knee, and the knee row fails
    # with its figure there, so a tempco that they cannot give is left without a value rather than failing the post
    held = first_only(paths)
    try:
        value, code = worst_tempco({code: [sweep] for code, sweep in found.items()}, target=6e-3)
    except MeasureError as error:
        if not held:
            raise
        print(f"temperature: no tempco, since start codes {', '.join(map(str, held))} were held at their first "
              f"sweep ({error})", file=sys.stderr)
        return
    figure("tc_pct_per_c", value)
    figure("tc_worst_code", code)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"temperature: {error}")
