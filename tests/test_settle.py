import numpy
import pytest

import settle
from waves import MeasureError


def ramp(settle_after, final=10e-6, ramp_s=1e-6):
    time = numpy.linspace(0, 60e-6, 6001)
    supply = numpy.clip(time / ramp_s, 0, 1) * 3.3
    current = final * (1 - numpy.exp(-numpy.clip(time - 0.9 * ramp_s, 0, None) / (settle_after / numpy.log(50))))
    return time, current, supply


def test_exponential_settles_at_its_two_percent_time():
    time, current, supply = ramp(10e-6)
    assert settle.settle_time(time, current, supply, 27.0) == pytest.approx(10e-6, rel=0.02)


def test_slower_is_longer():
    fast = settle.settle_time(*ramp(5e-6), 27.0)
    slow = settle.settle_time(*ramp(15e-6), 27.0)
    assert slow == pytest.approx(3 * fast, rel=0.05)


def test_dead_generator_fails():
    time, current, supply = ramp(5e-6, final=3e-6)
    with pytest.raises(MeasureError):
        settle.settle_time(time, current, supply, 27.0)


def test_unsettled_run_fails():
    time, current, supply = ramp(5e-6)
    current = current * (1 + 0.2 * time / time[-1])
    with pytest.raises(MeasureError):
        settle.settle_time(time, current, supply, 27.0)
