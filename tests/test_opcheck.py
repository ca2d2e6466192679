import os
import shutil

import pytest

import opcheck
from waves import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "lv_terminals")
LV_NODES = ["a", "vddc", "xdut.b", "xdut.inner", "xdut.x1.mid", "xdut.x2.mid", "y"]

NOTES = {
    "direct": [],
    "gmin": ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"],
    "source": ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
               "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
               "Note: Starting source stepping", "Note: Source stepping completed"],
    "transient": ["Warning: source stepping failed", "Note: Transient op started",
                  "Note: Transient op finished successfully"],
    "failed": ["Note: Transient op started", "Error: Transient op failed, timestep too small",
               "Error: The operating point could not be simulated successfully.", "dc simulation(s) aborted",
               "Warning from checkvalid: vector temperature is not available or has zero length."],
}


def point(index, method, temp=-40, iterations=1500, seconds="5.5", printed=None):
    lines = [f"opcheck_point {index} temp {temp} vcore 1.08 tcstart 7 modset 127",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", *NOTES[method]]
    if method != "failed":
        lines += ["No. of Data Rows : 1", f"v(temperature) = {printed if printed is not None else temp:.9e}",
                  f"lv_data lv_point_{index} point {index}"]
    lines += [f"Total iterations = {iterations}", f"Total analysis time (seconds) = {seconds}",
              f"opcheck_done {index}"]
    return lines


def log(tmp_path, blocks, count=None):
    lines = ["Circuit: * run at ss, 3.0 v, -40 c"]
    for block in blocks:
        lines += block + ["Reset re-loads circuit * run at ss, 3.0 v, -40 c"]
    lines.append(f"opcheck_points = {len(blocks) if count is None else count}")
    folder = tmp_path / "slow_cold"
    folder.mkdir(exist_ok=True)
    for name in ("run.sp", "cells.spice", "top.spice"):
        shutil.copy(os.path.join(CASES, name), folder / name)
    for block in blocks:
        for line in block:
            if line.startswith("lv_data "):
                index = int(line.split()[-1])
                levels = [1.2, 1.2, 0.5, 1.1, 0.1, 0.1, 1.25 + 0.1 * index]
                (folder / line.split()[1]).write_text(" ".join(["temp-sweep", *LV_NODES]) + "\n"
                                                      + " ".join(f"{value:.6e}" for value in [1.0, *levels]) + "\n")
    path = folder / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_known_log_counts_every_method(tmp_path):
    path = log(tmp_path, [point(index, method) for index, method in enumerate(opcheck.METHODS)])
    points = opcheck.read_log(path, "slow_cold")
    assert [entry["method"] for entry in points] == list(opcheck.METHODS)
    assert opcheck.counts(points) == dict.fromkeys(opcheck.METHODS, 1)
    assert points[1]["iterations"] == 1500 and points[1]["seconds"] == pytest.approx(5.5)
    assert points[0]["temp"] == -40 and points[0]["tcstart"] == 7 and points[0]["modset"] == 127
    assert points[3]["lv"][:2] == (pytest.approx(1.55), "xdut.x2.xmn") and "lv" not in points[4]


def test_grid_prints_its_largest_lv_difference(tmp_path, capsys):
    opcheck.main(["opcheck.py", log(tmp_path, [point(0, "gmin"), point(1, "gmin")])])
    assert "lv largest of the grid: 1.350 xdut.x2.xmn drain-bulk at slow_cold" in capsys.readouterr().out


def test_point_without_its_lv_data_fails(tmp_path):
    path = log(tmp_path, [point(0, "gmin")])
    os.remove(os.path.join(os.path.dirname(path), "lv_point_0"))
    with pytest.raises(MeasureError, match="no such file"):
        opcheck.read_log(path, "slow_cold")


@pytest.mark.parametrize("blocks, count", [
    ([point(0, "gmin", seconds="nan")], None),
    ([point(0, "gmin")[:-2] + point(0, "gmin")[-1:]], None),
    ([point(0, "gmin", printed=27)], None),
    ([point(0, "gmin")[:-1]], None),
    ([point(0, "gmin"), point(2, "direct")], None),
    ([point(0, "direct")], 2),
    ([point(0, "gmin")[:-3] + point(0, "gmin")[-2:]], None),
])
def test_garbled_log_fails(tmp_path, blocks, count):
    with pytest.raises(MeasureError):
        opcheck.read_log(log(tmp_path, blocks, count), "slow_cold")


def test_fallback_that_never_ends_fails(tmp_path):
    block = point(0, "gmin")
    block.remove("Note: Dynamic gmin stepping completed")
    with pytest.raises(MeasureError):
        opcheck.read_log(log(tmp_path, [block]), "slow_cold")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        opcheck.read_log(str(tmp_path / "slow_cold" / "run.log"), "slow_cold")
    with pytest.raises(MeasureError):
        opcheck.main(["opcheck.py", str(tmp_path / "none.log")])


def test_signoff_failure_needs_a_failed_point(tmp_path, capsys):
    converged = log(tmp_path, [point(0, "gmin")])
    opcheck.main(["opcheck.py", converged])
    with pytest.raises(MeasureError):
        opcheck.main(["opcheck.py", "--signoff-status", "1", converged])
    failed = log(tmp_path, [point(0, "failed")])
    opcheck.main(["opcheck.py", "--signoff-status", "1", failed])
    assert "slow_cold" in capsys.readouterr().out
