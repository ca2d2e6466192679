import numpy
import pytest

import pe_tap
from waves import MeasureError

IMOD = 6e-3
BIT = 400e-12
EDGES = (600e-12, 1800e-12, 3000e-12)


def sweep(errors=None, imod=IMOD, tap_scale=1.0, drop=None):
    """The weight sweep's points, data low then high at each code, with the tap off by errors[code] percent."""
    peset, data, i_outn = [], [], []
    for code in pe_tap.CODES:
        for level in (-1.0, -0.5, 0.0, 0.5, 1.0):
            if (code, level) == drop:
                continue
            tap = tap_scale * pe_tap.STEP * code * imod * (1 + (errors or {}).get(code, 0.0) / 100)
            peset.append(code)
            data.append(level)
            i_outn.append(imod if level < 0 else tap if level > 0 else (imod + tap) / 2)
    return numpy.array(peset, dtype=float), numpy.array(data), numpy.array(i_outn)


def gates(delay, tau=60e-12, step=2e-12, stop=3.8e-9, sign=1.0):
    """A differential that swings 0.5 V with first-order edges after each data edge, delayed by delay."""
    samples = numpy.arange(int(round(stop / step)))
    time = samples * step
    level = -numpy.ones_like(time)
    for index, edge in enumerate(EDGES):
        level[samples >= round((edge + delay) / step)] = 1.0 if index % 2 == 0 else -1.0
    out = numpy.empty_like(level)
    out[0] = level[0]
    for index in range(1, len(time)):
        out[index] = out[index - 1] + (level[index] - out[index - 1]) * (step / tau)
    return time, 0.25 * sign * out


def test_exact_tap_reads_zero_error():
    errors = pe_tap.weights(*sweep())
    assert max(error for error, _ in errors.values()) == pytest.approx(0.0, abs=1e-9)
    assert errors[7][1] == pytest.approx(0.175 * IMOD)


def test_weight_error_in_percent_of_the_weight():
    errors = pe_tap.weights(*sweep({1: 3.0, 4: -2.0}))
    assert errors[1][0] == pytest.approx(3.0) and errors[4][0] == pytest.approx(2.0) and errors[7][0] == pytest.approx(0.0, abs=1e-9)


def test_twice_the_tap_is_a_full_weight_off():
    assert max(error for error, _ in pe_tap.weights(*sweep(tap_scale=2.0)).values()) == pytest.approx(100.0)


def test_uninverted_tap_reads_nothing_with_data_high():
    assert max(error for error, _ in pe_tap.weights(*sweep(tap_scale=0.0)).values()) == pytest.approx(100.0)


@pytest.mark.parametrize("errors", [{1: 1.0, 7: 4.0}, {1: 4.0, 7: 1.0}])
def test_worst_code_in_either_order(errors):
    assert max(error for error, _ in pe_tap.weights(*sweep(errors)).values()) == pytest.approx(4.0)


def test_missing_point_fails():
    with pytest.raises(MeasureError):
        pe_tap.weights(*sweep(drop=(4, 1.0)))


def test_no_modulation_fails():
    with pytest.raises(MeasureError):
        pe_tap.weights(*sweep(imod=0.0))


def test_delay_of_equal_edges():
    time, main = gates(250e-12)
    _, tap = gates(450e-12)
    found = pe_tap.delays(time, main, tap)
    assert len(found) == 3
    assert found == pytest.approx([200e-12] * 3, abs=1e-12)


def test_faster_tap_edge_adds_its_own_delay():
    time, main = gates(250e-12, tau=60e-12)
    _, tap = gates(350e-12, tau=120e-12)
    assert pe_tap.delays(time, main, tap) == pytest.approx([100e-12 + 60e-12 * numpy.log(2)] * 3, abs=2e-12)


def test_inverted_tap_reads_a_run_late():
    time, main = gates(250e-12)
    _, tap = gates(450e-12, sign=-1.0)
    found = pe_tap.delays(time, main, tap)
    assert len(found) == 2
    assert found == pytest.approx([3 * BIT + 200e-12] * 2, abs=1e-12)


def test_tap_without_edges_fails():
    time, main = gates(250e-12)
    with pytest.raises(MeasureError):
        pe_tap.delays(time, main, numpy.full_like(time, 0.25))


def write(folder, name, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[key] for key in names])
    with open(folder / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_folder(tmp_path, delays_by_group, errors=None):
    peset, data, i_outn = sweep(errors)
    write(tmp_path, "pe_tap_dc.txt", {"v-sweep": data, "peset": peset, "data": data, "i_outn": i_outn})
    time, main = gates(250e-12)
    columns = {"time": time, "gp": main / 2 + 0.6, "gn": -main / 2 + 0.6}
    for group, delay in enumerate(delays_by_group):
        _, tap = gates(250e-12 + delay)
        columns |= {f"tp{group}": -tap / 2 + 0.6, f"tn{group}": tap / 2 + 0.6}
    write(tmp_path, "pe_tap_bits.txt", columns)


def printed(capsys, name):
    return [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith(name + " =")]


@pytest.mark.parametrize("order", [(180e-12, 200e-12, 230e-12), (230e-12, 200e-12, 180e-12)])
def test_tau_prints_both_ends_in_either_order(tmp_path, monkeypatch, capsys, order):
    run_folder(tmp_path, order, {4: 2.5})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pe_tap.main()
    out = capsys.readouterr().out
    taus = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("tau_ps =")]
    weights = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("weight_error_pct =")]
    assert taus == pytest.approx([180.0, 230.0], abs=0.5)
    assert weights == pytest.approx([2.5])


def test_garbled_sweep_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, (200e-12,) * 3)
    text = (tmp_path / "pe_tap_dc.txt").read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    (tmp_path / "pe_tap_dc.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        pe_tap.main()


def test_missing_bits_fail(tmp_path, monkeypatch):
    run_folder(tmp_path, (200e-12,) * 3)
    (tmp_path / "pe_tap_bits.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        pe_tap.main()
