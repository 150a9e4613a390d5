# Deskew ramp measurement tests
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import deskew

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 1e-9
WORD = 3.5e-9
DOWN = 1e-9
START = 2.86e-9
EDGE = 100e-12
SUPPLY = 1.8
STEP = 2e-12


def square(time, rises, falls):
    """Full-swing clock with linear edges of EDGE at the given mid-rail crossing times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        value += SUPPLY * (up - down)
    return value


def ramp(delay_ck, delay_ckb, top=3, drop=None, glitch=None, codes=None, back_shift=0.0, hold=WORD + PERIOD,
         settle=(0.0, 0.0)):
    """Synthetic ramp waves as the deck makes them: up one step a word, down one a period, code 0 held.

    Each output edge is its input edge plus the delay of the code at the time it entered, and
    settle[1] more if it entered within settle[0] after a step.
    """
    codes = deskew.ramp_codes(top) if codes is None else codes
    steps = [START + index * WORD for index in range(top)]
    steps += [steps[-1] + WORD + index * DOWN for index in range(len(codes) - top - 1)]
    clock_stop = steps[-1] + hold
    stop = clock_stop + 3e-9
    time = np.arange(0, stop, STEP)
    code = np.full(len(time), codes[0], dtype=float)
    for value, when in zip(codes[1:], steps):
        code[time >= when] = value
    # a short stray code between two steps, as bits that switch at slightly different times
    code[(time >= steps[1] + 20e-12) & (time < steps[1] + 70e-12)] = 7
    rises = 0.3e-9 + PERIOD * np.arange(int((clock_stop - 0.3e-9) / PERIOD))
    falls = rises + PERIOD / 2
    at_rise = code[np.searchsorted(time, rises)].astype(int)
    at_fall = code[np.searchsorted(time, falls)].astype(int)
    shift_rise = np.where(rises >= steps[-1], back_shift, 0.0)
    shift_fall = np.where(falls >= steps[-1], back_shift, 0.0)
    since = np.array(steps)
    shift_rise = shift_rise + np.where(np.any((rises[:, None] >= since) & (rises[:, None] < since + settle[0]), axis=1),
                                       settle[1], 0.0)
    shift_fall = shift_fall + np.where(np.any((falls[:, None] >= since) & (falls[:, None] < since + settle[0]), axis=1),
                                       settle[1], 0.0)
    out_rise = rises + np.asarray(delay_ck)[at_rise] + shift_rise
    out_fall = falls + np.asarray(delay_ck)[at_fall] + shift_fall
    outb_fall = rises + np.asarray(delay_ckb)[at_rise] + shift_rise
    outb_rise = falls + np.asarray(delay_ckb)[at_fall] + shift_fall
    if drop is not None:
        out_rise, out_fall = np.delete(out_rise, drop), np.delete(out_fall, drop)
    ck_d = square(time, out_rise, out_fall)
    if glitch is not None:
        ck_d += square(time, [glitch], [glitch + 150e-12])
    return {
        "time": time,
        "ck_tree": square(time, rises, falls),
        "ckb_tree": SUPPLY - square(time, rises, falls),
        "ck_d": ck_d,
        "ckb_d": SUPPLY - square(time, outb_fall, outb_rise),
        "code": code,
        "supply": np.full(len(time), SUPPLY),
    }


TABLE = np.array([1000e-12, 1007e-12, 1013e-12, 1020e-12])


# edge pairing
def test_edges_pair_with_their_delay():
    inputs = PERIOD * np.arange(20)
    pairs, lost, added = deskew.match_edges(inputs, inputs + 1.5e-9, PERIOD)
    assert (lost, added) == (0, 0)
    assert np.allclose(pairs[:, 1] - pairs[:, 0], 1.5e-9)


def test_lost_edge_counts_as_lost():
    inputs = PERIOD * np.arange(20)
    outputs = np.delete(inputs + 1.5e-9, 7)
    assert deskew.match_edges(inputs, outputs, PERIOD)[1:] == (1, 0)


def test_added_edge_counts_as_added():
    inputs = PERIOD * np.arange(20)
    outputs = np.sort(np.append(inputs + 1.5e-9, 9.9e-9))
    assert deskew.match_edges(inputs, outputs, PERIOD)[1:] == (0, 1)


def test_lost_and_added_edges_do_not_cancel():
    inputs = PERIOD * np.arange(20)
    outputs = np.sort(np.append(np.delete(inputs + 1.5e-9, 3), 12.9e-9))
    assert deskew.match_edges(inputs, outputs, PERIOD)[1:] == (1, 1)


def test_no_output_loses_every_edge():
    assert deskew.match_edges(PERIOD * np.arange(5), [], PERIOD)[1:] == (5, 0)


# code stretches
def test_short_stray_codes_are_dropped():
    time = np.arange(0, 30e-9, 10e-12)
    code = np.where(time < 10e-9, 0, 1)
    code[(time >= 10e-9) & (time < 10.05e-9)] = 3
    code[time >= 20e-9] = 2
    assert [c for c, _, _ in deskew.code_intervals(time, code, 1e-9)] == [0, 1, 2]


# figures from synthetic waves
def test_known_table_is_recovered():
    result = deskew.figures(ramp(TABLE, TABLE + 3e-12), top=3)
    assert np.allclose(result["delay_ck_up"], TABLE, atol=0.05e-12)
    assert np.allclose(result["delay_ckb_up"], TABLE + 3e-12, atol=0.05e-12)
    assert result["range"] == pytest.approx(20e-12, abs=0.05e-12)
    assert result["max_step"] == pytest.approx(7e-12, abs=0.05e-12)
    assert result["min_step"] == pytest.approx(6e-12, abs=0.05e-12)
    assert result["lost_edges_ck"] + result["added_edges_ck"] == 0
    assert result["lost_edges_ckb"] + result["added_edges_ckb"] == 0
    assert result["return_difference"] < 0.05e-12
    assert result["duty_min"] == pytest.approx(0.5, abs=1e-3)
    assert result["skew_max"] == pytest.approx(3e-12, abs=0.05e-12)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-4)


def test_edges_soon_after_a_step_are_not_read():
    result = deskew.figures(ramp(TABLE, TABLE, settle=(0.5e-9, 5e-12)), top=3)
    assert np.allclose(result["delay_ck_up"], TABLE, atol=0.05e-12)
    assert result["settled_spread"] < 0.05e-12


def test_unsettled_edge_inside_the_guard_shows_in_the_spread():
    result = deskew.figures(ramp(TABLE, TABLE, settle=(1.0e-9, 5e-12)), top=3)
    assert result["settled_spread"] == pytest.approx(5e-12, abs=0.05e-12)
    assert result["min_step"] == pytest.approx(6e-12, abs=0.05e-12)


def test_last_clock_edge_is_not_read():
    waves = ramp(TABLE, TABLE)
    # the clock's last rising edge leaves the line 12 ps late, as a lone edge did at ss
    rises = deskew.waves.crossings(waves["time"], waves["ck_d"], SUPPLY / 2, +1)
    late = rises[-1]
    waves["ck_d"] = np.where(waves["time"] >= late - EDGE, np.interp(waves["time"] - 12e-12, waves["time"], waves["ck_d"]),
                             waves["ck_d"])
    result = deskew.figures(waves, top=3)
    print(f"last edge 12 ps late: min step {result['min_step'] * 1e12:.2f} ps")
    assert result["min_step"] == pytest.approx(6e-12, abs=0.5e-12)
    assert result["return_difference"] < 0.5e-12


def test_swapped_weights_give_a_negative_step():
    swapped = np.array([1000e-12, 1014e-12, 1007e-12, 1021e-12])
    result = deskew.figures(ramp(swapped, swapped), top=3)
    assert result["min_step"] == pytest.approx(-7e-12, abs=0.05e-12)
    assert result["max_step"] == pytest.approx(14e-12, abs=0.05e-12)


@pytest.mark.parametrize("ck_range, ckb_range", [(20e-12, 12e-12), (12e-12, 20e-12)])
def test_range_is_the_smaller_phase_in_both_orders(ck_range, ckb_range):
    ck = 1e-9 + np.array([0, 1, 2, 3]) * ck_range / 3
    ckb = 1e-9 + np.array([0, 1, 2, 3]) * ckb_range / 3
    result = deskew.figures(ramp(ck, ckb), top=3)
    assert result["range"] == pytest.approx(12e-12, abs=0.05e-12)
    assert result["max_step"] == pytest.approx(20e-12 / 3, abs=0.05e-12)


def test_code_zero_after_the_way_down_is_compared():
    result = deskew.figures(ramp(TABLE, TABLE, back_shift=10e-12), top=3)
    assert result["return_difference"] == pytest.approx(10e-12, abs=0.05e-12)
    assert result["min_step"] == pytest.approx(6e-12, abs=0.05e-12)


def test_return_is_judged_in_both_directions():
    result = deskew.figures(ramp(TABLE, TABLE, back_shift=-4e-12), top=3)
    assert result["return_difference"] == pytest.approx(4e-12, abs=0.05e-12)


def test_code_zero_held_too_briefly_fails():
    with pytest.raises(ValueError, match="no settled edge at code 0"):
        deskew.figures(ramp(TABLE, TABLE, hold=0.6e-9), top=3)


def test_lost_edge_on_the_way_down_is_counted():
    waves = ramp(TABLE, TABLE)
    rises = deskew.waves.crossings(waves["time"], waves["ck_d"], SUPPLY / 2, +1)
    count = len(deskew.waves.crossings(waves["time"], waves["ck_tree"], SUPPLY / 2, +1))
    way_down = START + 3 * WORD + 0.5e-9
    drop = int(np.searchsorted(rises, way_down))
    result = deskew.figures(ramp(TABLE, TABLE, drop=drop), top=3)
    assert rises[drop] < START + 3 * WORD + 2 * DOWN + 2e-9 < rises[-1]
    assert (result["lost_edges_ck"], result["added_edges_ck"], result["input_edges_ck"]) == (1, 0, count)


def test_lost_edge_in_the_ramp_is_counted():
    result = deskew.figures(ramp(TABLE, TABLE, drop=8), top=3)
    assert (result["lost_edges_ck"], result["added_edges_ck"]) == (1, 0)
    assert (result["lost_edges_ckb"], result["added_edges_ckb"]) == (0, 0)


def test_added_edge_in_the_ramp_is_counted():
    result = deskew.figures(ramp(TABLE, TABLE, glitch=8.95e-9), top=3)
    assert (result["lost_edges_ck"], result["added_edges_ck"]) == (0, 1)


def test_wrong_code_sequence_fails():
    with pytest.raises(ValueError, match="not the ramp"):
        deskew.figures(ramp(TABLE, TABLE, codes=[0, 1, 3, 2, 1, 0], top=3), top=3)


def test_stopped_clock_fails():
    waves = ramp(TABLE, TABLE)
    waves["ck_tree"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="did not run"):
        deskew.figures(waves, top=3)


# the script that signoff runs after the deck
def run_script(folder, arguments=("--top", "127")):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/deskew_figures.py"), *arguments], env=environment,
                          capture_output=True, text=True)


def test_script_fails_without_its_top_code(tmp_path):
    shutil.copy(CASES / "wrdata_good.txt", tmp_path / "deskew_waves.txt")
    result = run_script(tmp_path, arguments=())
    assert result.returncode != 0 and "range_ps" not in result.stdout and "--top" in result.stderr


def test_script_fails_without_waves(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0 and "range_ps" not in result.stdout


def test_script_fails_on_garbled_waves(tmp_path):
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "deskew_waves.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0 and "range_ps" not in result.stdout


def test_script_fails_on_missing_vectors(tmp_path):
    shutil.copy(CASES / "wrdata_good.txt", tmp_path / "deskew_waves.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0 and "no vector" in result.stdout
