import os
import shutil

import pytest

import tmc_sim
from conftest import ROOT
from waves import MeasureError

# a stand-in for the model with the same ports, whose ATEST reads the selected current times a gain
STAND_IN = """`timescale 1ns / 1ps
module vcsel_driver_model (
  input logic en, input logic [6:0] modset, input logic [3:0] tcstart, input logic [3:0] tcslope,
  input logic [4:0] apcset, input logic [4:0] ceilset, input logic [2:0] sel,
  input real temp_c, input real resp_a_per_w,
  output real imod_ma, output real ibias_ma, output real icomp_ma,
  output real p_one_mw, output real p_zero_mw, output real atest_ua);
  always @* begin
    imod_ma = en ? 0.15 * modset : 0.0;
    ibias_ma = en ? 1.0 + 0.3 * apcset : 0.0;
    icomp_ma = en && sel[0] && sel[1] ? 0.5 : 0.0;
    p_one_mw = 0.0;
    p_zero_mw = 0.0;
    case (sel)
      3'b001: atest_ua = GAIN * 10.0 * ibias_ma;
      3'b010, 3'b011, 3'b111: atest_ua = GAIN * 10.0 * imod_ma;
      default: atest_ua = 0.0;
    endcase
  end
endmodule
"""


def test_counts():
    text = "checks = 12\nnoise = 0.5\nfailures = 3\n"
    assert tmc_sim.counts(text, ["checks", "failures"]) == {"checks": 12, "failures": 3}
    with pytest.raises(MeasureError):
        tmc_sim.counts("checks = 12\n", ["checks", "failures"])
    with pytest.raises(MeasureError):
        tmc_sim.counts("checks = 12\nfailures = x\n", ["checks", "failures"])
    with pytest.raises(MeasureError):
        tmc_sim.counts("checks = 12\nfailures = 1.5\n", ["checks", "failures"])
    with pytest.raises(MeasureError):
        tmc_sim.counts("checks = 12\nfailures = 0\nfailures = 0\n", ["checks", "failures"])


def test_failures_match_their_lines():
    text = "FAIL at 1 ns: one\nFAIL at 2 ns: two\nchecks = 9\nfailures = 2\n"
    assert tmc_sim.judged(text, "checks", "failures")["failures"] == 2
    with pytest.raises(MeasureError):
        tmc_sim.judged(text.replace("failures = 2", "failures = 0"), "checks", "failures")
    with pytest.raises(MeasureError):
        tmc_sim.judged("checks = 0\nfailures = 0\n", "checks", "failures")


@pytest.fixture
def project(tmp_path, monkeypatch):
    for path in (tmc_sim.RTL, tmc_sim.BENCH, tmc_sim.RESET_BENCH):
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), tmp_path / path)
    os.makedirs(tmp_path / "model")
    os.makedirs(tmp_path / "run")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines())


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_bench_against_a_stand_in(project, capsys):
    (project / tmc_sim.MODEL).write_text(STAND_IN.replace("GAIN", "1.01"))
    tmc_sim.main()
    found = figures(capsys.readouterr().out)
    assert found["failures"] == "0" and found["reset_unknowns"] == "0" and int(found["checks"]) > 100

    (project / tmc_sim.MODEL).write_text(STAND_IN.replace("GAIN", "1.04"))
    tmc_sim.main()
    assert int(figures(capsys.readouterr().out)["failures"]) > 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_missing_or_broken_model_fails(project):
    with pytest.raises(MeasureError):
        tmc_sim.main()
    (project / tmc_sim.MODEL).write_text("module vcsel_driver_model (input logic en);\n")
    with pytest.raises(MeasureError):
        tmc_sim.main()
