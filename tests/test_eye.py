import math
import os
import subprocess
import sys

import numpy
import pytest
from scipy import signal

import eye
import prbs7
from waves import MeasureError

RATE = 2.5e9
BIT = 1 / RATE
START = prbs7.START_S
BITS = prbs7.prbs7(136)
DELAY = 150e-12
EDGE = 100e-12
SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "measure", "eye.py")


def waveform(levels=None, shifts=None, edge=EDGE, step=2e-12, bits=BITS):
    """Light of 1 during ones and 0 during zeros, with linear edges centred DELAY after each data edge."""
    values = [float(value) for value in bits]
    for index, level in (levels or {}).items():
        values[index] = level
    time = numpy.arange(0, START + (len(bits) + 2) * BIT, step)
    light = numpy.full_like(time, values[0])
    for index in range(1, len(bits)):
        centre = START + index * BIT + DELAY + (shifts or {}).get(index, 0.0)
        light += (values[index] - values[index - 1]) * numpy.clip((time - centre) / edge + 0.5, 0, 1)
    return time, light


def edges(rising, low=30, high=100):
    return [index for index in range(low, high) if BITS[index] == rising and BITS[index - 1] != rising]


def lone(value, low=30, high=100):
    return [index for index in range(low, high) if BITS[index] == value and BITS[index - 1] != value and BITS[index + 1] != value]


def threshold_offset(light, time):
    """Crossing offset of a rising linear edge at the pattern's mean."""
    period = (time >= START + eye.FIRST * BIT) & (time < START + (eye.FIRST + eye.PATTERN) * BIT)
    return (numpy.mean(light[period]) - 0.5) * EDGE


def test_ideal_eye_is_open_by_its_oma():
    time, light = waveform()
    found = eye.eye(time, light, BITS, START, BIT)
    offset = threshold_offset(light, time)
    assert found["bit_errors"] == 0
    assert found["eye_pct"] == pytest.approx(100.0, abs=0.01)
    assert found["oma_mw"] == pytest.approx(1e3 * 1.0, rel=1e-6)
    assert found["latency_ps"] == pytest.approx((DELAY + offset) * 1e12, abs=0.1)
    assert found["jitter_ps"] == pytest.approx(2 * abs(offset) * 1e12, abs=0.1)


def test_lowered_ones_and_raised_zeros_close_the_eye():
    one, zero = lone(1)[0], lone(0)[0]
    time, light = waveform(levels={one: 0.9, zero: 0.1})
    found = eye.eye(time, light, BITS, START, BIT)
    assert found["eye_pct"] == pytest.approx(80.0, abs=0.01)
    assert found["bit_errors"] == 0


def test_known_jitter():
    rising, falling = edges(1)[2], edges(0)[3]
    time, light = waveform(shifts={rising: 15e-12, falling: -10e-12})
    offset = threshold_offset(light, time)
    found = eye.eye(time, light, BITS, START, BIT)
    assert found["jitter_ps"] == pytest.approx(25.0 + 2 * abs(offset) * 1e12, abs=0.1)


def test_swapped_polarity_fails():
    time, light = waveform()
    with pytest.raises(MeasureError):
        eye.eye(time, 1.0 - light, BITS, START, BIT)


def test_twice_the_oma_gives_the_same_eye():
    one, zero = lone(1)[1], lone(0)[1]
    time, light = waveform(levels={one: 0.8, zero: 0.15})
    single = eye.eye(time, light, BITS, START, BIT)
    double = eye.eye(time, 2.0 * light + 0.3e-3, BITS, START, BIT)
    assert double["oma_mw"] == pytest.approx(2 * single["oma_mw"], rel=1e-6)
    assert double["eye_pct"] == pytest.approx(single["eye_pct"], abs=1e-6)
    assert double["jitter_ps"] == pytest.approx(single["jitter_ps"], abs=1e-6)


