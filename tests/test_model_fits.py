import numpy
import pytest

import fits
from waves import MeasureError

TEMPS = numpy.arange(-40.0, 106.0, 5.0)


def test_ptat_from_a_known_current():
    current = 10.0 * (TEMPS + 273.15) / 300.15 * (1 + 2e-4 * (TEMPS - 27))
    params, error = fits.fit_ptat(TEMPS, current)
    assert params["ptat_ua"] == pytest.approx(10.0, rel=1e-6)
    assert params["ptat_tc1"] == pytest.approx(2e-4, rel=1e-4)
    assert error < 1e-6


def test_ptat_needs_the_whole_range():
    warm = TEMPS[TEMPS > 0]
    with pytest.raises(MeasureError):
        fits.fit_ptat(warm, 10.0 * (warm + 273.15) / 300.15)


def hinge(knee, slope, curve, temps=TEMPS):
    above = numpy.clip(temps - knee, 0, None)
    return slope * above + curve * above ** 2


def test_knee_slope_and_curvature():
    knee, slope, curve = fits.knee_fit(TEMPS, hinge(40.0, 0.3, 1e-3), 1e3, "case")
    assert knee == pytest.approx(40.0, abs=1e-6)
    assert slope == pytest.approx(0.3, rel=1e-6)
    assert curve == pytest.approx(1e-3, rel=1e-6)


def test_knee_of_a_falling_current_fails():
    with pytest.raises(MeasureError):
        fits.knee_fit(TEMPS, hinge(40.0, 0.3, 0.0)[::-1], 1e3, "case")


def test_knee_with_too_few_points_fails():
    with pytest.raises(MeasureError):
        fits.knee_fit(TEMPS, hinge(95.0, 0.3, 0.0), 1e3, "case")


def test_compensation_with_a_saturating_tap():
    found = {case: (TEMPS, hinge(20 + case * 55 / 15, 0.28 - 0.003 * case, 2e-4)) for case in range(16)}
    tap_a = hinge(-60.0, 0.42, 0.0)
    found[16] = (TEMPS, fits.saturated(tap_a, 50.0, 16.0))
    found[17] = (TEMPS, hinge(-10.0, 0.33, 1e-4))
    params, error = fits.fit_compensation(found)
    assert params[("knee_c", 7)] == pytest.approx(20 + 7 * 55 / 15, abs=1e-3)
    assert params[("comp_slope", 15)] == pytest.approx(0.28 - 0.045, rel=1e-4)
    assert params[("knee_c", 16)] == pytest.approx(-60.0, abs=0.5)
    assert params["comp_max_ua"] == pytest.approx(50.0, rel=0.02)
    assert error < 0.5


def test_compensation_with_a_case_missing_fails():
    found = {case: (TEMPS, hinge(20 + case * 55 / 15, 0.28, 0.0)) for case in range(17)}
    with pytest.raises(MeasureError):
        fits.fit_compensation(found)


def shaper_params(code_scale=1.0):
    params = {}
    for code in range(16):
        params[("shaper_n1", code)] = 2.0 - 0.01 * code
        params[("shaper_a", code)] = 0.03 * code * code_scale
        params[("shaper_b", code)] = -4e-4 * code
        params[("shaper_n1_tc", code)] = 1e-4
        params[("shaper_a_tc", code)] = -3e-4 * code / 15
        params[("shaper_b_tc", code)] = 0.0
        params[("shaper_n1_tc2", code)] = 0.0
        params[("shaper_a_tc2", code)] = 2e-6
        params[("shaper_b_tc2", code)] = 0.0
    return params


def sawtooth(params, temp, base=15.0, clamp=60.0, ratio=3.0):
    """imod_ref along the shaper deck's path, the clamp at ratio times clamp."""
    path = numpy.arange(16 * fits.SEGMENT, dtype=float)
    segment = numpy.floor(path / fits.SEGMENT)
    along = path - fits.SEGMENT * segment
    level = numpy.clip((along - fits.RISE_START) / fits.RISE_POINTS, 0, 1) - numpy.clip((along - 22) / 4, 0, None)
    icomp = fits.ICOMP_LOW + (fits.ICOMP_HIGH - fits.ICOMP_LOW) * level
    total = numpy.array([base + fits.shaped_current(params, int(code), value, temp) for code, value in zip(segment, icomp)])
    return path, numpy.minimum(total, ratio * clamp), numpy.full(len(path), clamp)


def test_shaper_terms_from_three_temperatures():
    params = shaper_params()
    sweeps = {temp: sawtooth(params, temp) for temp in (27.0, 105.0, -40.0)}
    found, error = fits.fit_shaper(sweeps, 3.0)
    assert error < 1e-6
    for code in (0, 8, 15):
        for name in ("shaper_n1", "shaper_a", "shaper_b", "shaper_a_tc", "shaper_a_tc2"):
            assert found[(name, code)] == pytest.approx(params[(name, code)], rel=1e-4, abs=1e-9)


