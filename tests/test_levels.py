import glob
import os

import pytest

import lv_terminals
from waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# voltage sources, controlled sources and behavioural sources
IDEAL = ("v", "e", "f", "g", "h", "b")


def ideal_elements(path):
    """Names of the ideal sources in a netlist and in the project files that it includes."""
    return [line.split()[0] for line in lv_terminals.logical_lines(path) if line[0].lower() in IDEAL]


def test_levels_hold_no_ideal_source():
    levels = sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice")))
    assert levels, "no SPICE levels under spice/"
    found = {os.path.basename(path): ideal_elements(path) for path in levels}
    assert not any(found.values()), f"ideal sources in the macro's levels: {found}"


def test_each_kind_of_ideal_source_is_found(tmp_path):
    path = tmp_path / "level.spice"
    path.write_text(
        "* a level\n"
        ".subckt level a b c vdd\n"
        "xone a b\n"
        "+ vdd cell\n"
        "vprobe a b 0\n"
        "Eamp c 0 a b 10\n"
        "fmirror c 0 vprobe 1\n"
        "gconductance c 0 a b 1m\n"
        "htransfer c 0 vprobe 1k\n"
        "bsource c 0 v=v(a)\n"
        "* vcomment a b 0\n"
        "rload c 0 1k\n"
        ".ends level\n"
    )
    assert ideal_elements(str(path)) == ["vprobe", "Eamp", "fmirror", "gconductance", "htransfer", "bsource"]


def test_source_in_an_included_file_is_found(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a b\nvshort a b 0\n.ends inner\n")
    (tmp_path / "outer.spice").write_text("* outer\n.include inner.spice\n.subckt outer a b\nxi a b inner\n.ends\n")
    assert ideal_elements(str(tmp_path / "outer.spice")) == ["vshort"]


def test_level_of_wires_and_devices_passes(tmp_path):
    path = tmp_path / "level.spice"
    path.write_text(".subckt level a b\nxone a a b cell\nc1 a 0 1f\n.ends level\n")
    assert ideal_elements(str(path)) == []


def test_missing_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        ideal_elements(str(tmp_path / "absent.spice"))
