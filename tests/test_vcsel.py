import os
import re
import shutil
import subprocess

import pytest

MODEL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "models", "vcsel.inc")


def operating_point(tmp_path, sink, temperature=25.0, anode=3.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "vcsel.sp"
    deck.write_text(
        "vcsel model check\n"
        f".include {MODEL}\n"
        f".temp {temperature}\n"
        f"vlaser anode 0 {anode}\n"
        "xlaser anode cathode light vcsel\n"
        "xdummy anode dummy vcsel_dummy\n"
        f"isink cathode 0 {sink}\n"
        f"idummy dummy 0 {sink}\n"
        ".control\nop\nprint v(cathode) v(dummy) v(light)\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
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
