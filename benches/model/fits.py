"""Parameters of vcsel_driver_model.sv from the block simulations, currents in uA unless named otherwise."""

import math

import numpy

from waves import MeasureError

T_REF = 27.0
KELVIN = 273.15
CASES = 18
TAP_A = 16
TAP_B = 17
SLOPE_CODES = 16

# the shaper deck's sawtooth moves the gates over 2 points and then raises the current from 1 to 40 uA over 20
SEGMENT = 26
RISE_START = 2
RISE_POINTS = 20
ICOMP_LOW = 1.0
ICOMP_HIGH = 40.0

# single-bit paths of the output deck
DAC_PATH = [0, 1, 2, 4, 8, 16, 32, 64, 127]
APC_PATH = [0, 1, 2, 4, 8, 16, 7]

# a compensation current counts above its knee from this level, and below a share of the largest one
ON_UA = 0.5
LINEAR_SHARE = 0.7
UNCLAMPED_SHARE = 0.9
BEND_SHARE = 0.8
FLAT_UA = 0.1


def least_squares(columns, target, what):
    matrix = numpy.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1] + 1:
        raise MeasureError(f"{what}: {matrix.shape[0]} points for {matrix.shape[1]} coefficients")
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError(f"{what}: the points do not fix every coefficient")
    return solution, float(numpy.max(numpy.abs(matrix @ solution - target)))


def relative_polynomial(temp, values, what, degree=2):
    """values = v27 (1 + c1 dT + c2 dT^2); returns v27 and [c1, c2]."""
    delta = numpy.asarray(temp) - T_REF
    columns = [delta ** power for power in range(degree + 1)]
    solution, _ = least_squares(columns, numpy.asarray(values), what)
    if solution[0] == 0:
        raise MeasureError(f"{what}: zero at 27 C")
    return solution[0], list(solution[1:] / solution[0])


def fit_ptat(temp, current_ua):
    """I = ptat_ua (T / 300.15 K) (1 + tc1 dT + tc2 dT^2), T in kelvin."""
    temp = numpy.asarray(temp)
    if temp.min() > -35 or temp.max() < 100:
        raise MeasureError("ptat: the sweep does not span -40 to 105 C")
    scaled = numpy.asarray(current_ua) / ((temp + KELVIN) / (T_REF + KELVIN))
    ptat_ua, (tc1, tc2) = relative_polynomial(temp, scaled, "ptat")
    if not 1.0 < ptat_ua < 100.0:
        raise MeasureError(f"ptat: {ptat_ua:.4g} uA at 27 C")
    model = ptat_ua * (temp + KELVIN) / (T_REF + KELVIN) * (1 + tc1 * (temp - T_REF) + tc2 * (temp - T_REF) ** 2)
    error = float(numpy.max(numpy.abs(model / current_ua - 1)))
    return {"ptat_ua": ptat_ua, "ptat_tc1": tc1, "ptat_tc2": tc2}, error


def ptat_current(params, temp):
    delta = numpy.asarray(temp) - T_REF
    return params["ptat_ua"] * (numpy.asarray(temp) + KELVIN) / (T_REF + KELVIN) * (
        1 + params["ptat_tc1"] * delta + params["ptat_tc2"] * delta ** 2)


def knee_fit(temp, current, ceiling, what):
    """Knee, slope and curvature of I = G (T - Tk) + H (T - Tk)^2 through the points between ON_UA and ceiling."""
    order = numpy.argsort(temp)
    temp, current = numpy.asarray(temp)[order], numpy.asarray(current)[order]
    on = (current > ON_UA) & (current < ceiling)
    if on.sum() < 4:
        raise MeasureError(f"{what}: {on.sum()} points above its knee, at least 4 are needed")
    (offset, linear, square), _ = least_squares([numpy.ones(on.sum()), temp[on], temp[on] ** 2], current[on], what)
    first = temp[on][0]
    if abs(square) < 1e-12:
        roots = [-offset / linear]
    else:
        roots = [root.real for root in numpy.roots([square, linear, offset]) if abs(root.imag) < 1e-9]
    roots = [root for root in roots if root <= first + 1e-6]
    if not roots:
        raise MeasureError(f"{what}: its current does not fall to zero below {first:g} C")
    knee = max(roots)
    slope = linear + 2 * square * knee
    if slope <= 0:
        raise MeasureError(f"{what}: the current falls with temperature above its knee")
    return knee, slope, square


