import numpy
import pytest

import settle
from waves import MeasureError


def ramp(settle_after, final=10e-6, ramp_s=1e-6, delay_s=0.0, stop_s=60e-6):
    """A supply (or EN) that ramps from zero after delay_s, and a current that settles exponentially behind it."""
    time = numpy.linspace(0, stop_s, 6001)
    supply = numpy.clip((time - delay_s) / ramp_s, 0, 1) * 3.3
    start = delay_s + 0.9 * ramp_s
    current = final * (1 - numpy.exp(-numpy.clip(time - start, 0, None) / (settle_after / numpy.log(50))))
    return time, current, supply


def write(path, columns, waves):
    names = ["time"] + columns
    rows = numpy.column_stack(waves)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_exponential_settles_at_its_two_percent_time():
    time, current, supply = ramp(10e-6)
    assert settle.settle_time(time, current, supply, 27.0) == pytest.approx(10e-6, rel=0.02)


def test_clock_starts_at_ninety_percent_of_a_late_edge():
    time, current, supply = ramp(4e-6, ramp_s=10e-9, delay_s=100e-6, stop_s=160e-6)
    assert settle.settle_time(time, current, supply, 27.0) == pytest.approx(4e-6, rel=0.03)


def test_slower_is_longer():
    fast = settle.settle_time(*ramp(5e-6), 27.0)
    slow = settle.settle_time(*ramp(15e-6), 27.0)
    assert slow == pytest.approx(3 * fast, rel=0.05)


def test_dead_generator_fails():
    time, current, supply = ramp(5e-6, final=3e-6)
    with pytest.raises(MeasureError):
        settle.settle_time(time, current, supply, 27.0)


def test_unsettled_run_fails():
    time, current, supply = ramp(5e-6)
    current = current * (1 + 0.2 * time / time[-1])
    with pytest.raises(MeasureError):
        settle.settle_time(time, current, supply, 27.0)


def test_run_not_starting_from_zero_fails():
    time, current, supply = ramp(5e-6)
    with pytest.raises(MeasureError):
        settle.settle_time(time, current + 1e-6, supply, 27.0)


def test_worst_of_unequal_cases_in_either_order():
    quick, slow = ramp(3e-6), ramp(12e-6, ramp_s=10e-9, delay_s=100e-6, stop_s=160e-6)
    for cases in ({"ramp": quick, "en": slow}, {"en": slow, "ramp": quick}):
        worst, name, times = settle.worst_settle(cases, 27.0)
        assert name == "en" and worst == pytest.approx(12e-6, rel=0.03)
        assert times["ramp"] == pytest.approx(3e-6, rel=0.03)
    quick, slow = ramp(3e-6, ramp_s=10e-9, delay_s=100e-6, stop_s=160e-6), ramp(12e-6)
    for cases in ({"ramp": slow, "en": quick}, {"en": quick, "ramp": slow}):
        worst, name, _ = settle.worst_settle(cases, 27.0)
        assert name == "ramp" and worst == pytest.approx(12e-6, rel=0.03)


def test_any_failing_case_fails_the_worst():
    good, dead = ramp(3e-6), ramp(3e-6, final=3e-6)
    with pytest.raises(MeasureError):
        settle.worst_settle({"ramp": good, "en": dead}, 27.0)
    with pytest.raises(MeasureError):
        settle.worst_settle({}, 27.0)


def test_cases_ending_apart_fail():
    with pytest.raises(MeasureError):
        settle.worst_settle({"ramp": ramp(3e-6), "en": ramp(3e-6, final=11e-6)}, 27.0)


def both_cases(folder):
    write(folder / "startup.txt", ["iptat", "vdda"], ramp(4e-6))
    write(folder / "startup_en.txt", ["iptat", "en"], ramp(9e-6, ramp_s=10e-9, delay_s=100e-6, stop_s=160e-6))
    (folder / "startup_cases.txt").write_text("startup.txt vdda\nstartup_en.txt en\n")


def test_files_read_and_worst_printed(tmp_path, monkeypatch, capsys):
    both_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    settle.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(9.0, rel=0.03)
    assert float(printed["final_ua"]) == pytest.approx(10.0, rel=0.01)


def test_only_the_listed_cases_count(tmp_path, monkeypatch, capsys):
    both_cases(tmp_path)
    (tmp_path / "startup_cases.txt").write_text("startup.txt vdda\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    settle.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(4.0, rel=0.03)
    settle.main(["startup_en.txt:en"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(9.0, rel=0.03)


def test_missing_file_fails(tmp_path, monkeypatch):
    both_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "startup_en.txt").unlink()
    with pytest.raises(MeasureError):
        settle.main([])
    (tmp_path / "startup_cases.txt").unlink()
    with pytest.raises(MeasureError):
        settle.main([])


def test_garbled_case_list_fails(tmp_path, monkeypatch):
    both_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    for text in ("", "\n", "startup.txt\n", "startup.txt vdda extra\n", "startup.txt vdda\nstartup.txt vdda\n"):
        (tmp_path / "startup_cases.txt").write_text(text)
        with pytest.raises(MeasureError):
            settle.main([])


def test_garbled_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    both_cases(tmp_path)
    good = ramp(4e-6)
    (tmp_path / "startup.txt").write_text("time iptat vdda\n0 0 0\n1e-6 nan 3.3\n2e-6 1e-5 3.3\n")
    with pytest.raises(MeasureError):
        settle.main([])
    (tmp_path / "startup.txt").write_text("time iptat vdda\n0 0 0\n1e-6 1e-5 x3.3\n")
    with pytest.raises(MeasureError):
        settle.main([])
    write(tmp_path / "startup.txt", ["iptat", "vddc"], good)
    with pytest.raises(MeasureError):
        settle.main([])
    (tmp_path / "startup.txt").write_text("")
    with pytest.raises(MeasureError):
        settle.main([])
    write(tmp_path / "startup.txt", ["iptat", "vdda"], good)
    with pytest.raises(MeasureError):
        settle.main(["startup.txt"])
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(MeasureError):
        settle.main([])


def test_run_stopped_short_fails():
    time, current, supply = ramp(4e-6, ramp_s=100e-6, stop_s=160e-6)
    short = time < 74e-6
    with pytest.raises(MeasureError):
        settle.settle_time(time[short], current[short], supply[short], 27.0)


def test_supply_must_end_at_vdd_where_given():
    cases = {"ramp": ramp(3e-6), "en": ramp(5e-6, ramp_s=10e-9, delay_s=100e-6, stop_s=160e-6)}
    assert settle.worst_settle(cases, 27.0, vdd=3.3)[0] == pytest.approx(5e-6, rel=0.03)
    with pytest.raises(MeasureError):
        settle.worst_settle(cases, 27.0, vdd=3.6)


def test_backward_time_fails_but_repeated_time_passes():
    time, current, supply = ramp(4e-6)
    repeated = time.copy()
    repeated[100] = repeated[99]
    assert settle.settle_time(repeated, current, supply, 27.0) == pytest.approx(4e-6, rel=0.02)
    backward = time.copy()
    backward[100] = backward[98]
    with pytest.raises(MeasureError):
        settle.settle_time(backward, current, supply, 27.0)
