import os

import pytest

import model_bench
from waves import MeasureError


def test_project_includes_inlined_with_root(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "inner.spice").write_text('.model logic d_cosim(simulation="$ROOT/build/x.so")\n')
    (tmp_path / "body.inc").write_text(".include spice/inner.spice\n.include /elsewhere/kit.lib\nr1 a 0 1k\n")
    text = model_bench.project_text(str(tmp_path / "body.inc"))
    assert f'simulation="{tmp_path}/build/x.so"' in text
    assert ".include /elsewhere/kit.lib" in text
    assert "r1 a 0 1k" in text
    assert "$ROOT" not in text


def test_missing_project_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    (tmp_path / "body.inc").write_text(".include missing.spice\n")
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.project_text(str(tmp_path / "body.inc"))


def test_points_from_zero_tells_first_points_from_lost_continuations():
    lines = ["analysis dac", "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
             "Note: Starting dynamic gmin stepping", "dac: 81 points", "analysis clamp_27",
             "Doing analysis at TEMP = 27.000000", "Note: Starting dynamic gmin stepping"]
    assert model_bench.points_from_zero(lines) == (2, 1)
