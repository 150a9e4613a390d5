# Offset bench tests: the deck's searches around stand-in slicers with known thresholds
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import corner as kit  # noqa: E402

STANDINS = Path(__file__).parent / "cases/offset/standins.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
STEP = 1.5e-3


def run_bench(tmp_path, even, odd, hysteresis=0.0):
    """The offset deck at tt with stand-in rx_s2d and slicers; its printed figures."""
    deck = (ROOT / "benches/offset.sp").read_text()
    deck = deck.replace("q_odd qb_odd vdd 0 rx_slicer\n", "q_odd qb_odd vdd 0 rx_slicer_odd\n")
    assert "rx_slicer_odd" in deck
    title, body = deck.split("\n", 1)
    params = f".param even_offset={even} odd_offset={odd} trim_step={STEP} hysteresis={hysteresis}\n"
    text = title + "\n" + kit.header("tt") + params + f".include {STANDINS}\n" + body.replace("$ROOT", str(ROOT))
    (tmp_path / "offset.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    print(result.stdout[-1500:])
    return {name: value for name, value in FIGURE.findall(result.stdout)}, result.stdout


def code_and_residual(offset):
    """The code the logic's search ends at, and the threshold left there: the last code whose threshold is above 0."""
    code = min(63, max(0, int((offset / STEP) + 32)))
    return code, offset - (code - 32) * STEP


@pytest.mark.parametrize("even, odd", [(10.4e-3, -20e-3), (-20e-3, 10.4e-3)])
def test_known_thresholds_in_both_orders(tmp_path, even, odd):
    figures, _ = run_bench(tmp_path, even, odd)
    even_code, even_left = code_and_residual(even)
    odd_code, odd_left = code_and_residual(odd)
    assert float(figures["trim_even_code"]) == even_code and float(figures["trim_odd_code"]) == odd_code
    assert float(figures["raw_mv"]) == pytest.approx(even * 1e3, abs=0.3)
    assert float(figures["raw_odd_mv"]) == pytest.approx(odd * 1e3, abs=0.3)
    assert float(figures["trimmed_even_mv"]) == pytest.approx(even_left * 1e3, abs=0.3)
    assert float(figures["trimmed_odd_mv"]) == pytest.approx(odd_left * 1e3, abs=0.3)
    assert float(figures["trimmed_mv"]) == pytest.approx(max(abs(even_left), abs(odd_left)) * 1e3, abs=0.3)
    assert float(figures["flagged_slicers"]) == 0


def test_hysteresis_shows_as_a_band_around_the_same_middle(tmp_path):
    figures, _ = run_bench(tmp_path, 10.4e-3, -20e-3, hysteresis=4e-3)
    assert float(figures["band_mv"]) == pytest.approx(4.0, abs=0.6)
    assert float(figures["raw_mv"]) == pytest.approx(10.4, abs=0.5)
    assert float(figures["raw_odd_mv"]) == pytest.approx(-20.0, abs=0.5)


def test_out_of_range_slicer_is_flagged_and_its_residual_shown(tmp_path):
    figures, _ = run_bench(tmp_path, 60e-3, 0.0)
    assert float(figures["trim_even_code"]) == 63
    assert float(figures["flagged_slicers"]) == 1
    assert float(figures["trimmed_mv"]) == pytest.approx(60 - 31 * STEP * 1e3, abs=0.3)


def test_offset_beyond_the_search_prints_no_offset(tmp_path):
    figures, output = run_bench(tmp_path, 200e-3, 0.0)
    assert "did not settle" in output
    assert "trimmed_mv" not in figures and "raw_mv" not in figures