def test_worst_one_is_picked_in_either_order():
    first, second = lone(1)[0], lone(1)[3]
    for low, high in ((first, second), (second, first)):
        time, light = waveform(levels={low: 0.7, high: 0.85})
        assert eye.eye(time, light, BITS, START, BIT)["eye_pct"] == pytest.approx(70.0, abs=0.01)


def test_floor_is_the_least_current_in_either_order():
    time = numpy.arange(0, START + 140 * BIT, 2e-12)
    threshold = eye.threshold_ma(60.0) * 1e-3
    for early, late in ((1.0e-3, 2.0e-3), (2.0e-3, 1.0e-3)):
        current = numpy.full_like(time, 8e-3)
        current[(time > START + 40 * BIT) & (time < START + 40.2 * BIT)] = threshold + early
        current[(time > START + 90 * BIT) & (time < START + 90.2 * BIT)] = threshold + late
        assert eye.floor(time, current, 60.0, BITS, START, BIT) == pytest.approx(1.0, abs=1e-9)


def test_flipped_bit_is_an_error():
    time, light = waveform(levels={lone(1)[2]: 0.2})
    found = eye.eye(time, light, BITS, START, BIT)
    assert found["bit_errors"] == 1
    assert found["eye_pct"] == pytest.approx(20.0, abs=0.01)


def test_short_run_fails():
    time, light = waveform()
    keep = time < START + 120 * BIT
    with pytest.raises(MeasureError):
        eye.eye(time[keep], light[keep], BITS, START, BIT)


def test_receiver_corner_and_second_frequency():
    corner = 0.75 * RATE
    for frequency in (corner, 2 * corner):
        time = numpy.arange(0, 40e-9, 1e-12)
        light = 1e-3 + 0.5e-3 * numpy.sin(2 * math.pi * frequency * time)
        grid, output = eye.received(time, light, RATE)
        settled = grid > 20e-9
        amplitude = (numpy.max(output[settled]) - numpy.min(output[settled])) / 1e-3
        # the fourth-order bessel polynomial, -3 db at 2.1139 of its delay-normalised frequency
        y = 1j * 2.11391767 * frequency / corner
        expected = abs(105 / (y**4 + 10 * y**3 + 45 * y**2 + 105 * y + 105))
        assert amplitude == pytest.approx(expected, rel=0.005)
    assert 20 * math.log10(abs(105 / ((2.11391767j) ** 4 + 10 * (2.11391767j) ** 3 + 45 * (2.11391767j) ** 2
                                       + 105 * 2.11391767j + 105))) == pytest.approx(-3.0103, abs=0.001)


def test_receiver_group_delay_is_flat_to_the_corner():
    step = 1 / (RATE * eye.OVERSAMPLE)
    numerator, denominator = signal.sos2tf(eye.receiver(RATE, step))
    frequencies = numpy.linspace(1e6, 0.75 * RATE, 50)
    _, delay = signal.group_delay((numerator, denominator), w=frequencies, fs=1 / step)
    delay = delay * step
    assert delay[0] == pytest.approx(2.11391767 / (2 * math.pi * 0.75 * RATE), rel=0.005)
    assert numpy.max(delay) - numpy.min(delay) < 0.02 * delay[0]


def test_nrz_through_the_receiver_has_an_open_eye():
    time, light = waveform(edge=60e-12, step=1e-12)
    grid, output = eye.received(time, light, RATE)
    found = eye.eye(grid, output, BITS, START, BIT)
    assert found["bit_errors"] == 0
    assert found["eye_pct"] > 85
    assert found["jitter_ps"] < 0.1 * BIT * 1e12
    assert found["latency_ps"] == pytest.approx((DELAY + 2.11391767 / (2 * math.pi * 0.75 * RATE)) * 1e12, abs=15)


def write_table(folder, rows, header="time i_laser light temp_c idd", name="prbs25.txt"):
    with open(folder / name, "w") as handle:
        handle.write(header + "\n")
        handle.writelines(" ".join(str(value) for value in row) + "\n" for row in rows)


