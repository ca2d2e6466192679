import numpy
import pytest

import testpin
from waves import MeasureError


def sweep(gain=1.0, start=0.2e-3, stop=12e-3):
    output = numpy.linspace(start, stop, 60)
    return output, gain * output / 100.0


def test_exact_replica_reads_zero():
    output, atest = sweep()
    assert max(testpin.bias_errors(output, atest).values()) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_reads_as_percent():
    output, atest = sweep(gain=1.02)
    assert testpin.bias_errors(output, atest)["bias_1ma"] == pytest.approx(2.0)


def test_offset_weighs_more_at_low_current():
    output, atest = sweep()
    errors = testpin.bias_errors(output, atest + 0.2e-6)
    assert errors["bias_1ma"] == pytest.approx(2.0) and errors["bias_10ma"] == pytest.approx(0.2)


def test_sweep_short_of_the_target_fails():
    output, atest = sweep(stop=9.9e-3)
    with pytest.raises(MeasureError):
        testpin.bias_errors(output, atest)


def test_modulation_at_both_codes():
    found = {"mod_low_out": 2.05e-3, "mod_low_atest": 2.05e-5 * 1.01, "mod_high_out": 15e-3, "mod_high_atest": 15e-5 * 0.97}
    errors = testpin.modulation_errors(found)
    assert errors["modulation_low"] == pytest.approx(1.0) and errors["modulation_largest"] == pytest.approx(3.0)


def test_modulation_far_from_2ma_fails():
    found = {"mod_low_out": 1.4e-3, "mod_low_atest": 1.4e-5, "mod_high_out": 15e-3, "mod_high_atest": 15e-5}
    with pytest.raises(MeasureError):
        testpin.modulation_errors(found)


def test_falling_sweep_reads_as_rising():
    output, atest = sweep(gain=1.02)
    assert testpin.bias_errors(output[::-1], atest[::-1])["bias_10ma"] == pytest.approx(2.0)


def test_compensation_small_or_clamped_fails():
    good = {"comp_delta_imod": 1e-3, "comp_delta_atest": 10.3e-6, "comp_imod": 1e-3}
    assert testpin.compensation_error(good)["compensation"] == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        testpin.compensation_error(dict(good, comp_delta_imod=0.05e-3))
    with pytest.raises(MeasureError):
        testpin.compensation_error(dict(good, comp_imod=15e-3))


def test_worst_in_either_order():
    assert testpin.worst({"a": 1.0, "b": 2.0}) == (2.0, "b")
    assert testpin.worst({"a": 2.0, "b": 1.0}) == (2.0, "a")


def test_flat_ends_of_the_sweep_are_left_out():
    output, atest = sweep()
    output = numpy.concatenate([[0.0, 0.0], output, [output[-1]] * 3])
    atest = numpy.concatenate([[0.0, 0.0], atest, [atest[-1]] * 3])
    assert max(testpin.bias_errors(output, atest).values()) == pytest.approx(0.0, abs=1e-9)


def test_dip_inside_the_span_fails():
    output, atest = sweep()
    output[30] = output[28]
    with pytest.raises(MeasureError):
        testpin.bias_errors(output, atest)
