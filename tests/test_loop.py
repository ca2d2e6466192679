import numpy
import pytest

import loop
from waves import MeasureError


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin():
    frequency = numpy.logspace(0, 9, 901)
    # unity gain near 1 MHz with the second pole at 1 MHz gives 45 degrees
    gain = two_pole(frequency, 1e5, 10.0, 1e6 * numpy.sqrt(2) ** 0.0)
    margin, where = loop.phase_margin(frequency, gain)
    expected_f = frequency[numpy.argmin(abs(abs(gain) - 1))]
    assert where == pytest.approx(expected_f, rel=0.02)
    assert margin == pytest.approx(180 - numpy.degrees(numpy.arctan(where / 10.0) + numpy.arctan(where / 1e6)), abs=0.5)


def test_integrator_has_ninety_degrees():
    frequency = numpy.logspace(1, 6, 501)
    margin, where = loop.phase_margin(frequency, 5e3 / (1j * frequency))
    assert margin == pytest.approx(90.0, abs=0.1) and where == pytest.approx(5e3, rel=0.01)


def test_inverted_sign_fails():
    frequency = numpy.logspace(1, 6, 501)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, -5e3 / (1j * frequency))
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, two_pole(frequency, -1e3, 10.0, 1e5))


def test_open_loop_fails():
    frequency = numpy.logspace(1, 6, 501)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_worst_case_in_either_order(tmp_path):
    frequency = numpy.logspace(0, 9, 451)
    for names in (("a", "b"), ("b", "a")):
        for name, second in zip(names, (1e7, 1.5e6)):
            gain = two_pole(frequency, 1e5, 10.0, second)
            rows = ["frequency re im"] + [f"{f:.6e} {g.real:.6e} {g.imag:.6e}" for f, g in zip(frequency, gain)]
            (tmp_path / f"loop_{name}.txt").write_text("\n".join(rows) + "\n")
        (margin, _), case = loop.worst(str(tmp_path), "loop")
        assert case == names[1]
        assert margin == pytest.approx(loop.phase_margin(frequency, two_pole(frequency, 1e5, 10.0, 1.5e6))[0])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop_a.txt").write_text("frequency re\n1 2\n")
    with pytest.raises(MeasureError):
        loop.worst(str(tmp_path), "loop")
    with pytest.raises(MeasureError):
        loop.worst(str(tmp_path / "none"), "loop")
