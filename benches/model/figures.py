"""Codes and figures from the model's outputs at lists of points."""

import math

import numpy

from waves import MeasureError

RATING_MA = 20.0
TRIM_TOTAL_MA = 20.5
TARGET_LIGHT_MW = 2.0
TARGET_IMOD_MA = 10.0
ER_FLOOR_DB = 7.0
SLOPE_CODES = 16
START_CODES = 16

# a point as the model's testbench reads it
FIELDS = ["en", "modset", "tcstart", "tcslope", "apcset", "ceilset", "sel", "temp_c", "resp"]
OUTPUTS = ["imod_ma", "ibias_ma", "icomp_ma", "p_one_mw", "p_zero_mw", "atest_ua"]


def point(modset=0, tcstart=0, tcslope=0, apcset=0, ceilset=0, sel=0, temp_c=27.0, resp=0.15, en=1):
    return (en, modset, tcstart, tcslope, apcset, ceilset, sel, float(temp_c), float(resp))


def point_line(values):
    return "%d %d %d %d %d %d %d %.6g %.6g" % values


def read_results(lines, points):
    """Rows of the model's outputs, one a point and in the same order, checked against the points asked for."""
    rows = []
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if len(words) != len(FIELDS) + len(OUTPUTS):
            raise MeasureError(f"model results, line {number + 1}: {len(words)} fields")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"model results, line {number + 1}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"model results, line {number + 1}: a value is not finite")
        rows.append(values)
    if len(rows) != len(points):
        raise MeasureError(f"model results: {len(rows)} rows for {len(points)} points")
    for row, asked in zip(rows, points):
        if any(abs(row[index] - asked[index]) > 1e-3 * max(1.0, abs(asked[index])) for index in range(len(FIELDS))):
            raise MeasureError(f"model results: a row answers {row[:len(FIELDS)]}, not {list(asked)}")
    table = numpy.array(rows)
    return {name: table[:, len(FIELDS) + index] for index, name in enumerate(OUTPUTS)}


def nearest_code(codes, values, target):
    values = numpy.asarray(values, dtype=float)
    if not len(values):
        raise MeasureError("no codes to choose from")
    return int(codes[int(numpy.argmin(numpy.abs(values - target)))])


def extinction_db(p_one, p_zero):
    p_one, p_zero = numpy.asarray(p_one, dtype=float), numpy.asarray(p_zero, dtype=float)
    ratio = numpy.full(p_one.shape, math.inf)
    lit = p_zero > 0
    ratio[lit] = p_one[lit] / p_zero[lit]
    with numpy.errstate(divide="ignore"):
        return 10 * numpy.log10(ratio)


def search_codes(temps, pairs, outputs):
    """Least ER variation over the temperatures among the code pairs that keep IBIAS + IMOD within the rating.

    pairs is a list of (tcstart, tcslope), outputs the model's outputs for each pair's temperatures in turn.
    Returns the pair, its variation and {pair: (variation, highest total)} for every pair."""
    count = len(temps)
    if len(outputs["imod_ma"]) != count * len(pairs):
        raise MeasureError("code search: outputs do not match the pairs and temperatures")
    summary = {}
    for number, pair in enumerate(pairs):
        part = slice(number * count, (number + 1) * count)
        er = extinction_db(outputs["p_one_mw"][part], outputs["p_zero_mw"][part])
        total = float(numpy.max(outputs["imod_ma"][part] + outputs["ibias_ma"][part]))
        variation = float(numpy.max(er) - numpy.min(er)) if numpy.all(numpy.isfinite(er)) else math.inf
        summary[pair] = (variation, total)
    allowed = [pair for pair in pairs if summary[pair][1] <= RATING_MA and math.isfinite(summary[pair][0])]
    if not allowed:
        raise MeasureError(f"code search: no code pair keeps IBIAS + IMOD within {RATING_MA:g} mA with light at every point")
    best = min(allowed, key=lambda pair: summary[pair][0])
    return best, summary[best][0], summary


def agreement(transistor_ma, model_ma):
    """Worst abs(model - transistor) / transistor in percent, and its index."""
    transistor_ma, model_ma = numpy.asarray(transistor_ma, dtype=float), numpy.asarray(model_ma, dtype=float)
    if transistor_ma.shape != model_ma.shape or not len(transistor_ma):
        raise MeasureError("agreement: the transistor and model sweeps differ in length")
    if numpy.any(transistor_ma <= 0):
        raise MeasureError("agreement: a transistor current is not positive")
    error = 100 * numpy.abs(model_ma - transistor_ma) / transistor_ma
    worst = int(numpy.argmax(error))
    return float(error[worst]), worst
