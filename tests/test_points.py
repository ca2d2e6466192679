import pytest

import points
from waves import MeasureError

GMIN = ["Note: Starting dynamic gmin stepping", "Warning: singular matrix:  check node xdut.s0_4",
        "Note: Dynamic gmin stepping completed"]
SOURCE = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
          "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
          "Note: Starting source stepping", "Note: Source stepping completed"]
FAILED = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
          "Note: Starting source stepping", "Warning: source stepping failed",
          "Error: The operating point could not be simulated successfully.", "dc simulation(s) aborted"]


def analysis(*fallbacks, rows=31, iterations=None):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Using KLU as Direct Linear Solver"]
    for fallback in fallbacks:
        lines += fallback
    lines.append(f"No. of Data Rows : {rows}")
    if iterations is not None:
        lines.append(f"Total iterations = {iterations}")
    return lines


def write(tmp_path, *analyses, head=("Circuit: * run at tt, 3.3 v, 27 c",)):
    path = tmp_path / "run.log"
    path.write_text("\n".join([*head, *(line for lines in analyses for line in lines)]) + "\n")
    return str(path)


def test_known_log(tmp_path):
    path = write(tmp_path,
                 analysis(GMIN, rows=1, iterations=1177),
                 analysis(GMIN, GMIN, SOURCE, iterations=6745),
                 analysis(iterations=6770),
                 analysis(GMIN, GMIN, iterations=9100))
    tally = points.count(path)
    assert tally == {"first_points": 4, "first_points_by_fallback": 3, "failed_continuations": 3,
                     "failed_points": 0, "newton_iterations": 9100}


def test_iterations_add_up_over_resets(tmp_path):
    reload = ["Reset re-loads circuit * run at tt, 3.3 v, 27 c"]
    path = write(tmp_path, analysis(GMIN, iterations=3000), analysis(iterations=5000), reload,
                 analysis(GMIN, iterations=1200), reload, analysis(GMIN))
    assert points.count(path)["newton_iterations"] == 6200


def test_main_prints_the_sum(tmp_path, capsys):
    points.main(["points.py", write(tmp_path, analysis(GMIN, GMIN, GMIN), analysis(GMIN))])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert figures["points_from_zero"] == "4" and figures["first_points"] == "2"
    assert figures["failed_continuations"] == "2" and "newton_iterations" not in figures


def test_failed_point_counts_once(tmp_path):
    tally = points.count(write(tmp_path, analysis(GMIN), analysis(GMIN, FAILED, rows=12)))
    assert tally["failed_points"] == 1 and tally["failed_continuations"] == 1 and tally["first_points"] == 2


@pytest.mark.parametrize("lines", [
    analysis(GMIN)[:-1] + GMIN[:1],
    analysis(GMIN[:1], GMIN),
    analysis(GMIN[:1]) + analysis(GMIN),
])
def test_fallback_that_never_ends_fails(tmp_path, lines):
    with pytest.raises(MeasureError, match="neither completed nor failed"):
        points.count(write(tmp_path, analysis(GMIN), lines))


@pytest.mark.parametrize("analyses, head", [
    ([], ("Circuit: * run at tt, 3.3 v, 27 c",)),
    ([analysis(GMIN)], ("Note: Dynamic gmin stepping completed",)),
    ([analysis(GMIN[2:])], ()),
    ([analysis(GMIN, iterations="12x4")], ()),
    ([analysis(GMIN, iterations=900), analysis(GMIN, iterations=800)], ()),
])
def test_garbled_log_fails(tmp_path, analyses, head):
    with pytest.raises(MeasureError):
        points.count(write(tmp_path, *analyses, head=head))


def test_missing_log_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        points.count(str(tmp_path / "run.log"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        points.main(["points.py"])
