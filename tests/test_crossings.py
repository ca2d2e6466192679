import numpy
import pytest

import crossings
import prbs7

RATE = 2.5e9
BIT = 1 / RATE
BITS = prbs7.prbs7(136)
DELAY = 150e-12
EDGE = 100e-12


def write_light(path, shift_rise, shift_fall, step=2e-12):
    time = numpy.arange(0, prbs7.START_S + (len(BITS) + 2) * BIT, step)
    light = numpy.full_like(time, float(BITS[0]))
    for index in range(1, len(BITS)):
        change = BITS[index] - BITS[index - 1]
        if change:
            centre = prbs7.START_S + index * BIT + DELAY + (shift_rise if change > 0 else shift_fall)
            light += change * numpy.clip((time - centre) / EDGE + 0.5, 0, 1)
    with open(path, "w") as handle:
        handle.write("time light\n")
        handle.writelines(f"{when:.6e} {value:.6e}\n" for when, value in zip(time, light))


def test_run_length():
    assert crossings.run_length([0, 1, 1, 1, 0], 1, 1) == 3
    assert crossings.run_length([0, 1, 1, 1, 0], 3, -1) == 3
    assert crossings.run_length([0, 0, 1], 1, -1) == 2


def rise_fall_gap(path, shift):
    write_light(path, shift, -shift)
    _, rows = crossings.classify(str(path), RATE, "light")
    rises = [offset for _, direction, _, _, offset in rows if direction == "rise"]
    falls = [offset for _, direction, _, _, offset in rows if direction == "fall"]
    assert len(rises) + len(falls) == len(rows) > 50
    return min(rises), max(falls), numpy.mean(rises) - numpy.mean(falls)


def test_late_rises_and_early_falls(tmp_path):
    path = tmp_path / "prbs25.txt"
    _, _, even = rise_fall_gap(path, 0.0)
    earliest_rise, latest_fall, gap = rise_fall_gap(path, 20e-12)
    assert abs(even) < 5
    assert earliest_rise > 0 > latest_fall
    assert gap - even > 25


def test_edges_follow_the_pattern(tmp_path):
    path = tmp_path / "prbs25.txt"
    write_light(path, 0.0, 0.0)
    _, rows = crossings.classify(str(path), RATE, "light")
    for edge, direction, before, after, _ in rows:
        assert BITS[edge] == (direction == "rise") and BITS[edge - 1] != BITS[edge]
        assert before == crossings.run_length(BITS, edge - 1, -1)
        assert after == crossings.run_length(BITS, edge, 1)
