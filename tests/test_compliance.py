import numpy
import pytest

import compliance
from waves import MeasureError


def sweep(droop=0.01, sink=20e-3, margins=(0.3, 0.2, 0.25, 0.35)):
    cathode = numpy.round(numpy.arange(1.4, 0.79, -0.05), 3)
    share = (1.4 - cathode) / 0.6
    data = {"cathode": cathode, "sink": sink * (1 - droop * share)}
    for device, margin in zip(compliance.DEVICES, margins):
        data[device] = 1.0 - (1.0 - margin) * share
    return data


def test_known_droop_and_smallest_margin():
    droop, margin, worst = compliance.droop_and_margin(sweep())
    assert droop == pytest.approx(1.0) and margin == pytest.approx(0.2) and worst == "cascode"


def test_smallest_margin_in_either_order():
    _, margin, worst = compliance.droop_and_margin(sweep(margins=(0.1, 0.2, 0.25, 0.35)))
    assert margin == pytest.approx(0.1) and worst == "tail"
    _, margin, worst = compliance.droop_and_margin(sweep(margins=(0.3, 0.2, 0.25, 0.05)))
    assert margin == pytest.approx(0.05) and worst == "bias_cascode"


def test_droop_doubles():
    assert compliance.droop_and_margin(sweep(droop=0.02))[0] == pytest.approx(2.0)


def test_sink_off_the_total_fails():
    with pytest.raises(MeasureError):
        compliance.droop_and_margin(sweep(sink=19e-3))


def test_missing_end_of_the_sweep_fails():
    data = {name: values[:-1] for name, values in sweep().items()}
    with pytest.raises(MeasureError):
        compliance.droop_and_margin(data)
