import numpy
import pytest

import prbs
import prbs7
from waves import MeasureError

BIT = prbs7.BIT_S
START = prbs7.START_S


def test_pattern_is_maximal_length():
    bits = prbs7.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    text = "".join(map(str, bits[:127]))
    assert "1" * 7 in text and "1" * 8 not in text and "0" * 6 in text and "0" * 7 not in text


def test_bad_state_is_refused():
    with pytest.raises(ValueError):
        prbs7.prbs7(10, state=0)


def first_order(level, step, tau):
    out = numpy.empty_like(level)
    out[0] = level[0]
    for index in range(1, len(level)):
        out[index] = out[index - 1] + (level[index] - out[index - 1]) * (step / tau)
    return out


def optical(bits, delay, rise, swap=False, step=5e-12):
    """Light that follows the bits after delay with a first-order edge of time constant rise."""
    time = numpy.arange(0, START + (len(bits) + 2) * BIT, step)
    level = numpy.zeros_like(time) + 0.5
    for index, value in enumerate(bits):
        level[time >= START + index * BIT + delay] = (1 - value) if swap else value
    return time, first_order(level, step, rise)


def test_clean_pattern_has_no_errors_and_its_latency():
    bits = prbs7.prbs7(136)
    time, light = optical(bits, 150e-12, 20e-12)
    errors, delay = prbs.bit_errors(time, light, bits, START, BIT)
    assert errors == 0
    assert delay == pytest.approx(150e-12 + 20e-12 * numpy.log(2), abs=10e-12)


def test_inverted_light_fails():
    bits = prbs7.prbs7(136)
    time, light = optical(bits, 150e-12, 20e-12, swap=True)
    with pytest.raises(MeasureError):
        prbs.bit_errors(time, light, bits, START, BIT)


def test_flipped_bits_are_counted():
    bits = prbs7.prbs7(136)
    time, light = optical(bits, 100e-12, 20e-12)
    for index in (40, 41, 90):
        window = (time > START + index * BIT + 100e-12 + 0.3 * BIT) & (time < START + index * BIT + 100e-12 + 0.7 * BIT)
        light[window] = 1.0 - light[window]
    errors, _ = prbs.bit_errors(time, light, bits, START, BIT)
    assert errors == 3


def test_edge_time_of_first_order_edge():
    bits = prbs7.prbs7(136)
    tau = 30e-12
    time, current = optical(bits, 100e-12, tau, step=1e-12)
    edges = prbs.edge_times(time, current, bits, START, BIT)
    assert len(edges) == 3
    assert max(edges) == pytest.approx(tau * numpy.log(4), rel=0.05)


def test_slower_fall_is_the_worst_in_either_order():
    bits = prbs7.prbs7(136)
    time, fast = optical(bits, 100e-12, 20e-12, step=1e-12)
    _, slow = optical(bits, 100e-12, 60e-12, step=1e-12)
    rising = numpy.gradient(fast) > 0
    for first, second in ((fast, slow), (slow, fast)):
        mixed = numpy.where(rising, first, second)
        worst = max(prbs.edge_times(time, mixed, bits, START, BIT))
        assert worst == pytest.approx(60e-12 * numpy.log(4), rel=0.15)


def skewed(bits, rise_delay, fall_delay, tau, step=1e-12):
    """Current whose falling edges come fall_delay after their data edges and rising ones rise_delay after."""
    time = numpy.arange(0, START + (len(bits) + 2) * BIT, step)
    level = numpy.zeros_like(time)
    previous = 0
    for index, value in enumerate(bits):
        if value != previous:
            level[time >= START + index * BIT + (rise_delay if value else fall_delay)] = value
            previous = value
    return time, first_order(level, step, tau)


def test_edges_read_between_held_levels_whatever_the_latency():
    bits = prbs7.prbs7(136)
    for rise_delay, fall_delay in ((430e-12, 260e-12), (260e-12, 430e-12)):
        time, current = skewed(bits, rise_delay, fall_delay, 60e-12)
        edges = prbs.edge_times(time, current, bits, START, BIT)
        assert max(edges) == pytest.approx(60e-12 * numpy.log(4), rel=0.05)
        assert min(edges) == pytest.approx(60e-12 * numpy.log(4), rel=0.05)


def test_unsettled_run_fails():
    bits = prbs7.prbs7(136)
    time, current = skewed(bits, 100e-12, 100e-12, 500e-12)
    with pytest.raises(MeasureError):
        prbs.edge_times(time, current, bits, START, BIT)


def test_overshoot_of_a_peaked_rise():
    bits = prbs7.prbs7(136)
    time, current = skewed(bits, 100e-12, 100e-12, 20e-12)
    for index, value in enumerate(bits):
        if value and not bits[index - 1]:
            after = (time > START + index * BIT + 150e-12) & (time < START + index * BIT + 250e-12)
            current[after] += 0.12
    assert prbs.overshoot(time, current, bits, START, BIT) == pytest.approx(0.12, abs=0.005)
    plain = skewed(bits, 100e-12, 100e-12, 20e-12)[1]
    assert prbs.overshoot(time, plain, bits, START, BIT) == pytest.approx(0.0, abs=0.002)


def test_long_runs_of_prbs7():
    assert prbs.long_run_edges(prbs7.prbs7(136)) == [(6, 1), (127, 0), (133, 1)]