def linear_part(params, index, temp):
    above = numpy.clip(numpy.asarray(temp) - params[("knee_c", index)], 0, None)
    return numpy.clip(params[("comp_slope", index)] * above + params[("comp_curve", index)] * above ** 2, 0, None)


def saturated(linear, limit, sharpness):
    return linear / (1 + (linear / limit) ** sharpness) ** (1 / sharpness)


def fit_compensation(found):
    """found: {case: (temperature, icomp in uA)} for start codes 0 to 15 and test taps a and b."""
    missing = [case for case in range(CASES) if case not in found]
    if missing:
        raise MeasureError(f"compensation: no sweep for case {missing[0]}")
    peak = max(float(numpy.max(current)) for _, current in found.values())
    params = {}
    for case in range(CASES):
        what = "test tap a" if case == TAP_A else "test tap b" if case == TAP_B else f"start code {case}"
        knee, slope, curve = knee_fit(*found[case], LINEAR_SHARE * peak, what)
        params[("knee_c", case)] = knee
        params[("comp_slope", case)] = slope
        params[("comp_curve", case)] = curve

    # the loop's largest current, a soft limit found on a grid, or none where no case comes near it
    best = None
    for limit in [1e3] + [peak * (1 + step * 0.01) for step in range(0, 21)]:
        for sharpness in (2, 3, 4, 6, 8, 12, 16, 24):
            error = 0.0
            for case in range(CASES):
                temp, current = found[case]
                error += float(numpy.sum((saturated(linear_part(params, case, temp), limit, sharpness) - current) ** 2))
            if best is None or error < best[0]:
                best = (error, limit, sharpness)
    params["comp_max_ua"] = best[1]
    params["comp_sharpness"] = float(best[2])

    worst = 0.0
    for case in range(CASES):
        temp, current = found[case]
        model = saturated(linear_part(params, case, temp), params["comp_max_ua"], params["comp_sharpness"])
        worst = max(worst, float(numpy.max(numpy.abs(model - current))))
    return params, worst


SHAPER_TERMS = ("n1", "a", "b")


def shaper_term(params, term, code, temp):
    delta = numpy.asarray(temp) - T_REF
    return (params[(f"shaper_{term}", code)] + params[(f"shaper_{term}_tc", code)] * delta
            + params[(f"shaper_{term}_tc2", code)] * delta ** 2)


def shaped_current(params, code, icomp, temp):
    icomp = numpy.asarray(icomp, dtype=float)
    return (shaper_term(params, "n1", code, temp) * icomp + shaper_term(params, "a", code, temp) * icomp ** 1.5
            + shaper_term(params, "b", code, temp) * icomp ** 2)


def rising_points(path, imodref, iclamp, code, limit_ratio):
    """Compensation current and imod_ref on a slope code's rising ramp, up to where the shaper stops following
    its square law: the clamp, or the pair leaving saturation at the slow corners, where the rise of imod_ref
    from one point to the next falls under BEND_SHARE of the steepest rise before it."""
    start = code * SEGMENT + RISE_START
    index = numpy.arange(start, start + RISE_POINTS + 1)
    if index[-1] >= len(path) or numpy.any(numpy.abs(path[index] - index) > 1e-6):
        raise MeasureError(f"shaper: the sweep has no rising ramp for slope code {code}")
    icomp = ICOMP_LOW + (ICOMP_HIGH - ICOMP_LOW) * (index - start) / RISE_POINTS
    reference = imodref[index]
    keep = 1
    steepest = 0.0
    while keep < len(index):
        rise = reference[keep] - reference[keep - 1]
        if reference[keep] >= UNCLAMPED_SHARE * limit_ratio * iclamp[index[keep]]:
            break
        if steepest > FLAT_UA and rise < BEND_SHARE * steepest:
            break
        steepest = max(steepest, rise)
        keep += 1
    return icomp[:keep], reference[:keep]


