import pytest

import datasheet_plots
from waves import MeasureError


def test_printed_reads_figures_and_skips_words(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("bias_1ma_pct = 2.5\nnote = none\nerror_pct = 4.25 (worst)\n")
    assert datasheet_plots.printed(str(log)) == {"bias_1ma_pct": 2.5, "error_pct": 4.25}


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run of knee at typical"):
        datasheet_plots.knee_map(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        datasheet_plots.printed(str(tmp_path / "post.log"))


def test_test_pin_cases_must_agree(tmp_path):
    for corner, text in (("typical", "bias_1ma_pct = 1\nmod_low_pct = 2\n"), ("slow_hot", "bias_1ma_pct = 1\n")):
        (tmp_path / "testpin" / corner).mkdir(parents=True)
        (tmp_path / "testpin" / corner / "post.log").write_text(text)
    with pytest.raises(MeasureError, match="missing and was not left out|no run"):
        datasheet_plots.draw_test_pin(str(tmp_path), str(tmp_path))


def test_test_pin_case_left_out_by_the_bench(tmp_path):
    for corner in datasheet_plots.CORNERS:
        text = "tap_a_pct = 1\ntap_b_pct = 2\n"
        if corner.endswith("cold"):
            text = "tap_b: left out at -40 C, its loop starts near -10 C and is open\ntap_a_pct = 1\n"
        (tmp_path / "testpin" / corner).mkdir(parents=True)
        (tmp_path / "testpin" / corner / "post.log").write_text(text)
    datasheet_plots.draw_test_pin(str(tmp_path), str(tmp_path))
    assert (tmp_path / "test_pin_error.png").exists()


def test_eye_needs_both_tables_and_the_code(tmp_path):
    folder = tmp_path / "prbs25" / "slow_hot"
    folder.mkdir(parents=True)
    rows = "bit phase_ps light_mw\n" + "".join(f"{bit} {phase} {0.5 + 0.01 * bit}\n" for bit in (8, 9) for phase in (-400, 0, 400))
    (folder / "eye.txt").write_text(rows)
    (folder / "run.log").write_text("eye_pct = 80\n")
    with pytest.raises(MeasureError, match="PESET code"):
        datasheet_plots.draw_eye(str(tmp_path), str(tmp_path))
    (folder / "run.log").write_text("peset = 3\n")
    with pytest.raises(MeasureError, match="no such file"):
        datasheet_plots.draw_eye(str(tmp_path), str(tmp_path))
    (folder / "eye_off.txt").write_text(rows)
    datasheet_plots.draw_eye(str(tmp_path), str(tmp_path))
    assert (tmp_path / "prbs25_eye.png").exists()
