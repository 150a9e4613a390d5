# Kit header tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import corner  # noqa: E402


def test_slow_corner_loads_slow_models_hot_and_low():
    text = corner.header("ss")
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


def test_fast_corner_is_cold_and_high():
    text = corner.header("ff")
    assert "parameters_fet_ff.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp -40" in text and ".param vdd=1.89" in text


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        corner.header("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        corner.header("tt")