def test_shaper_skips_clamped_points():
    params = shaper_params(code_scale=4.0)
    sweeps = {temp: sawtooth(params, temp, clamp=45.0) for temp in (27.0, 105.0, -40.0)}
    found, _ = fits.fit_shaper(sweeps, 3.0)
    assert found[("shaper_a", 6)] == pytest.approx(params[("shaper_a", 6)], rel=1e-4)


def test_shaper_with_two_temperatures_fails():
    params = shaper_params()
    with pytest.raises(MeasureError):
        fits.fit_shaper({temp: sawtooth(params, temp) for temp in (27.0, 105.0)}, 3.0)


def test_dead_shaper_fits_to_nothing():
    params = shaper_params()
    for key in params:
        params[key] = 0.0
    sweeps = {temp: sawtooth(params, temp) for temp in (27.0, 105.0, -40.0)}
    found, error = fits.fit_shaper(sweeps, 3.0)
    assert error < 1e-9 and all(abs(value) < 1e-9 for value in found.values())


def test_shaper_stops_at_the_bend():
    params = shaper_params()
    sweeps = {temp: sawtooth(params, temp) for temp in (27.0, 105.0, -40.0)}
    path, imodref, iclamp = sweeps[27.0]
    start = 15 * fits.SEGMENT + fits.RISE_START
    flat = imodref[start + 12]
    imodref = imodref.copy()
    imodref[start + 13:start + fits.RISE_POINTS + 1] = flat + 0.1 * numpy.arange(1, fits.RISE_POINTS - 11)
    icomp, reference = fits.rising_points(path, imodref, iclamp, 15, 3.0)
    assert len(icomp) == 13 and reference[-1] == flat


def test_output_ratio_with_level_and_temperature():
    reference = numpy.tile(numpy.geomspace(2.0, 180.0, 25), 3)
    temp = numpy.repeat([-40.0, 27.0, 105.0], 25)
    level = numpy.log(reference / 100)
    ratio = (106 + 0.03 * (temp - 27)) - 6.8 * level + 4.0 * level ** 2 + 0.45 * level ** 3
    params, error = fits.fit_output(reference, ratio * reference * 1e-3, temp)
    assert params[("output_ratio", 0)] == pytest.approx(106.0, rel=1e-6)
    assert params[("output_ratio", 1)] == pytest.approx(-6.8, rel=1e-5)
    assert params[("output_ratio_tc", 0)] == pytest.approx(0.03, rel=1e-5)
    assert error < 1e-9


def test_dac_weights_and_a_dead_bit():
    weights = [0.165 * 2 ** index * (1 - 0.001 * index) for index in range(7)]
    values = [2.0] + [2.0 + 10.0 * weight for weight in weights] + [180.0]
    path = numpy.arange(0, 8.01, 0.1)
    imodref = numpy.interp(path, numpy.arange(9), values)
    params, offset = fits.fit_dac(path, imodref, 10.0)
    assert offset == pytest.approx(2.0)
    assert params[("dac_weight", 6)] == pytest.approx(weights[6], rel=1e-9)
    values[3] = values[0]
    with pytest.raises(MeasureError):
        fits.fit_dac(path, numpy.interp(path, numpy.arange(9), values), 10.0)


def test_clamp_limit_and_droop():
    total = numpy.linspace(100.0, 230.0, 60)
    held = numpy.where(total < 150.0, total, 150.0 - 0.05 * (total - 150.0))
    ratio, droop = fits.fit_clamp(total, held, numpy.full(60, 50.0))
    assert ratio == pytest.approx(3.0, rel=1e-6)
    assert droop == pytest.approx(0.05, rel=1e-6)


def test_clamp_total_from_the_extra_sink():
    extra = numpy.arange(0, 150.1, 2.5)
    total = 105.0 + 0.98 * extra
    held = numpy.where(total < 180.0, total, 180.0 - 0.01 * (total - 180.0))
    assert fits.clamp_total(extra, held) == pytest.approx(total, rel=1e-9)
    with pytest.raises(MeasureError):
        fits.clamp_total(extra, 105.0 + 0.3 * extra)


def test_monitor_target_bits():
    values = [50.0, 87.1, 124.2, 198.4, 346.8, 643.6, 309.7]
    path = numpy.arange(0, 6.01, 0.1)
    params = fits.fit_apc(path, numpy.interp(path, numpy.arange(7), values))
    assert params["apc_base_ua"] == pytest.approx(50.0)
    assert params[("apc_bit_ua", 4)] == pytest.approx(593.6)
    values[6] = 400.0
    with pytest.raises(MeasureError):
        fits.fit_apc(path, numpy.interp(path, numpy.arange(7), values))


def every_parameter(value=1.0):
    params = {}
    for name, size in fits.NAMES:
        if size == 1:
            params[name] = value
        else:
            params.update({(name, index): value for index in range(size)})
    return params


def test_parameter_lines_cover_the_model():
    lines = fits.parameter_lines(every_parameter())
    assert len(lines) == 240
    assert lines[0] == "ptat_ua 0 1"
    params = every_parameter()
    del params[("shaper_b_tc2", 9)]
    with pytest.raises(MeasureError):
        fits.parameter_lines(params)
    params = every_parameter()
    params["clamp_tc"] = float("nan")
    with pytest.raises(MeasureError):
        fits.parameter_lines(params)
