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


def run_bench(tmp_path, even, odd, hysteresis=0.0, common=0.0, coarse_step=10e-3, edit=None):
    """The offset deck at tt with stand-in front end, rx_s2d and slicers; its printed figures."""
    deck = (ROOT / "benches/offset.sp").read_text()
    if edit:
        deck = edit(deck)
    deck = deck.replace("q_odd qb_odd vdd 0 rx_slicer\n", "q_odd qb_odd vdd 0 rx_slicer_odd\n")
    assert "rx_slicer_odd" in deck
    title, body = deck.split("\n", 1)
    params = (f".param even_offset={even} odd_offset={odd} trim_step={STEP} hysteresis={hysteresis} "
              f"common_offset={common} coarse_step={coarse_step}\n")
    text = title + "\n" + kit.header("tt") + params + f".include {STANDINS}\n" + body.replace("$ROOT", str(ROOT))
    (tmp_path / "offset.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    print(result.stdout[-1500:])
    return {name: value for name, value in FIGURE.findall(result.stdout)}, result.stdout


def code_and_residual(offset):
    """The code the logic's search ends at, and the threshold left there: the last code whose threshold is above 0."""
    code = min(63, max(0, int((offset / STEP) + 32)))
    return code, offset - (code - 32) * STEP


# rx_s2d 47 mV below with 10 mV coarse units: the slicer at +4 mV balances at code 21 (5 units, +3 mV), the one at
# -2 mV at 20, and their midpoint rounds up to 21
@pytest.mark.parametrize("even, odd", [(4e-3, -2e-3), (-2e-3, 4e-3)])
def test_known_thresholds_in_both_orders(tmp_path, even, odd):
    figures, _ = run_bench(tmp_path, even, odd, common=-47e-3)
    shift = -47e-3 + 5 * 10e-3
    even_code, even_left = code_and_residual(even - shift)
    odd_code, odd_left = code_and_residual(odd - shift)
    assert float(figures["coarse_code"]) == 21 and float(figures["coarse_end"]) == 0
    assert float(figures["trim_even_code"]) == even_code and float(figures["trim_odd_code"]) == odd_code
    assert float(figures["raw_mv"]) == pytest.approx((even + 47e-3) * 1e3, abs=0.3)
    assert float(figures["raw_odd_mv"]) == pytest.approx((odd + 47e-3) * 1e3, abs=0.3)
    assert float(figures["trimmed_even_mv"]) == pytest.approx(even_left * 1e3, abs=0.3)
    assert float(figures["trimmed_odd_mv"]) == pytest.approx(odd_left * 1e3, abs=0.3)
    assert float(figures["trimmed_mv"]) == pytest.approx(max(abs(even_left), abs(odd_left)) * 1e3, abs=0.3)
    assert float(figures["flagged_slicers"]) == 0


def test_hysteresis_shows_as_a_band_around_the_same_middle(tmp_path):
    figures, _ = run_bench(tmp_path, 10.4e-3, -20e-3, hysteresis=4e-3)
    assert float(figures["band_mv"]) == pytest.approx(4.0, abs=0.6)
    assert float(figures["raw_mv"]) == pytest.approx(10.4, abs=0.5)
    assert float(figures["raw_odd_mv"]) == pytest.approx(-20.0, abs=0.5)


# The slicers 125 mV apart: their coarse searches end at 22 and 8, the midpoint 15 adds nothing, and each slicer is
# left beyond the fine trim's 46.5 and 48 mV
def test_slicers_too_far_apart_are_flagged_and_their_residual_shown(tmp_path):
    figures, _ = run_bench(tmp_path, 60e-3, -65e-3)
    assert float(figures["coarse_code"]) == 15
    assert float(figures["trim_even_code"]) == 63 and float(figures["trim_odd_code"]) == 0
    assert float(figures["flagged_slicers"]) == 2
    assert float(figures["trimmed_mv"]) == pytest.approx(65 - 32 * STEP * 1e3, abs=0.3)


def test_common_offset_beyond_the_coarse_range_ends_at_an_end_code(tmp_path):
    figures, _ = run_bench(tmp_path, 30e-3, 25e-3, common=200e-3)
    assert float(figures["coarse_code"]) == 0 and float(figures["coarse_end"]) == 1
    assert float(figures["raw_mv"]) == pytest.approx(-170, abs=0.5)
    assert float(figures["flagged_slicers"]) == 0
    assert float(figures["trimmed_mv"]) < STEP * 1e3


def test_offset_beyond_the_search_prints_no_offset(tmp_path):
    figures, output = run_bench(tmp_path, 400e-3, -5e-3)
    assert "did not settle" in output
    assert "trimmed_mv" not in figures and "raw_mv" not in figures


# A negative hysteresis of 2 mV, wider than a trim step, makes each slicer decide both ways at one code or two, as a
# slicer balanced at its code does. The deck's shortcuts (two decisions where they agree, and a trial at codes
# already run taken from the table) must train the same codes and print the same figures as every trial counting
# all 8 decisions afresh.
@pytest.mark.parametrize("even, odd", [(4.3e-3, -2.6e-3), (-2.6e-3, 4.3e-3)])
def test_shortcuts_match_every_trial_counting_all_decisions(tmp_path, even, odd):
    def full_count(deck):
        for short, full in (("let first_decisions = 2\n", "let first_decisions = 8\n"),
                            ("while probe lt stored\n", "while probe lt 0\n")):
            assert short in deck
            deck = deck.replace(short, full)
        return deck
    (tmp_path / "short").mkdir()
    (tmp_path / "full").mkdir()
    short, short_output = run_bench(tmp_path / "short", even, odd, hysteresis=-2e-3, common=-47e-3)
    full, full_output = run_bench(tmp_path / "full", even, odd, hysteresis=-2e-3, common=-47e-3, edit=full_count)
    assert "first decisions differ" in short_output
    assert short_output.count("Initial Transient Solution") < full_output.count("Initial Transient Solution")
    for name in ("coarse_code", "trim_even_code", "trim_odd_code", "flagged_slicers", "raw_mv", "raw_odd_mv",
                 "trimmed_even_mv", "trimmed_odd_mv"):
        assert short[name] == full[name], name
    trials = re.compile(r"^offset: (?:coarse )?window \d+ codes? .*$", re.M)
    assert len(trials.findall(short_output)) == 19
    assert trials.findall(short_output) == trials.findall(full_output)
