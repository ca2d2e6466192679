import os
import shutil

import numpy
import pytest

import lv_terminals
from waves import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "lv_terminals")
NODES = ["a", "vddc", "xdut.b", "xdut.inner", "xdut.x1.mid", "xdut.x2.mid", "y"]


def case(name):
    return os.path.join(CASES, name)


def test_flattened_devices_from_the_schematic_netlists():
    found = lv_terminals.devices([case("cell.spice"), case("deck.sp")])
    assert found == [
        ("xdut.x1.xmp", "sg13_lv_pmos", ("xdut.b", "a", "vddc", "vddc")),
        ("xdut.x1.xmn", "sg13_lv_nmos", ("xdut.b", "a", "xdut.x1.mid", "0")),
        ("xdut.x2.xmp", "sg13_lv_pmos", ("y", "xdut.b", "xdut.inner", "xdut.inner")),
        ("xdut.x2.xmn", "sg13_lv_nmos", ("y", "xdut.b", "xdut.x2.mid", "0")),
    ]
    assert lv_terminals.nodes(found) == NODES


def test_run_netlist_gives_the_same_devices():
    assert lv_terminals.devices([case("run.sp")]) == lv_terminals.devices([case("cell.spice"), case("deck.sp")])


def test_save_list_names_every_node():
    text = lv_terminals.save_list(lv_terminals.devices([case("run.sp")]))
    assert f"set lv_nodes = ( {' '.join(NODES)} )" in text and "save $lv_nodes" in text


def test_lv_device_outside_an_instance_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("* top\nmbad d g 0 0 sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(MeasureError, match="not a subcircuit instance"):
        lv_terminals.devices([str(path)])


def test_lv_device_with_three_nodes_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("* top\nxbad d g 0 sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(MeasureError, match="3 nodes"):
        lv_terminals.devices([str(path)])


def run(tmp_path, columns, announced=("lv_late late case at -40 C",)):
    for name in ("run.sp", "cells.spice", "top.spice"):
        shutil.copy(case(name), tmp_path / name)
    rows = numpy.array([columns[name] for name in columns]).T
    with open(tmp_path / "lv_late", "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for number, row in enumerate(rows):
            handle.write(" ".join(f"{value:.8e}" for value in [number * 1e-6, *row]) + "\n")
    lines = [line if line.startswith("lv_span ") else f"lv_data {line}" for line in announced]
    (tmp_path / "run.log").write_text("".join(f"{line}\n" for line in lines) + "peak_ma = 1\n")
    return str(tmp_path)


def levels(**changes):
    columns = {"a": [0.0, 1.2], "vddc": [1.2, 1.2], "xdut.b": [1.2, 0.0], "xdut.inner": [1.1, 1.1],
               "xdut.x1.mid": [0.1, 0.0], "xdut.x2.mid": [0.0, 0.0], "y": [0.0, 1.1]}
    columns.update(changes)
    return columns


def test_largest_difference_and_its_device(tmp_path, capsys):
    folder = run(tmp_path, levels(y=[0.0, 1.5], **{"xdut.b": [1.2, 0.3], "xdut.x2.mid": [0.0, 0.2]}))
    volts, path, model, pair = lv_terminals.check(folder)
    assert volts == pytest.approx(1.5) and path == "xdut.x2.xmn" and pair == ("drain", "bulk")
    out = capsys.readouterr().out
    assert "lv_max_v = 1.5\n" in out and "of xdut.x2.xmn (sg13_lv_nmos)" in out
    assert "lv largest drain to bulk of the run: 1.5000 V" in out.split("\n")[1]


def test_unsaved_terminal_fails(tmp_path):
    columns = levels()
    del columns["xdut.inner"]
    with pytest.raises(MeasureError, match="not saved"):
        lv_terminals.check(run(tmp_path, columns))


def test_missing_data_file_fails(tmp_path):
    folder = run(tmp_path, levels(), announced=("lv_late late case", "lv_enable enable case"))
    with pytest.raises(MeasureError, match="lv_enable: no such file"):
        lv_terminals.check(folder)


def test_run_without_lv_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="no lv data"):
        lv_terminals.check(run(tmp_path, levels(), announced=()))


def steps(**changes):
    """Eleven points, 1 us apart, from 0 to 10 us."""
    columns = {name: [wave[0]] * 11 for name, wave in levels().items()}
    columns.update({name: wave + [wave[-1]] * (11 - len(wave)) for name, wave in changes.items()})
    return columns


def test_span_reads_its_own_stretch(tmp_path, capsys):
    announced = ("lv_late late case at -40 C", "lv_span lv_late 5e-06 1e-05 MODSET 0 with EN high at -40 C")
    columns = steps(y=[0.0, 1.6, 1.0, 1.0, 1.0, 1.0, 1.25])
    volts, *_ = lv_terminals.check(run(tmp_path, columns, announced))
    out = capsys.readouterr().out
    assert volts == pytest.approx(1.6)
    assert "lv largest at MODSET 0 with EN high at -40 C: 1.2500 V from drain to source of xdut.x2.xmn" in out
    assert "lv settling at MODSET 0 with EN high at -40 C: 0.00 mV on" in out


def test_span_still_moving_fails(tmp_path):
    announced = ("lv_late late case", "lv_span lv_late 0 1e-05 MODSET 127 with EN low at 27 C")
    with pytest.raises(MeasureError, match="still moves by 50.0 mV"):
        lv_terminals.check(run(tmp_path, steps(y=[0.0] * 9 + [1.0, 1.05]), announced))


def test_span_with_one_point_in_its_last_fifth_fails(tmp_path):
    announced = ("lv_late late case", "lv_span lv_late 6e-06 1e-05 MODSET 127 with EN low at 27 C")
    with pytest.raises(MeasureError, match="one point in the last fifth"):
        lv_terminals.check(run(tmp_path, steps(), announced))


def test_span_of_an_unannounced_file_fails(tmp_path):
    announced = ("lv_late late case", "lv_span lv_enable 0 4e-06 MODSET 8 with EN low at 27 C")
    with pytest.raises(MeasureError, match="which no lv data line announces"):
        lv_terminals.check(run(tmp_path, steps(), announced))


def test_span_past_the_data_fails(tmp_path):
    announced = ("lv_late late case", "lv_span lv_late 2e-06 1.2e-05 MODSET 8 with EN low at 27 C")
    with pytest.raises(MeasureError, match="before the span's end"):
        lv_terminals.check(run(tmp_path, steps(), announced))


def test_span_ending_before_its_start_fails(tmp_path):
    announced = ("lv_late late case", "lv_span lv_late 4e-06 2e-06 MODSET 8 with EN low at 27 C")
    with pytest.raises(MeasureError, match="not after its start"):
        lv_terminals.check(run(tmp_path, steps(), announced))


def test_devices_ranked_by_their_own_largest(tmp_path, capsys):
    lv_terminals.check(run(tmp_path, levels(y=[0.0, 1.5], **{"xdut.b": [1.2, 0.3], "xdut.x2.mid": [0.0, 0.2]})))
    lines = [line for line in capsys.readouterr().out.split("\n") if line.startswith("lv device ")]
    assert lines[0] == "lv device xdut.x2.xmn (sg13_lv_nmos), its largest over the run: 1.5000 V from drain to bulk"
    assert len(lines) == 4
