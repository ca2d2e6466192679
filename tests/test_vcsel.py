import math
import os
import re
import shutil
import subprocess

import pytest

MODEL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "models", "vcsel.inc")


def simulate(tmp_path, title, temperature, body):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "vcsel.sp"
    deck.write_text(f"{title}\n.include {MODEL}\n.temp {temperature}\n{body}.end\n")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)


def operating_point(tmp_path, sink, temperature=25.0, anode=3.0):
    result = simulate(
        tmp_path, "vcsel model check", temperature,
        f"vlaser anode 0 {anode}\n"
        "xlaser anode cathode light vcsel\n"
        "xdummy anode dummy vcsel_dummy\n"
        f"isink cathode 0 {sink}\n"
        f"idummy dummy 0 {sink}\n"
        ".control\nop\nprint v(cathode) v(dummy) v(light)\n.endc\n",
    )
    found = dict(re.findall(r"^v\((\w+)\) = (\S+)$", result.stdout, re.M))
    if set(found) != {"cathode", "dummy", "light"}:
        pytest.fail(f"ngspice printed no operating point:\n{result.stdout}\n{result.stderr}")
    return {name: float(value) for name, value in found.items()}


def test_cathode_at_0v8_with_20ma_on_3v0(tmp_path):
    point = operating_point(tmp_path, 20e-3)
    assert point["cathode"] == pytest.approx(0.80, abs=0.01)
    assert point["dummy"] == pytest.approx(point["cathode"], abs=1e-6)


def test_series_resistance_sets_the_slope(tmp_path):
    low = operating_point(tmp_path, 10e-3)["cathode"]
    high = operating_point(tmp_path, 20e-3)["cathode"]
    assert (low - high) / 10e-3 == pytest.approx(35.0, rel=0.03)


def test_light_follows_slope_efficiency_and_threshold(tmp_path):
    cool = operating_point(tmp_path, 10e-3, temperature=25.0)["light"]
    hot = operating_point(tmp_path, 10e-3, temperature=105.0)["light"]
    assert cool == pytest.approx(0.30 * (10e-3 - 0.8e-3 - 25e-7), rel=0.01)
    assert hot == pytest.approx(0.30 * (1 - 80 / 250) * (10e-3 - 0.8e-3 - 7225e-7), rel=0.01)


def junction_voltage(current, temperature):
    thermal = 0.084 * 8.617333262e-5 * (temperature + 273.15)
    line = math.log(40e-3 / 1e-22)
    ratio = math.log(current / 1e-22)
    return thermal * (ratio if ratio < line else line + current / 40e-3 - 1)


@pytest.mark.parametrize("sink, temperature", [(1e-3, 27.0), (10e-3, 27.0), (21e-3, -40.0), (21e-3, 105.0)])
def test_junction_follows_its_diode_law(tmp_path, sink, temperature):
    point = operating_point(tmp_path, sink, temperature=temperature)
    expected = 3.0 - 35 * sink - 1.4 - junction_voltage(sink, temperature)
    assert point["cathode"] == pytest.approx(expected, abs=2e-4)
    assert point["dummy"] == pytest.approx(expected, abs=2e-4)


def test_junction_is_a_line_above_40ma(tmp_path):
    point = operating_point(tmp_path, 80e-3, anode=5.0)
    assert point["cathode"] == pytest.approx(5.0 - 35 * 80e-3 - 1.4 - junction_voltage(80e-3, 25.0), abs=2e-4)


def test_no_reverse_current_below_the_junction_voltage(tmp_path):
    # the cathode is held at 0 and at 1 v while the anode ramps up to the junction voltage
    simulate(
        tmp_path, "vcsel reverse check", -40,
        "vlaser anode 0 0\n"
        "vcathode cathode 0 0\n"
        "xlaser anode laser light vcsel\n"
        "vlaser_forward laser cathode 0\n"
        "xdummy anode dummy vcsel_dummy\n"
        "vdummy_forward dummy cathode 0\n"
        ".control\nset wr_singlescale\n"
        "dc vlaser 0 1.4 0.1 vcathode 0 1 1\n"
        "wrdata reverse.txt i(vlaser_forward) i(vdummy_forward)\n.endc\n",
    )
    table = tmp_path / "reverse.txt"
    if not table.exists():
        pytest.fail("ngspice wrote no sweep")
    rows = [[float(value) for value in line.split()] for line in table.read_text().split("\n") if line.strip()]
    assert len(rows) == 15 * 2
    for row in rows:
        assert 0.0 <= row[1] < 1e-15
        assert 0.0 <= row[2] < 1e-15
