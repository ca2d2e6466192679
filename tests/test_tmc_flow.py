import pytest

import tmc_flow
from waves import MeasureError

TIMING = """[INFO ORD-0030] Using 1 thread(s).
setup_slack_slow = 1.5024
hold_slack_slow = 0.4849
setup_slack_fast = 2.4103
hold_slack_fast = 0.1978
"""


def test_slacks():
    found = tmc_flow.slacks(TIMING)
    assert found["setup_slack_slow"] == pytest.approx(1.5024)
    assert found["hold_slack_fast"] == pytest.approx(0.1978)
    with pytest.raises(MeasureError):
        tmc_flow.slacks(TIMING.replace("hold_slack_fast = 0.1978\n", ""))
    with pytest.raises(MeasureError):
        tmc_flow.slacks(TIMING.replace("0.1978", "nan"))
    with pytest.raises(MeasureError):
        tmc_flow.slacks(TIMING.replace("0.1978", "abc"))
    with pytest.raises(MeasureError):
        tmc_flow.slacks(TIMING.replace("0.1978", "1000000000000000019884624838656.0000"))
    with pytest.raises(MeasureError):
        tmc_flow.slacks(TIMING + "setup_slack_slow = 1.0\n")


def test_worst_in_either_order():
    found = tmc_flow.slacks(TIMING)
    assert tmc_flow.worst(found, "setup") == (pytest.approx(1.5024), "slow")
    assert tmc_flow.worst(found, "hold") == (pytest.approx(0.1978), "fast")
    swapped = tmc_flow.slacks(TIMING.replace("slow", "other").replace("fast", "slow").replace("other", "fast"))
    assert tmc_flow.worst(swapped, "setup") == (pytest.approx(1.5024), "fast")
    assert tmc_flow.worst(swapped, "hold") == (pytest.approx(0.1978), "slow")
    negative = tmc_flow.slacks(TIMING.replace("2.4103", "-0.3000"))
    assert tmc_flow.worst(negative, "setup") == (pytest.approx(-0.3), "fast")


MARKER = "violation type: Metal Spacing\n\tsrcs: net:tck net:VDD\n\tbbox = (1, 2) - (3, 4) on Layer Metal3\n"


def test_markers(tmp_path):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    report.write_text("")
    log.write_text("Number of violations = 52.\nNumber of violations = 0.\n")
    assert tmc_flow.markers(str(report), str(log)) == 0
    report.write_text(MARKER * 2)
    log.write_text("Number of violations = 7.\nNumber of violations = 2.\n")
    assert tmc_flow.markers(str(report), str(log)) == 2
    log.write_text("Number of violations = 2.\nNumber of violations = 0.\n")
    with pytest.raises(MeasureError):
        tmc_flow.markers(str(report), str(log))
    log.write_text("no count here\n")
    with pytest.raises(MeasureError):
        tmc_flow.markers(str(report), str(log))
    with pytest.raises(MeasureError):
        tmc_flow.markers(str(tmp_path / "absent.rpt"), str(log))


def test_make_variables():
    text = "RESULTS_DIR: /work/results\nLOG_DIR: /work/logs\n"
    assert tmc_flow.make_variables(text, ["RESULTS_DIR", "LOG_DIR"]) == {"RESULTS_DIR": "/work/results",
                                                                        "LOG_DIR": "/work/logs"}
    with pytest.raises(MeasureError):
        tmc_flow.make_variables(text, ["RESULTS_DIR", "REPORTS_DIR"])
    with pytest.raises(MeasureError):
        tmc_flow.make_variables("RESULTS_DIR: \n", ["RESULTS_DIR"])


def test_no_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(MeasureError):
        tmc_flow.main()
