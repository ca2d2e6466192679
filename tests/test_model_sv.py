import math
import os
import subprocess

import pytest

import figures
import fits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "vcsel_driver_model.sv"), os.path.join(ROOT, "benches", "model", "model_tb.sv")]


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("model") / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", path, *SOURCES], check=True)
    return path


def run(program, folder, points, parameters=None):
    points_path, results_path = folder / "points.txt", folder / "results.txt"
    points_path.write_text("\n".join(figures.point_line(point) for point in points) + "\n")
    command = ["vvp", "-n", program, f"+points={points_path}", f"+results={results_path}"]
    if parameters is not None:
        (folder / "parameters.txt").write_text("\n".join(parameters) + "\n")
        command.append(f"+vcsel_model_params={folder / 'parameters.txt'}")
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        return done.stdout + done.stderr
    return figures.read_results(results_path.read_text().splitlines(), points)


def test_nominal_dac_and_compensation(program, tmp_path):
    points = [figures.point(modset=64, tcstart=15, apcset=7, ceilset=16),
              figures.point(modset=0, tcstart=0, apcset=7, ceilset=16, temp_c=47.0),
              figures.point(modset=64, tcstart=0, apcset=7, ceilset=16, temp_c=47.0)]
    found = run(program, tmp_path, points)
    # 64 steps of 1.5 uA at 27 C into 100:1
    assert found["imod_ma"][0] == pytest.approx(9.6, rel=1e-7)
    assert found["icomp_ma"][0] == 0.0
    # 0.33 uA/C for 27 C above the knee, times the shaper's n1 of 2
    assert found["imod_ma"][1] == pytest.approx(1.782, rel=1e-7)
    assert found["icomp_ma"][1] == pytest.approx(1.782, rel=1e-7)
    base = 9.6 * (47 + 273.15) / 300.15
    assert found["imod_ma"][2] == pytest.approx(base + 1.782, rel=1e-7)


def test_clamp_light_and_ceiling(program, tmp_path):
    points = [figures.point(modset=127, tcstart=15, apcset=7, ceilset=16),
              figures.point(modset=64, tcstart=15, apcset=7, ceilset=16),
              figures.point(modset=64, tcstart=15, apcset=7, ceilset=16, resp=0.0, sel=1)]
    found = run(program, tmp_path, points)
    # three quarters of 205 uA
    assert found["imod_ma"][0] == pytest.approx(15.375, rel=1e-7)
    average = (found["p_one_mw"][1] + found["p_zero_mw"][1]) / 2
    assert average == pytest.approx((50 + 7 * 37.1) * 1e-3 / 0.15, rel=1e-7)
    extinction = figures.extinction_db(found["p_one_mw"][1:2], found["p_zero_mw"][1:2])[0]
    efficiency = 0.30 * (1 - 2 / 250)
    expected = 10 * math.log10((2 * average + efficiency * 9.6) / (2 * average - efficiency * 9.6))
    assert extinction == pytest.approx(expected, rel=1e-6)
    # an open photodiode rails the bias to the ceiling less imod_ref
    assert found["ibias_ma"][2] == pytest.approx(0.1 * (205 - 96), rel=1e-7)
    assert found["atest_ua"][2] == pytest.approx(10 * found["ibias_ma"][2], rel=1e-7)


def test_test_taps_and_enable(program, tmp_path):
    points = [figures.point(tcstart=15, sel=3), figures.point(tcstart=15, sel=7),
              figures.point(modset=64, tcstart=15, sel=2), figures.point(modset=64, tcstart=0, sel=3, en=0, temp_c=60.0)]
    found = run(program, tmp_path, points)
    # tap a from -60 C and tap b from -10 C, at 27 C
    assert found["atest_ua"][0] == pytest.approx(10 * 2 * 0.33 * 87 * 0.1, rel=1e-7)
    assert found["atest_ua"][1] == pytest.approx(10 * 2 * 0.33 * 37 * 0.1, rel=1e-7)
    assert found["atest_ua"][2] == pytest.approx(96.0, rel=1e-7)
    assert all(found[name][3] == 0.0 for name in figures.OUTPUTS)


def parameters(**values):
    params = {}
    for name, size in fits.NAMES:
        if size == 1:
            params[name] = 0.0
        else:
            params.update({(name, index): 0.0 for index in range(size)})
    params.update({"ptat_ua": 10.0, "ceil_step_ua": 2.5, "ceil_base": 66.0, "clamp_share": 0.25, "clamp_ratio": 3.0,
                   "comp_max_ua": 1e3, "comp_sharpness": 8.0, ("output_ratio", 0): 50.0, ("bias_ratio", 0): 100.0})
    params.update({("dac_weight", index): 0.15 * 2 ** index for index in range(7)})
    params.update(values)
    return fits.parameter_lines(params)


def test_parameter_file_sets_the_model(program, tmp_path):
    found = run(program, tmp_path, [figures.point(modset=64, tcstart=15)], parameters())
    assert found["imod_ma"][0] == pytest.approx(4.8, rel=1e-7)
    found = run(program, tmp_path, [figures.point(modset=64, tcstart=15, ceilset=16)], parameters(ptat_ua=15.0))
    assert found["imod_ma"][0] == pytest.approx(7.2, rel=1e-7)


def test_short_duplicated_or_unknown_parameters_fail(program, tmp_path):
    lines = parameters()
    for bad in (lines[:-1], lines + [lines[5]], lines[:-1] + ["gain 0 1.0"], lines[:-1] + ["knee_c 18 1.0"]):
        text = run(program, tmp_path, [figures.point(modset=64)], bad)
        assert isinstance(text, str) and "vcsel_driver_model" in text


def test_code_out_of_range_fails(program, tmp_path):
    text = run(program, tmp_path, [(1, 128, 0, 0, 0, 0, 0, 27.0, 0.15)])
    assert isinstance(text, str) and "out of range" in text
