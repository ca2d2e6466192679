import numpy
import pytest

import temperature
from waves import MeasureError


def hinge(knee_c, slope=0.01, base=6e-3, step=1.0, line_at=None):
    """A line from -40 C that bends up by slope (1/C, relative) above knee_c, with base at line_at (default knee_c)."""
    temp = numpy.arange(-40.0, 140.0 + step / 2, step)
    line = base * (1 + 0.003 * (temp - (knee_c if line_at is None else line_at)))
    return temp, line * (1 + slope * numpy.clip(temp - knee_c, 0, None))


def test_knee_of_a_hinge():
    temp, imod = hinge(50.0, slope=0.01)
    # the bend reaches 1 % one degree above the hinge
    assert temperature.knee(temp, imod, 50.0) == pytest.approx(51.0, abs=0.1)


def window(sweep, coded, below=38.0, above=16.0):
    temp, imod = sweep
    keep = (temp >= coded - below) & (temp <= coded + above)
    return temp[keep], imod[keep]


def test_knee_error_takes_the_worst_code_in_either_order():
    found = {code: hinge(temperature.coded_temperature(code)) for code in range(16)}
    found[3] = hinge(temperature.coded_temperature(3) + 8.0)
    found[12] = hinge(temperature.coded_temperature(12) - 5.0)
    error, code = temperature.knee_error(found)
    assert code == 3 and error == pytest.approx(9.0, abs=0.2)
    found[3], found[12] = hinge(temperature.coded_temperature(3) - 5.0), hinge(temperature.coded_temperature(12) + 8.0)
    error, code = temperature.knee_error(found)
    assert code == 12 and error == pytest.approx(9.0, abs=0.2)


def test_knee_error_from_windows_around_each_code():
    found = {code: window(hinge(temperature.coded_temperature(code)), temperature.coded_temperature(code)) for code in range(16)}
    error, _ = temperature.knee_error(found)
    assert error == pytest.approx(1.0, abs=0.1)


def test_knee_beyond_the_window_counts_from_its_top():
    found = {code: hinge(temperature.coded_temperature(code)) for code in range(16)}
    coded = temperature.coded_temperature(4)
    found[4] = window(hinge(coded + 30.0, line_at=coded), coded)
    error, code = temperature.knee_error(found)
    assert code == 4 and error == pytest.approx(found[4][0][-1] - coded)


def test_knee_below_the_window_counts_from_its_bottom():
    found = {code: hinge(temperature.coded_temperature(code)) for code in range(16)}
    coded = temperature.coded_temperature(9)
    temp, imod = window(hinge(coded - 40.0, line_at=coded), coded)
    found[9] = (temp, imod)
    error, code = temperature.knee_error(found)
    assert code == 9 and error >= coded - temp[0] - 1e-9


def test_no_knee_fails():
    temp, imod = hinge(200.0)
    with pytest.raises(MeasureError):
        temperature.knee(temp, imod, 50.0)


def test_falling_temperatures_fail():
    temp, imod = hinge(50.0)
    with pytest.raises(MeasureError):
        temperature.knee(temp[::-1], imod[::-1], 50.0)


def test_tempco_of_a_hinge():
    temp, imod = hinge(40.0, slope=0.012, base=6e-3)
    value = temperature.tempco(temp, imod, 40.0)
    start, end = numpy.interp([temperature.knee(temp, imod, 40.0), temperature.knee(temp, imod, 40.0) + 30], temp, imod)
    assert value == pytest.approx((end / start - 1) / 30 * 100, rel=1e-6)
    assert 1.3 < value < 1.7


def test_nearest_variant_is_taken():
    found = {code: [hinge(temperature.coded_temperature(code), slope=0.012, base=base) for base in (5.5e-3, 6.02e-3, 6.6e-3)] for code in range(16)}
    found[4] = [hinge(temperature.coded_temperature(4), slope=0.012, base=base) for base in (6.6e-3, 5.5e-3, 5.95e-3)]
    value, _ = temperature.worst_tempco(found, target=6e-3)
    assert 1.3 < value < 1.7
    found[4] = [hinge(temperature.coded_temperature(4), slope=0.012, base=base) for base in (6.6e-3, 5.5e-3)]
    with pytest.raises(MeasureError):
        temperature.worst_tempco(found, target=6e-3)


def test_tempco_off_target_fails():
    temp, imod = hinge(40.0, base=3e-3)
    with pytest.raises(MeasureError):
        temperature.tempco(temp, imod, 40.0, target=6e-3)


