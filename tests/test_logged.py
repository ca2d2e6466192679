import pytest

import logged
from waves import MeasureError


def write(path, pairs):
    path.write_text("".join(f"{name} = {value}\n" for name, value in pairs.items()))


GOOD = {"bias_atest": 50.5e-6, "bias_out": 5e-3, "mod_out": 10e-3}


def test_values_from_log(tmp_path):
    log = tmp_path / "run.log"
    write(log, GOOD)
    assert logged.values(str(log), list(GOOD)) == GOOD
    write(log, dict(GOOD, mod_out="nan(x)"))
    with pytest.raises(MeasureError):
        logged.values(str(log), list(GOOD))
    write(log, {name: value for name, value in GOOD.items() if name != "mod_out"})
    with pytest.raises(MeasureError):
        logged.values(str(log), list(GOOD))


def test_supply_change_worst_in_either_order():
    found = {name: 6e-3 for name in logged.SUPPLY} | {"imod_nominal": 6e-3}
    found["imod_0"], found["imod_8"] = 5.88e-3, 6.06e-3
    assert logged.supply_change(found, logged.SUPPLY) == (pytest.approx(2.0), "imod_0")
    found["imod_0"], found["imod_8"] = 6.06e-3, 5.88e-3
    assert logged.supply_change(found, logged.SUPPLY) == (pytest.approx(2.0), "imod_8")


def run_main(tmp_path, monkeypatch, pairs, argv):
    write(tmp_path / "run.log", pairs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logged.main(["logged.py", *argv])


def test_search_limits(tmp_path, monkeypatch):
    run_main(tmp_path, monkeypatch, {"modset_error_pct": 2.5}, ["atmost", "modset_error_pct", "3"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"modset_error_pct": 3.5}, ["atmost", "modset_error_pct", "3"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"other": 1}, ["atmost", "modset_error_pct", "3"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"other": 1}, ["unknown"])


def test_least_share(tmp_path, monkeypatch):
    run_main(tmp_path, monkeypatch, {"ptat_share": 0.98}, ["atleast", "ptat_share", "0.5"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"ptat_share": 0.0}, ["atleast", "ptat_share", "0.5"])
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, {"ptat_share": "nan"}, ["atleast", "ptat_share", "0.5"])


def test_every_printed_value_is_held_to_the_limit(tmp_path, monkeypatch):
    log = tmp_path / "run.log"
    for first, second in ((3.5, 1.0), (1.0, 3.5)):
        log.write_text(f"modset_error_pct = {first}\nmodset_error_pct = {second}\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        with pytest.raises(MeasureError):
            logged.main(["logged.py", "atmost", "modset_error_pct", "3"])
        with pytest.raises(MeasureError):
            logged.main(["logged.py", "atleast", "modset_error_pct", "2"])
    log.write_text("modset_error_pct = 1.0\nmodset_error_pct = 2.5\n")
    logged.main(["logged.py", "atmost", "modset_error_pct", "3"])
    assert logged.values(str(log), ["modset_error_pct"]) == {"modset_error_pct": 2.5}
