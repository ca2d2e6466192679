import pytest

import testpin
from waves import MeasureError

CURRENTS = {"bias_high": 10e-3, "bias_low": 1e-3, "mod_low": 2e-3, "mod_high": 15e-3, "tap_a": 3e-3, "tap_b": 1e-3}


def logged(gains=None, offset=0.0, temperature=27.0, **changes):
    """Log values of an exact replica, with a gain or an offset on the test pin where asked."""
    found = {"analysis_temp": temperature}
    for case, current in CURRENTS.items():
        pin = -(current / 100.0 * (gains or {}).get(case, 1.0) + offset)
        found |= {f"{case}_out": current, f"{case}_out_early": current, f"{case}_pin": pin, f"{case}_pin_early": pin,
                  f"{case}_select": testpin.SELECTIONS[case]}
    return found | changes


def read(found):
    return testpin.readings(found, testpin.closed_taps(found["analysis_temp"]))


def errors(found):
    taps, _ = testpin.compensation_errors(read(found), found["analysis_temp"])
    return testpin.bias_errors(read(found)) | testpin.modulation_errors(read(found)) | taps


def cold(**changes):
    """At -40 C, where tap b's loop is open and carries only a few microamperes."""
    open_tap = {"tap_b_out": 5e-6, "tap_b_out_early": 5e-6, "tap_b_pin": -4e-8, "tap_b_pin_early": -4e-8}
    return logged(temperature=-40.0, **(open_tap | changes))


def test_exact_replica_reads_zero():
    assert max(errors(logged()).values()) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_reads_as_percent():
    found = errors(logged(gains={"bias_high": 1.02, "mod_high": 0.97}))
    assert found["bias_10ma"] == pytest.approx(2.0) and found["modulation_largest"] == pytest.approx(3.0)
    assert found["bias_1ma"] == pytest.approx(0.0, abs=1e-9)


def test_offset_weighs_more_at_low_current():
    found = errors(logged(offset=0.2e-6))
    assert found["bias_1ma"] == pytest.approx(2.0) and found["bias_10ma"] == pytest.approx(0.2)


def test_each_tap_is_judged_against_its_own_imod():
    found = errors(logged(gains={"tap_a": 1.02, "tap_b": 1.05}))
    assert found["tap_a"] == pytest.approx(2.0) and found["tap_b"] == pytest.approx(5.0)
    # (3 mA x 1.02 - 1 mA x 1.05) / 100 against 2 mA / 100
    assert found["tap_change"] == pytest.approx(0.5)


def test_error_common_to_both_taps_does_not_cancel():
    found = errors(logged(offset=0.1e-6))
    assert found["tap_b"] == pytest.approx(1.0) and found["tap_a"] == pytest.approx(1.0 / 3)
    assert found["tap_change"] == pytest.approx(0.0, abs=1e-9)


def test_open_tap_is_left_out_when_cold():
    taps, notes = testpin.compensation_errors(read(cold()), -40.0)
    assert set(taps) == {"tap_a", "tap_change"}
    assert notes == ["tap_b: left out at -40 C, its loop starts near -10 C and is open"]


def test_both_taps_are_judged_when_warm():
    taps, notes = testpin.compensation_errors(read(logged()), 27.0)
    assert set(taps) == {"tap_a", "tap_b", "tap_change"} and notes == []


def test_closed_tap_without_compensation_fails():
    dead = {"tap_b_out": 5e-6, "tap_b_out_early": 5e-6, "tap_b_pin": -5e-8, "tap_b_pin_early": -5e-8}
    with pytest.raises(MeasureError, match="tap_b: its loop is closed"):
        errors(logged(**dead))
    dead = {"tap_a_out": 50e-6, "tap_a_out_early": 50e-6, "tap_a_pin": -5e-7, "tap_a_pin_early": -5e-7}
    with pytest.raises(MeasureError):
        errors(cold(**dead))


def test_temperature_near_a_tap_start_fails():
    with pytest.raises(MeasureError, match="neither surely closed nor surely open"):
        testpin.closed_taps(-20.0)
    assert testpin.closed_taps(-40.0) == {"tap_a": True, "tap_b": False}
    assert testpin.closed_taps(105.0) == {"tap_a": True, "tap_b": True}


def test_swapped_taps_fail():
    found = logged(tap_a_out=1e-3, tap_b_out=3e-3, tap_a_pin=-1e-5, tap_b_pin=-3e-5)
    found |= {"tap_a_out_early": 1e-3, "tap_b_out_early": 3e-3, "tap_a_pin_early": -1e-5, "tap_b_pin_early": -3e-5}
    with pytest.raises(MeasureError):
        errors(found)


def test_compensation_small_or_clamped_fails():
    readings = read(logged())
    with pytest.raises(MeasureError, match="under 0.1 mA"):
        testpin.compensation_errors(readings | {"tap_b": (2.95e-3, 2.95e-5)}, 27.0)
    with pytest.raises(MeasureError, match="clamp"):
        testpin.compensation_errors(readings | {"tap_a": (15e-3, 15e-5)}, 27.0)


def test_bias_away_from_its_level_fails():
    with pytest.raises(MeasureError):
        testpin.bias_errors(read(logged()) | {"bias_low": (1.3e-3, 1.3e-5)})


def test_modulation_far_from_2ma_fails():
    with pytest.raises(MeasureError):
        testpin.modulation_errors(read(logged()) | {"mod_low": (1.4e-3, 1.4e-5)})


def test_wrong_selection_fails():
    with pytest.raises(MeasureError, match="selection"):
        read(logged(tap_b_select=3))


def test_unsettled_reading_fails():
    with pytest.raises(MeasureError, match="settled"):
        read(logged(mod_low_pin_early=-2e-5 * 1.01))


def test_open_tap_settles_against_the_change():
    read(cold(tap_b_out_early=5e-6 + 1.5e-6))
    with pytest.raises(MeasureError, match="settled"):
        read(cold(tap_b_out_early=5e-6 + 3.5e-6))


def test_closed_tap_settles_against_its_own_reading():
    with pytest.raises(MeasureError, match="settled"):
        read(logged(tap_b_out_early=1e-3 + 1.5e-6))


def test_worst_in_either_order():
    assert testpin.worst({"a": 1.0, "b": 2.0}) == (2.0, "b")
    assert testpin.worst({"a": 2.0, "b": 1.0}) == (2.0, "a")


def write_log(folder, found):
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))


def test_main_prints_the_worst(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, logged(gains={"bias_low": 1.01, "tap_a": 1.04, "tap_b": 1.04}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    testpin.main()
    printed = capsys.readouterr().out
    assert "bias_1ma_pct = 1\n" in printed and "error_pct = 4\n" in printed and "tap_change_ma = 2\n" in printed
    assert "left out" not in printed


def test_main_prints_the_tap_left_out(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, cold())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    testpin.main()
    printed = capsys.readouterr().out
    assert "tap_b: left out at -40 C, its loop starts near -10 C and is open\n" in printed
    assert "tap_b_pct" not in printed and "tap_a_pct = 0\n" in printed


def test_missing_or_garbled_value_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = logged()
    del found["mod_high_pin"]
    write_log(tmp_path, found)
    with pytest.raises(MeasureError):
        testpin.main()
    found = logged()
    del found["analysis_temp"]
    write_log(tmp_path, found)
    with pytest.raises(MeasureError, match="analysis_temp"):
        testpin.main()
    write_log(tmp_path, logged(mod_high_pin="nan?"))
    with pytest.raises(MeasureError):
        testpin.main()


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        testpin.main()