def fit_shaper(sweeps, limit_ratio):
    """sweeps: {temperature: (path, imodref, iclamp)} at three or more temperatures, the same modset."""
    if len(sweeps) < 3:
        raise MeasureError("shaper: fewer than three temperatures")
    params = {}
    worst = 0.0
    for code in range(SLOPE_CODES):
        rows, target = [], []
        for temp, (path, imodref, iclamp) in sweeps.items():
            icomp, reference = rising_points(path, imodref, iclamp, code, limit_ratio)
            if len(icomp) < 5:
                raise MeasureError(f"shaper: slope code {code} reaches the clamp within {len(icomp)} points at {temp:g} C")
            delta = temp - T_REF
            for current, value in zip(icomp, reference):
                terms = [current - ICOMP_LOW, current ** 1.5 - ICOMP_LOW ** 1.5, current ** 2 - ICOMP_LOW ** 2]
                rows.append(terms + [term * delta for term in terms] + [term * delta ** 2 for term in terms])
                target.append(value - reference[0])
        rows = numpy.array(rows)
        solution, error = least_squares(list(rows.T), numpy.array(target), f"shaper, slope code {code}")
        names = [f"shaper_{term}{order}" for order in ("", "_tc", "_tc2") for term in SHAPER_TERMS]
        for name, value in zip(names, solution):
            params[(name, code)] = float(value)
        worst = max(worst, error)
    return params, worst


def ratio_columns(reference, temp, terms, with_temperature):
    level = numpy.log(numpy.asarray(reference) / 100.0)
    delta = numpy.asarray(temp) - T_REF
    columns = [level ** power for power in range(terms)]
    if with_temperature:
        columns += [level ** power * delta for power in range(terms)]
    return columns


def fit_output(reference, imod_ma, temp):
    """IMOD / imod_ref = sum of (c_j + t_j dT) ln(imod_ref / 100 uA)^j, j up to 3."""
    reference = numpy.asarray(reference)
    keep = reference >= 1.0
    ratio = 1e3 * numpy.asarray(imod_ma)[keep] / reference[keep]
    solution, _ = least_squares(ratio_columns(reference[keep], numpy.asarray(temp)[keep], 4, True), ratio, "output ratio")
    params = {("output_ratio", term): float(solution[term]) for term in range(4)}
    params.update({("output_ratio_tc", term): float(solution[4 + term]) for term in range(4)})
    return params, float(numpy.max(numpy.abs(output_ratio(params, reference[keep], numpy.asarray(temp)[keep]) / ratio - 1)))


def output_ratio(params, reference, temp):
    level = numpy.log(numpy.clip(numpy.asarray(reference, dtype=float), 1.0, None) / 100.0)
    delta = numpy.asarray(temp) - T_REF
    return sum((params[("output_ratio", term)] + params[("output_ratio_tc", term)] * delta) * level ** term for term in range(4))


def fit_dac(path, imodref, ptat_ua):
    """Weights of the seven bits as shares of the ptat current, from the whole points of the single-bit path."""
    values = []
    for point, code in enumerate(DAC_PATH[:8]):
        match = numpy.nonzero(numpy.abs(numpy.asarray(path) - point) < 1e-6)[0]
        if not len(match):
            raise MeasureError(f"dac: no point at modset {code}")
        values.append(float(imodref[match[0]]))
    weights = [(values[index + 1] - values[0]) / ptat_ua for index in range(7)]
    if any(weight <= 0 for weight in weights):
        raise MeasureError("dac: a bit adds no current")
    return {("dac_weight", index): weights[index] for index in range(7)}, values[0]


def dac_current(params, code, temp):
    weight = sum(params[("dac_weight", index)] for index in range(7) if (code >> index) & 1)
    return ptat_current(params, temp) * (1 + params["dac_tc"] * (numpy.asarray(temp) - T_REF)) * weight


def fit_dac_tc(params, temp, base, code):
    """dac_tc from the dac's current at one code against temperature."""
    delta = numpy.asarray(temp) - T_REF
    nominal = dac_current(dict(params, dac_tc=0.0), code, temp)
    (tc,), _ = least_squares([delta], numpy.asarray(base) / nominal - 1, "dac against temperature")
    return float(tc)


def clamp_total(extra, imodref):
    """What the clamp sees as an extra current is sunk from the dac's output: imod_ref at no extra plus the extra
    through the summing mirror, whose gain comes from the points below the clamp."""
    extra, imodref = numpy.asarray(extra, dtype=float), numpy.asarray(imodref, dtype=float)
    below = imodref < imodref[0] + 0.5 * (numpy.max(imodref) - imodref[0])
    (offset, gain), _ = least_squares([numpy.ones(below.sum()), extra[below]], imodref[below], "clamp, below it")
    if not 0.8 < gain < 1.2:
        raise MeasureError(f"clamp: the summing mirror's gain is {gain:.3g}")
    return offset + gain * extra


