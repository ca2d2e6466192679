import math

import numpy
import pytest

import figures
import model_bench
from waves import MeasureError


def test_extinction_ratio_in_db():
    er = figures.extinction_db([10.0, 4.0, 1.0], [1.0, 2.0, 0.0])
    assert er[0] == pytest.approx(10.0)
    assert er[1] == pytest.approx(3.0103, abs=1e-4)
    assert math.isinf(er[2])


def outputs(rows):
    """The model's outputs for pairs in turn, each row (p_one list, p_zero list, total list)."""
    found = {name: [] for name in figures.OUTPUTS}
    for p_one, p_zero, total in rows:
        found["p_one_mw"] += p_one
        found["p_zero_mw"] += p_zero
        found["imod_ma"] += [value / 2 for value in total]
        found["ibias_ma"] += [value / 2 for value in total]
    return {name: numpy.array(values) for name, values in found.items()}


STEADY = ([3.6, 3.6, 3.6], [0.6, 0.6, 0.6], [15.0, 16.0, 17.0])
DRIFTING = ([3.6, 3.5, 3.4], [0.6, 0.55, 0.5], [15.0, 16.0, 17.0])
HEAVY = ([3.6, 3.6, 3.6], [0.6, 0.6, 0.6], [15.0, 19.0, 20.5])


def test_code_search_takes_the_least_variation_in_either_order():
    temps = [-40.0, 27.0, 105.0]
    best, variation, _ = figures.search_codes(temps, [(1, 0), (2, 0)], outputs([DRIFTING, STEADY]))
    assert best == (2, 0) and variation == pytest.approx(0.0)
    best, variation, _ = figures.search_codes(temps, [(1, 0), (2, 0)], outputs([STEADY, DRIFTING]))
    assert best == (1, 0) and variation == pytest.approx(0.0)
    drift = 10 * math.log10(3.4 / 0.5) - 10 * math.log10(3.6 / 0.6)
    best, variation, _ = figures.search_codes(temps, [(1, 0), (2, 0)], outputs([HEAVY, DRIFTING]))
    assert best == (2, 0) and variation == pytest.approx(drift)


def test_code_search_with_no_pair_under_the_rating_fails():
    with pytest.raises(MeasureError):
        figures.search_codes([-40.0, 27.0, 105.0], [(1, 0)], outputs([HEAVY]))


def test_code_search_drops_a_pair_with_no_light_at_zeros():
    dark = ([3.6, 3.6, 3.6], [0.6, 0.0, 0.6], [15.0, 16.0, 17.0])
    best, _, _ = figures.search_codes([-40.0, 27.0, 105.0], [(1, 0), (2, 0)], outputs([dark, DRIFTING]))
    assert best == (2, 0)


def test_agreement_takes_the_worst_in_either_order():
    error, worst = figures.agreement([10.0, 12.0, 8.0], [10.1, 12.0, 8.4])
    assert worst == 2 and error == pytest.approx(5.0)
    error, worst = figures.agreement([8.0, 12.0, 10.0], [8.4, 12.0, 10.1])
    assert worst == 0 and error == pytest.approx(5.0)
    error, _ = figures.agreement([10.0], [5.0])
    assert error == pytest.approx(50.0)


def test_agreement_of_unequal_or_empty_sweeps_fails():
    with pytest.raises(MeasureError):
        figures.agreement([10.0, 12.0], [10.0])
    with pytest.raises(MeasureError):
        figures.agreement([], [])
    with pytest.raises(MeasureError):
        figures.agreement([10.0, 0.0], [10.0, 1.0])


def test_nearest_code():
    assert figures.nearest_code(range(4), [19.0, 20.3, 20.8, 21.5], 20.5) == 1
    assert figures.nearest_code(range(4), [21.5, 20.8, 20.3, 19.0], 20.5) == 2


POINTS = [figures.point(modset=57, tcstart=3, temp_c=-40.0), figures.point(modset=57, tcstart=3, temp_c=105.0)]


def result_lines(points, values):
    return [figures.point_line(point) + " " + " ".join(str(value) for value in row) for point, row in zip(points, values)]


def test_results_read_back_in_order():
    lines = result_lines(POINTS, [[8.0, 2.8, 0.0, 3.4, 0.5, 0.0], [14.0, 4.0, 2.0, 3.4, 0.5, 0.0]])
    found = figures.read_results(lines, POINTS)
    assert list(found["imod_ma"]) == [8.0, 14.0]
    assert list(found["icomp_ma"]) == [0.0, 2.0]


def test_garbled_or_short_results_fail():
    good = result_lines(POINTS, [[8.0, 2.8, 0.0, 3.4, 0.5, 0.0], [14.0, 4.0, 2.0, 3.4, 0.5, 0.0]])
    with pytest.raises(MeasureError):
        figures.read_results(good[:1], POINTS)
    with pytest.raises(MeasureError):
        figures.read_results([good[0], good[1].replace("14.0", "nan")], POINTS)
    with pytest.raises(MeasureError):
        figures.read_results([good[0], good[1] + " 1.0"], POINTS)
    with pytest.raises(MeasureError):
        figures.read_results(list(reversed(good)), POINTS)


def write_sweep(folder, slope, starts=(0, 7.5, 15), temps=(105.0, 35.0, -40.0), modset=57):
    lines = ["tcstart tcslope modset ceilset temperature imod"]
    for start in starts:
        for temp in temps:
            lines.append(f"{start} {slope} {modset} 31 {temp} {0.01 + 1e-5 * temp}")
    (folder / f"driver_slope_{slope}.txt").write_text("\n".join(lines) + "\n")


def test_transistor_sweep_codes(tmp_path):
    for slope in (0, 15):
        write_sweep(tmp_path, slope)
    data = model_bench.transistor_sweep({"dir": str(tmp_path)})
    assert sorted({int(value) for value in data[:, 0]}) == [0, 7, 15]
    assert data.shape == (18, 6)


def test_transistor_sweep_missing_a_code_or_the_cold_end_fails(tmp_path):
    write_sweep(tmp_path, 0, starts=(0, 15))
    write_sweep(tmp_path, 15)
    with pytest.raises(MeasureError):
        model_bench.transistor_sweep({"dir": str(tmp_path)})
    write_sweep(tmp_path, 0, temps=(105.0, 35.0, -20.0))
    with pytest.raises(MeasureError):
        model_bench.transistor_sweep({"dir": str(tmp_path)})