def run_script(folder, arguments=(), corner=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_CORNER", None)
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment,
                          timeout=60)


def test_script_prints_every_figure_and_the_eye(tmp_path):
    time, light = waveform(edge=60e-12, step=2e-12)
    current = 2.5e-3 + 10e-3 * light
    write_table(tmp_path, zip(time, current, 1e-3 * light, numpy.full_like(time, 27.0), 4e-3 + 1e-3 * light))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) >= {"bit_errors", "eye_pct", "jitter_ps", "floor_ma", "idd_ma"}
    assert float(figures["idd_ma"]) == pytest.approx(4.0 + 64 / 127 * 1.0, abs=0.02)
    assert float(figures["floor_ma"]) == pytest.approx(2.5 - eye.threshold_ma(27.0), abs=1e-6)
    assert float(figures["bit_errors"]) == 0
    lines = (tmp_path / "eye.txt").read_text().splitlines()
    assert lines[0] == "bit phase_ps light_mw" and len(lines) > 1000


def test_script_fails_without_its_table(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr


def test_script_fails_without_a_column(tmp_path):
    write_table(tmp_path, [(0, 1, 2), (1, 1, 2)], header="time i_laser light")
    done = run_script(tmp_path)
    assert done.returncode != 0 and "temp_c" in done.stderr
    write_table(tmp_path, [(0, 1, 2, 27), (1, 1, 2, 27)], header="time i_laser light temp_c")
    done = run_script(tmp_path)
    assert done.returncode != 0 and "idd" in done.stderr


def test_script_fails_on_nan(tmp_path):
    time, light = waveform()
    rows = [list(row) for row in zip(time, light, light, numpy.full_like(time, 27.0), light)]
    rows[500][2] = "nan"
    write_table(tmp_path, rows)
    done = run_script(tmp_path)
    assert done.returncode != 0 and "not finite" in done.stderr


def test_script_fails_on_garbled_rows(tmp_path):
    write_table(tmp_path, [(0, 1, 2, 27, 4), (1, "x", 2, 27, 4)])
    done = run_script(tmp_path)
    assert done.returncode != 0 and "unreadable" in done.stderr


def test_script_fails_on_too_few_bits(tmp_path):
    time, light = waveform()
    keep = time < START + 60 * BIT
    write_table(tmp_path, zip(time[keep], light[keep], 1e-3 * light[keep], numpy.full(keep.sum(), 27.0), light[keep]))
    done = run_script(tmp_path)
    assert done.returncode != 0 and "eye:" in done.stderr


GAIN = ["--against", "prbs25_off.txt"]


def gain_tables(folder, first, second):
    """The main table with its ones lowered to first and the one at pre-emphasis off lowered to second."""
    for name, level in (("prbs25.txt", first), ("prbs25_off.txt", second)):
        time, light = waveform(levels={index: level for index in edges(1)})
        write_table(folder, zip(time, 10e-3 * light, 1e-3 * light, numpy.full_like(time, 105.0), 4e-3 + 0 * light), name=name)


def test_gain_is_the_difference_of_the_eyes_in_either_order(tmp_path):
    for first, second, gain in ((0.9, 0.6, 30.0), (0.6, 0.9, -30.0)):
        gain_tables(tmp_path, first, second)
        done = run_script(tmp_path, GAIN)
        assert done.returncode == 0, done.stderr
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        assert float(figures["eye_gain_pct"]) == pytest.approx(gain, abs=1.0)
        assert float(figures["eye_off_pct"]) == pytest.approx(100 * second, abs=1.0)


def test_gain_needs_its_table(tmp_path):
    gain_tables(tmp_path, 0.9, 0.6)
    (tmp_path / "prbs25_off.txt").unlink()
    done = run_script(tmp_path, GAIN)
    assert done.returncode != 0 and "no such file" in done.stderr