def fit_clamp(total, imodref, iclamp):
    """Limit and droop of the clamp, held = limit - droop (total - limit), from points well past it."""
    total, imodref = numpy.asarray(total), numpy.asarray(imodref)
    past = total > 1.05 * numpy.max(imodref)
    (intercept, slope), _ = least_squares([numpy.ones(past.sum()), total[past]], imodref[past], "clamp")
    droop = -slope
    if not -0.5 < droop < 0.5:
        raise MeasureError(f"clamp: droop {droop:.3g} beyond the clamp")
    limit = intercept / (1 + droop)
    return limit / float(numpy.mean(iclamp)), droop


def fit_bias(reference, ibias_ma):
    reference = numpy.asarray(reference)
    keep = reference >= 2.0
    ratio = 1e3 * numpy.asarray(ibias_ma)[keep] / reference[keep]
    solution, _ = least_squares(ratio_columns(reference[keep], numpy.zeros(keep.sum()), 3, False), ratio, "bias ratio")
    return {("bias_ratio", term): float(solution[term]) for term in range(3)}


def bias_ratio(params, reference, temp):
    level = numpy.log(numpy.clip(numpy.asarray(reference, dtype=float), 1.0, None) / 100.0)
    return (params[("bias_ratio", 0)] * (1 + params["bias_ratio_tc"] * (numpy.asarray(temp) - T_REF))
            + params[("bias_ratio", 1)] * level + params[("bias_ratio", 2)] * level ** 2)


def fit_apc(path, monitor):
    values = []
    for point, code in enumerate(APC_PATH):
        match = numpy.nonzero(numpy.abs(numpy.asarray(path) - point) < 1e-6)[0]
        if not len(match):
            raise MeasureError(f"monitor target: no point at apcset {code}")
        values.append(float(monitor[match[0]]))
    params = {"apc_base_ua": values[0]}
    params.update({("apc_bit_ua", index): values[index + 1] - values[0] for index in range(5)})
    # apcset 7 checks that the bits add
    added = values[0] + sum(params[("apc_bit_ua", index)] for index in range(3))
    if abs(added / values[6] - 1) > 0.02:
        raise MeasureError(f"monitor target: apcset 7 gives {values[6]:.4g} uA, its bits add to {added:.4g} uA")
    return params


def parameter_lines(params):
    """'name index value' lines in the order of the model's own list; a missing value is an error."""
    lines = []
    for name, size in NAMES:
        for index in range(size):
            key = name if size == 1 and name in params else (name, index)
            if key not in params:
                raise MeasureError(f"model parameters: no value for {name} {index}")
            value = float(params[key])
            if not math.isfinite(value):
                raise MeasureError(f"model parameters: {name} {index} is {value}")
            lines.append(f"{name} {index} {value:.10g}")
    return lines


NAMES = [("ptat_ua", 1), ("ptat_tc1", 1), ("ptat_tc2", 1), ("knee_c", CASES), ("comp_slope", CASES),
         ("comp_curve", CASES), ("comp_max_ua", 1), ("comp_sharpness", 1), ("shaper_n1", 16), ("shaper_a", 16),
         ("shaper_b", 16), ("shaper_n1_tc", 16), ("shaper_a_tc", 16), ("shaper_b_tc", 16), ("shaper_n1_tc2", 16),
         ("shaper_a_tc2", 16), ("shaper_b_tc2", 16), ("dac_weight", 7),
         ("dac_tc", 1), ("output_ratio", 4), ("output_ratio_tc", 4), ("bias_ratio", 3), ("bias_ratio_tc", 1),
         ("ceil_base", 1), ("ceil_step_ua", 1), ("ceil_tc1", 1), ("ceil_tc2", 1), ("clamp_share", 1),
         ("clamp_ratio", 1), ("clamp_droop", 1), ("clamp_tc", 1), ("copy_gain", 1), ("apc_base_ua", 1),
         ("apc_bit_ua", 5), ("apc_tc1", 1), ("apc_tc2", 1)]
