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


def write_run(path, frequency, gain):
    rows = ["frequency re im"] + [f"{f:.9e} {g.real:.9e} {g.imag:.9e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")


def injection_ratios(gain, source_over_load):
    # what a voltage and a current probe read at a break with that impedance ratio
    voltage = gain * (1 + source_over_load) + source_over_load
    current = gain * (1 + 1 / source_over_load) + 1 / source_over_load
    return voltage, current


def test_double_injection_known_answer():
    assert loop.double_injection(3.0, 1.0) == pytest.approx(1 / 3)
    gain = 40.0 * numpy.exp(-1j * 2.0)
    for ratio in (1e-3, 0.5, 7.0 + 2j, 1e4j):
        assert loop.double_injection(*injection_ratios(gain, ratio)) == pytest.approx(gain, rel=1e-9)


def test_double_injection_margin(tmp_path):
    # a high source impedance into a capacitive load: the voltage ratio alone never crosses unity
    frequency = numpy.logspace(0, 9, 901)
    gain = two_pole(frequency, 1e5, 10.0, 1e6)
    voltage, current = injection_ratios(gain, 1j * frequency / 1e3)
    write_run(tmp_path / "amp_voltage.txt", frequency, voltage)
    write_run(tmp_path / "amp_current.txt", frequency, current)
    found, where = loop.phase_margin(*loop.injected(str(tmp_path), "amp"))
    expected, expected_f = loop.phase_margin(frequency, gain)
    assert found == pytest.approx(expected, abs=0.01) and where == pytest.approx(expected_f, rel=1e-3)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, voltage)


def test_double_injection_bad_runs_fail(tmp_path):
    frequency = numpy.logspace(0, 6, 61)
    gain = two_pole(frequency, 1e3, 10.0, 1e5)
    write_run(tmp_path / "amp_voltage.txt", frequency, gain)
    with pytest.raises(MeasureError):
        loop.injected(str(tmp_path), "amp")
    write_run(tmp_path / "amp_current.txt", frequency[:-1], gain[:-1])
    with pytest.raises(MeasureError):
        loop.injected(str(tmp_path), "amp")
    (tmp_path / "amp_current.txt").write_text("frequency re im\n1 2 x\n")
    with pytest.raises(MeasureError):
        loop.injected(str(tmp_path), "amp")
    write_run(tmp_path / "amp_current.txt", frequency, -2 - gain)
    with pytest.raises(MeasureError):
        loop.injected(str(tmp_path), "amp")


def test_double_injection_worst_of_breaks(tmp_path):
    frequency = numpy.logspace(0, 9, 901)
    for prefix, second in (("low", 1e7), ("high", 1.5e6)):
        gain = two_pole(frequency, 1e5, 10.0, second)
        voltage, current = injection_ratios(gain, 1j * frequency / 1e3)
        write_run(tmp_path / f"{prefix}_voltage.txt", frequency, voltage)
        write_run(tmp_path / f"{prefix}_current.txt", frequency, current)
    (margin, _), prefix = loop.worst_injected(str(tmp_path), ["low", "high"])
    assert prefix == "high"
    assert margin == pytest.approx(loop.phase_margin(frequency, two_pole(frequency, 1e5, 10.0, 1.5e6))[0], abs=0.01)
    with pytest.raises(MeasureError):
        loop.worst_injected(str(tmp_path), ["low", "none"])
