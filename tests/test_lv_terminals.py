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
    (tmp_path / "run.log").write_text("".join(f"lv_data {line}\n" for line in announced) + "peak_ma = 1\n")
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