def test_worst_tempco_in_either_order():
    found = {code: hinge(temperature.coded_temperature(code), slope=0.02) for code in range(16)}
    found[2] = hinge(temperature.coded_temperature(2), slope=0.008)
    found[9] = hinge(temperature.coded_temperature(9), slope=0.012)
    assert temperature.worst_tempco(found)[1] == 2
    found[2], found[9] = found[9], hinge(temperature.coded_temperature(9), slope=0.008)
    assert temperature.worst_tempco(found)[1] == 9


def write_table(path, found):
    lines = ["code temperature imod"]
    for code, (temp, imod) in found.items():
        lines += [f"{code} {t:g} {i:.12e}" for t, i in zip(temp[::-1], imod[::-1])]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_table(tmp_path):
    found = {code: hinge(temperature.coded_temperature(code)) for code in range(16)}
    write_table(tmp_path / "knee.txt", found)
    read = temperature.sweeps(str(tmp_path / "knee.txt"))
    assert list(read[5][0]) == list(found[5][0]) and read[5][1] == pytest.approx(found[5][1], rel=1e-9)
    del found[7]
    write_table(tmp_path / "knee.txt", found)
    with pytest.raises(MeasureError):
        temperature.sweeps(str(tmp_path / "knee.txt"))
    (tmp_path / "knee.txt").write_text("code temperature imod\n1 2 3\n1 3 garbage\n")
    with pytest.raises(MeasureError):
        temperature.sweeps(str(tmp_path / "knee.txt"))
    (tmp_path / "knee.txt").write_text("code temperature imod\n1.5 2 3\n")
    with pytest.raises(MeasureError):
        temperature.sweeps(str(tmp_path / "knee.txt"))


def test_sweep_carried_past_its_top(tmp_path):
    found = {code: hinge(temperature.coded_temperature(code)) for code in range(16)}
    temp, imod = found[0]
    top = temp <= 54.0
    write_table(tmp_path / "knee.txt", {code: sweep for code, sweep in found.items() if code != 0} | {0: (temp[top], imod[top])})
    write_table(tmp_path / "knee_0_high.txt", {0: (temp[~top], imod[~top])})
    read = temperature.sweeps([str(tmp_path / "knee.txt"), str(tmp_path / "knee_0_high.txt")])
    assert list(read[0][0]) == list(temp)
    # a continuation that repeats a point of the sweep it carries on must fail, not pass
    write_table(tmp_path / "knee_0_high.txt", {0: (temp[temp >= 54.0], imod[temp >= 54.0])})
    read = temperature.sweeps([str(tmp_path / "knee.txt"), str(tmp_path / "knee_0_high.txt")])
    with pytest.raises(MeasureError):
        temperature.tempco(*read[0], temperature.coded_temperature(0))


