import pytest

import logged
from waves import MeasureError


def write(path, pairs):
    path.write_text("".join(f"{name} = {value}\n" for name, value in pairs.items()))


GOOD = {"bias_atest": 50.5e-6, "bias_out": 5e-3, "mod_atest": 99e-6, "mod_out": 10e-3, "comp_delta_atest": 10.2e-6, "comp_delta_imod": 1e-3}


def test_testpin_worst_in_either_order(tmp_path):
    error, worst = logged.testpin_error(GOOD)
    assert worst == "compensation" and error == pytest.approx(2.0)
    other = dict(GOOD, comp_delta_atest=10e-6, bias_atest=52e-6)
    error, worst = logged.testpin_error(other)
    assert worst == "bias" and error == pytest.approx(4.0)


def test_testpin_small_compensation_fails():
    with pytest.raises(MeasureError):
        logged.testpin_error(dict(GOOD, comp_delta_imod=0.05e-3))


def test_values_from_log(tmp_path):
    log = tmp_path / "run.log"
    write(log, GOOD)
    assert logged.values(str(log), logged.TESTPIN) == GOOD
    write(log, dict(GOOD, mod_out="nan(x)"))
    with pytest.raises(MeasureError):
        logged.values(str(log), logged.TESTPIN)
    write(log, {name: value for name, value in GOOD.items() if name != "mod_out"})
    with pytest.raises(MeasureError):
        logged.values(str(log), logged.TESTPIN)


def test_supply_change_worst_in_either_order():
    found = {name: 6e-3 for name in logged.SUPPLY} | {"imod_nominal": 6e-3}
    found["imod_0"], found["imod_8"] = 5.88e-3, 6.06e-3
    assert logged.supply_change(found, logged.SUPPLY) == (pytest.approx(2.0), "imod_0")
    found["imod_0"], found["imod_8"] = 6.06e-3, 5.88e-3
    assert logged.supply_change(found, logged.SUPPLY) == (pytest.approx(2.0), "imod_8")


def test_stack_margin_takes_the_smallest():
    found = {f"{device}_vds": 0.3 for device in logged.STACK} | {f"{device}_vdss": 0.1 for device in logged.STACK}
    found["switch_vdss"] = 0.28
    assert logged.stack_margin(found, logged.STACK) == (pytest.approx(0.02), "switch")
    found["switch_vdss"], found["sink_vds"] = 0.1, 0.05
    assert logged.stack_margin(found, logged.STACK) == (pytest.approx(-0.05), "sink")


def run_main(tmp_path, monkeypatch, pairs, argv):
    write(tmp_path / "run.log", pairs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logged.main(["logged.py", *argv])


def test_search_limits(tmp_path, monkeypatch):
    run_main(tmp_path, monkeypatch, {"modset_error_pct": 2.5}, ["atmost", "modset_error_pct", "3"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"modset_error_pct": 3.5}, ["atmost", "modset_error_pct", "3"])
    run_main(tmp_path, monkeypatch, {"sink_1v4": 0.0201}, ["near", "sink_1v4", "0.02", "1"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"sink_1v4": 0.0099}, ["near", "sink_1v4", "0.02", "1"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"other": 1}, ["atmost", "modset_error_pct", "3"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"other": 1}, ["unknown"])