def test_highest_vce_over_every_point(tmp_path):
    (tmp_path / "a.txt").write_text("code temperature imod vce_a vce_b vce_d\n0 -40 1e-3 0.80 0.70 0.75\n0 20 1e-3 0.70 0.60 0.65\n")
    (tmp_path / "b.txt").write_text("code temperature imod vce_a vce_b vce_d\n1 -40 1e-3 0.79 0.71 0.93\n1 20 1e-3 0.70 0.60 0.65\n")
    assert temperature.highest_vce([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == pytest.approx(0.93)
    assert temperature.highest_vce([str(tmp_path / "b.txt"), str(tmp_path / "a.txt")]) == pytest.approx(0.93)
    (tmp_path / "b.txt").write_text("code temperature imod vce_a vce_b\n1 -40 1e-3 0.79 0.71\n")
    with pytest.raises(MeasureError):
        temperature.highest_vce([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")])


def test_own_range_keeps_colder_points_out_of_the_line():
    coded = temperature.coded_temperature(0)
    temp, imod = hinge(coded)
    # a colder stretch that bends away from the line must not move the knee
    bent = imod * (1 + 0.02 * numpy.clip(temperature.range_bottom(0) - temp, 0, None) ** 2)
    own = temperature.own_ranges({0: (temp, bent)})[0]
    assert own[0][0] == pytest.approx(temperature.range_bottom(0))
    assert temperature.knee(*own, coded) == pytest.approx(temperature.knee(*hinge(coded), coded), abs=0.05)
    assert temperature.knee(temp, bent, coded, bound=True) != pytest.approx(temperature.knee(*own, coded), abs=0.5)


def test_own_range_too_short_fails():
    temp, imod = hinge(50.0)
    keep = temp < temperature.range_bottom(0) + 1.5
    with pytest.raises(MeasureError):
        temperature.own_ranges({0: (temp[keep], imod[keep])})


def write_run(folder, found, vce=0.75, hot=None, held=()):
    for code, (temp, imod) in found.items():
        lines = ["code temperature imod vce_a vce_b vce_d first_only"]
        for t, i in zip(temp[::-1], imod[::-1]):
            lines.append(f"{code} {t:g} {i:.12e} {vce + (0.2 if t == hot and code == 0 else 0):.4f} {vce - 0.1:.4f} {vce - 0.05:.4f}"
                         f" {int(code in held)}")
        (folder / f"knee_{code}.txt").write_text("\n".join(lines) + "\n")


def run_main(folder, monkeypatch, capsys, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    temperature.main(["temperature.py", *argv])
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def sweeps_at_target(slow_code=None):
    found = {}
    for code in range(16):
        coded = temperature.coded_temperature(code)
        slope = 0.009 if code == slow_code else 0.014
        temp, imod = hinge(coded, slope=slope, step=2.0)
        keep = (temp >= temperature.range_bottom(code) - (34 if code == 0 else 0)) & (temp <= coded + 34)
        found[code] = (temp[keep], imod[keep] * 6e-3 / numpy.interp(temperature.knee(temp, imod, coded), temp, imod))
    return found


def test_main_gives_every_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, sweeps_at_target(slow_code=6), hot=-40.0)
    figures = run_main(tmp_path, monkeypatch, capsys, "knee")
    assert float(figures["error_c"]) == pytest.approx(1.0, abs=0.2)
    assert int(float(figures["tc_worst_code"])) == 6
    coded = temperature.coded_temperature(6)
    temp, imod = hinge(coded, slope=0.009, step=0.01)
    start, end = numpy.interp([coded + 1.0 / 0.9, coded + 1.0 / 0.9 + 30], temp, imod)
    assert float(figures["tc_pct_per_c"]) == pytest.approx((end / start - 1) / 30 * 100, abs=0.01)
    assert float(figures["vce_max_v"]) == pytest.approx(0.95)


def test_main_fails_on_a_missing_sweep(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, sweeps_at_target())
    (tmp_path / "knee_11.txt").unlink()
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "knee")


def test_main_fails_on_a_garbled_sweep(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, sweeps_at_target())
    path = tmp_path / "knee_3.txt"
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "knee")


def test_main_fails_off_target(tmp_path, monkeypatch, capsys):
    found = sweeps_at_target()
    found[9] = (found[9][0], found[9][1] * 1.05)
    write_run(tmp_path, found)
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "knee")


def test_held_codes_give_the_knee_and_no_tempco(tmp_path, monkeypatch, capsys):
    found = sweeps_at_target()
    coded = temperature.coded_temperature(5)
    temp, imod = hinge(coded + 20.0, slope=0.014, step=2.0, line_at=coded)
    keep = (temp >= temperature.range_bottom(5)) & (temp <= coded + 34)
    found[5] = (temp[keep], imod[keep] * 1.08)
    for code in range(6, 16):
        found[code] = (found[code][0], found[code][1] * 0.9)
    write_run(tmp_path, found, held=range(5, 16))
    figures = run_main(tmp_path, monkeypatch, capsys, "knee")
    assert float(figures["error_c"]) == pytest.approx(20.7, abs=0.3) and int(float(figures["worst_code"])) == 5
    assert "tc_pct_per_c" not in figures and float(figures["vce_max_v"]) == pytest.approx(0.75)
    write_run(tmp_path, found)
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "knee")


def test_held_codes_at_target_keep_their_tempco(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, sweeps_at_target(slow_code=6), held=range(9, 16))
    figures = run_main(tmp_path, monkeypatch, capsys, "knee")
    assert int(float(figures["tc_worst_code"])) == 6 and 1.0 < float(figures["tc_pct_per_c"]) < 1.4


def test_garbled_or_missing_hold_flag_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, sweeps_at_target())
    path = tmp_path / "knee_2.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join([lines[0], lines[1][:-1] + "2", *lines[2:]]))
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "knee")
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines))
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "knee")


def test_main_refuses_the_old_tempco_mode(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, sweeps_at_target())
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys, "tempco")
