# Block simulation parser and fit tests
import numpy as np
import pytest

from model import blocks
from measure import waves

VDD = 1.8


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def square(time, delay, high_time=0.5e-9, period=1e-9, edge=40e-12, invert=False):
    """Clock of the given period, crossing mid-rail upward at delay + k*period, with linear edges."""
    phase = np.mod(time - delay, period)
    value = np.select(
        [phase < edge / 2, phase < high_time - edge / 2, phase < high_time + edge / 2, phase < period - edge / 2],
        [0.5 + phase / edge, 1.0, 0.5 - (phase - high_time) / edge, 0.0],
        0.5 + (phase - period) / edge)
    value = VDD * value
    return VDD - value if invert else value


# Trim fit
def test_trim_step_known_slope_in_both_orders():
    codes = np.array([0, 16, 31, 32, 48, 63])
    offsets = 0.002 - (codes - 32) * 1.5e-3
    assert blocks.fit_trim_step(codes, offsets) == pytest.approx(1.5e-3, rel=1e-9)
    assert blocks.fit_trim_step(codes[::-1], offsets[::-1]) == pytest.approx(1.5e-3, rel=1e-9)


def test_trim_step_sign_follows_the_offset():
    codes = np.array([0, 32, 63])
    assert blocks.fit_trim_step(codes, (codes - 32) * 1e-3) == pytest.approx(-1e-3)


def test_trim_step_needs_two_codes():
    with pytest.raises(blocks.BlockError):
        blocks.fit_trim_step([32], [0.001])
    with pytest.raises(blocks.BlockError):
        blocks.fit_trim_step([5, 5], [0.001, 0.002])


def test_trim_thresholds_from_a_dithering_search():
    starts = [0.0, 20e-9, 40e-9]
    time = np.arange(0, 40e-9, 5e-12)
    ck = square(time, 0.2e-9)
    edges = waves.crossings(time, ck, VDD / 2, +1)
    # the input dithers 0.3 mV around 12 mV, then around -3 mV
    differential = np.zeros_like(time)
    q = np.zeros_like(time)
    for index, edge in enumerate(edges):
        centre = 12e-3 if edge < 20e-9 else -3e-3
        sign = 1 if index % 2 else -1
        span = (time >= edge - 0.5e-9) & (time < edge + 0.5e-9)
        differential[span] = centre + sign * 0.15e-3
        q[(time >= edge + 0.2e-9) & (time < edge + 1.2e-9)] = VDD if sign > 0 else 0
    found = blocks.trim_thresholds(time, ck, q, differential, VDD, starts, average=6)
    assert found == pytest.approx([12e-3, -3e-3], abs=0.02e-3)


def test_trim_thresholds_fail_when_decisions_never_change():
    starts = [0.0, 20e-9]
    time = np.arange(0, 20e-9, 5e-12)
    ck = square(time, 0.2e-9)
    with pytest.raises(blocks.BlockError, match="never changed"):
        blocks.trim_thresholds(time, ck, np.full_like(time, VDD), np.full_like(time, 0.05), VDD, starts, average=6)


def test_trim_thresholds_fail_while_still_moving():
    starts = [0.0, 20e-9]
    time = np.arange(0, 20e-9, 5e-12)
    ck = square(time, 0.2e-9)
    q = square(time, 0.4e-9, high_time=1e-9, period=2e-9)
    with pytest.raises(blocks.BlockError, match="still moving"):
        blocks.trim_thresholds(time, ck, q, time * 5e5, VDD, starts, average=6)  # 0.5 mV a ns, 1.5 mV between halves


def test_trim_thresholds_hold_each_window_to_its_own_limit():
    starts = [0.0, 20e-9]
    time = np.arange(0, 20e-9, 5e-12)
    ck = square(time, 0.2e-9)
    q = square(time, 0.4e-9, high_time=1e-9, period=2e-9)
    # 1.5 mV between halves: within a coarse window's limit, not a fine one's
    blocks.trim_thresholds(time, ck, q, time * 5e5, VDD, starts, average=6, limits=[blocks.SETTLED_COARSE])
    with pytest.raises(blocks.BlockError, match="still moving"):
        blocks.trim_thresholds(time, ck, q, time * 5e5, VDD, starts, average=6, limits=[blocks.SETTLED])
    with pytest.raises(blocks.BlockError, match="settling limits"):
        blocks.trim_thresholds(time, ck, q, time * 5e5, VDD, starts, average=6, limits=[])


def test_trim_thresholds_read_each_window_its_own_limit():
    """Two windows moving 1.5 mV between halves: each fails only where its own limit is the fine one."""
    starts = [0.0, 20e-9, 40e-9]
    time = np.arange(0, 40e-9, 5e-12)
    ck = square(time, 0.2e-9)
    q = square(time, 0.4e-9, high_time=1e-9, period=2e-9)
    moving = time * 5e5
    coarse, fine = blocks.SETTLED_COARSE, blocks.SETTLED
    assert len(blocks.trim_thresholds(time, ck, q, moving, VDD, starts, average=6, limits=[coarse, coarse])) == 2
    with pytest.raises(blocks.BlockError, match="trim window 1: threshold still moving"):
        blocks.trim_thresholds(time, ck, q, moving, VDD, starts, average=6, limits=[coarse, fine])
    with pytest.raises(blocks.BlockError, match="trim window 0: threshold still moving"):
        blocks.trim_thresholds(time, ck, q, moving, VDD, starts, average=6, limits=[fine, coarse])


def test_settling_limits_follow_the_windows():
    limits = blocks.settling_limits()
    codes = blocks.calibration_codes()
    assert len(limits) == len(codes) == len(blocks.trim_windows()) - 1
    assert limits[:len(blocks.TRIM_CODES)] == [blocks.SETTLED] * len(blocks.TRIM_CODES)
    assert limits[len(blocks.TRIM_CODES):] == [blocks.SETTLED_COARSE] * len(blocks.COARSE_CODES)
    assert blocks.SETTLED < blocks.SETTLED_COARSE


def test_trim_thresholds_take_the_middle_of_a_band():
    starts = [0.0, 40e-9]
    time = np.arange(0, 40e-9, 5e-12)
    ck = square(time, 0.2e-9)
    edges = waves.crossings(time, ck, VDD / 2, +1)
    # the search climbs 1 mV a cycle from 2 to 6 mV, stays a cycle and falls back: its mean is 4.33 mV, its middle 4
    levels = [2e-3 + 1e-3 * min(index % 6, 4) for index in range(len(edges))]
    differential = np.zeros_like(time)
    q = np.zeros_like(time)
    for edge, level in zip(edges, levels):
        differential[(time >= edge - 0.5e-9) & (time < edge + 0.5e-9)] = level
        q[(time >= edge + 0.2e-9) & (time < edge + 1.2e-9)] = VDD if level > 5.5e-3 else 0
    found = blocks.trim_thresholds(time, ck, q, differential, VDD, starts, average=12)
    assert found == pytest.approx([4e-3], abs=0.02e-3)


def test_trim_thresholds_accept_a_slow_creep():
    starts = [0.0, 20e-9]
    time = np.arange(0, 20e-9, 5e-12)
    ck = square(time, 0.2e-9)
    q = square(time, 0.4e-9, high_time=1e-9, period=2e-9)
    thresholds = blocks.trim_thresholds(time, ck, q, time * 1e5, VDD, starts, average=6)  # 0.3 mV between halves
    assert thresholds[0] == pytest.approx(1.65e-3, abs=0.1e-3)


# Decision time
def decision_waves(q_rise, qb_fall, q_fall, qb_rise):
    time = np.arange(0, 6.2e-9, 1e-12)
    ck = square(time, 0.2e-9)
    edges = waves.crossings(time, ck, VDD / 2, +1)
    q = np.full_like(time, VDD)
    qb = np.zeros_like(time)
    inputs = [1 if k % 2 == 0 else -1 for k in range(len(edges))]
    for index, edge in enumerate(edges[1:], start=1):
        if inputs[index] > 0:
            q = np.where(time > edge + q_rise, VDD, q)
            qb = np.where(time > edge + qb_fall, 0, qb)
        else:
            q = np.where(time > edge + q_fall, 0, q)
            qb = np.where(time > edge + qb_rise, VDD, qb)
    return time, ck, q, qb, inputs


def test_decision_takes_the_later_output_and_the_worst_kind():
    time, ck, q, qb, inputs = decision_waves(200e-12, 180e-12, 150e-12, 170e-12)
    found = blocks.decision_times(time, ck, q, qb, VDD, inputs)
    assert np.mean(found["rise"]) == pytest.approx(200e-12, abs=2e-12)
    assert np.mean(found["fall"]) == pytest.approx(170e-12, abs=2e-12)
    assert blocks.worst(np.mean(found["rise"]), np.mean(found["fall"])) == pytest.approx(200e-12, abs=2e-12)
    assert blocks.worst(np.mean(found["fall"]), np.mean(found["rise"])) == pytest.approx(200e-12, abs=2e-12)


def test_decision_fails_when_q_does_not_follow():
    time, ck, _, _, inputs = decision_waves(200e-12, 180e-12, 150e-12, 170e-12)
    with pytest.raises(blocks.BlockError):
        blocks.decision_times(time, ck, np.full_like(time, VDD), np.zeros_like(time), VDD, inputs)


def test_decision_skips_the_edges_before_the_first_timed_one():
    time, ck, q, qb, inputs = decision_waves(200e-12, 180e-12, 150e-12, 170e-12)
    # q and qb hold their start for the first two decisions, as a chain still settling would
    held = time < 2.2e-9
    q = np.where(held, VDD, q)
    qb = np.where(held, 0, qb)
    with pytest.raises(blocks.BlockError):
        blocks.decision_times(time, ck, q, qb, VDD, inputs)
    found = blocks.decision_times(time, ck, q, qb, VDD, inputs, first_edge=3)
    assert np.mean(found["rise"]) == pytest.approx(200e-12, abs=2e-12)
    assert np.mean(found["fall"]) == pytest.approx(170e-12, abs=2e-12)


# Coarse trim of rx_s2d
def test_coarse_units_are_sign_and_magnitude():
    assert [blocks.coarse_units(code) for code in (0, 1, 14, 15, 16, 17, 31)] == [-15, -14, -1, 0, 0, 1, 15]
    for code in (-1, 32):
        with pytest.raises(blocks.BlockError):
            blocks.coarse_units(code)


def test_coarse_step_over_thirty_units():
    assert blocks.fit_coarse_step([0, 31], [0.27, -0.24]) == pytest.approx(0.017, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.fit_coarse_step([0, 31], [-0.24, 0.27])
    with pytest.raises(blocks.BlockError):
        blocks.fit_coarse_step([31, 0], [-0.24, 0.27])
    with pytest.raises(blocks.BlockError):
        blocks.fit_coarse_step([0], [0.27])


# Impedance and grids
def test_impedance_of_a_known_rc(tmp_path):
    frequency = blocks.frequency_grid()
    resistance, capacitance = 1000.0, 1e-12
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    write_table(tmp_path / "rc.txt", {"frequency": frequency, "z_real": impedance.real, "z_imag": impedance.imag})
    read = blocks.read_complex(tmp_path / "rc.txt", "z_real", "z_imag")
    corner = 1 / (2 * np.pi * resistance * capacitance)
    assert blocks.complex_at(read, corner) == pytest.approx([500, -500], rel=2e-3)
    assert abs(read[0]) == pytest.approx(resistance, rel=1e-3)


def test_frequency_grid_matches_the_ac_and_noise_sweeps():
    grid = blocks.frequency_grid()
    assert len(grid) == 251
    assert grid[0] == pytest.approx(1e6) and grid[-1] == pytest.approx(1e11)
    assert grid[1] == pytest.approx(1.04712855e6, rel=1e-8)


def test_wrong_grid_fails(tmp_path):
    frequency = np.geomspace(1e6, 2e10, 431)
    write_table(tmp_path / "z.txt", {"frequency": frequency, "z_real": frequency * 0, "z_imag": frequency * 0})
    with pytest.raises(blocks.BlockError, match="grid"):
        blocks.read_complex(tmp_path / "z.txt", "z_real", "z_imag")


def test_missing_column_and_file_fail(tmp_path):
    frequency = blocks.frequency_grid()
    write_table(tmp_path / "z.txt", {"frequency": frequency, "z_real": frequency * 0})
    with pytest.raises(blocks.BlockError, match="z_imag"):
        blocks.read_complex(tmp_path / "z.txt", "z_real", "z_imag")
    with pytest.raises(OSError):
        blocks.read_complex(tmp_path / "absent.txt", "z_real", "z_imag")


def test_truncated_table_fails(tmp_path):
    frequency = blocks.frequency_grid()
    write_table(tmp_path / "z.txt", {"frequency": frequency, "z_real": frequency, "z_imag": frequency})
    text = (tmp_path / "z.txt").read_text().splitlines()
    text[5] = " ".join(text[5].split()[:2])
    (tmp_path / "z.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        blocks.read_complex(tmp_path / "z.txt", "z_real", "z_imag")


# Noise
def test_white_noise_integrates_to_density_times_root_band():
    frequency = blocks.frequency_grid()
    density = np.full_like(frequency, 2e-12)
    assert blocks.integrate_density(frequency, density, 1.5e9) == pytest.approx(2e-12 * np.sqrt(1.5e9 - 1e6), rel=1e-9)


def test_noise_band_outside_the_sweep_fails():
    with pytest.raises(blocks.BlockError):
        blocks.integrate_density(blocks.frequency_grid(), np.ones(251), 1e12)


# ngspice output
def test_figures_read_and_checked():
    text = "noise\nblocks: offset_v = 0.0160952\nblocks: pad_v = 8.95e-01\n"
    assert blocks.read_figures(text, ["offset_v", "pad_v"]) == {"offset_v": 0.0160952, "pad_v": 0.895}


@pytest.mark.parametrize("text", ["blocks: offset_v = 0.01\n",
                                  "blocks: offset_v = 0.01\nblocks: pad_v = garbage\n",
                                  "blocks: offset_v = 0.01\nblocks: pad_v = nan\n",
                                  "blocks: offset_v = 0.01\nblocks: offset_v = 0.02\nblocks: pad_v = 1\n",
                                  ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(text, ["offset_v", "pad_v"])


@pytest.mark.parametrize("log", ["Error: no such vector inoise_spectrum\n",
                                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
                                 "tran simulation(s) aborted\n",
                                 "Error on line 12 : could not find a valid modelname\n"])
def test_ngspice_errors_fail(log):
    with pytest.raises(blocks.BlockError):
        blocks.check_log("Note: Simulation executed\n" + log, 0)


def test_ngspice_exit_code_fails():
    with pytest.raises(blocks.BlockError):
        blocks.check_log("all fine\n", 1)
    blocks.check_log("Warning: xesd.xup.xd1:pdiode: IKR too small - model effect disabled!\n", 0)


# Clock chain
def test_chain_walks_back_through_an_inverting_stage():
    time = np.arange(0, 12e-9, 2e-12)
    ck1g = square(time, 0.6e-9)
    middle = square(time, 0.6e-9 + 0.35e-9, invert=True)        # falls 350 ps after ck1g rises
    ck_d = square(time, 0.6e-9 + 0.35e-9 + 0.5e-9 + 0.8e-9)       # rises 800 ps after middle rises
    chains = blocks.chain_delays(time, [(ck1g, +1), (middle, +1), (ck_d, +1)], VDD, (5e-9, 11e-9))
    assert len(chains) >= 5
    assert [c[-1] - c[0] for c in chains] == pytest.approx([1.65e-9] * len(chains), abs=1e-12)


def test_chain_edge_sense_decides_the_answer():
    time = np.arange(0, 12e-9, 2e-12)
    ck1g = square(time, 0.6e-9)
    middle = square(time, 0.6e-9 + 0.7e-9)
    ck_d = square(time, 0.6e-9 + 1.4e-9)
    right = blocks.chain_delays(time, [(ck1g, +1), (middle, +1), (ck_d, +1)], VDD, (5e-9, 11e-9))
    wrong = blocks.chain_delays(time, [(ck1g, +1), (middle, -1), (ck_d, +1)], VDD, (5e-9, 11e-9))
    assert [c[-1] - c[0] for c in right] == pytest.approx([1.4e-9] * len(right), abs=1e-12)
    assert [c[-1] - c[0] for c in wrong] == pytest.approx([0.4e-9] * len(wrong), abs=1e-12)


def test_chain_launch_is_the_rising_edge_before_a_falling_one():
    time = np.arange(0, 12e-9, 2e-12)
    ck1g = square(time, 0.6e-9)
    ck_d = square(time, 0.6e-9 + 0.5e-9 + 0.7e-9, invert=False)  # rises 700 ps after ck1g falls
    chains = blocks.chain_delays(time, [(ck1g, -1), (ck_d, +1)], VDD, (5e-9, 11e-9))
    assert [c[-1] - c[0] for c in chains] == pytest.approx([1.2e-9] * len(chains), abs=1e-12)


def test_chain_fails_without_a_preceding_edge():
    time = np.arange(0, 12e-9, 2e-12)
    ck_d = square(time, 0.6e-9)
    with pytest.raises(blocks.BlockError):
        blocks.chain_delays(time, [(np.zeros_like(time), +1), (ck_d, +1)], VDD, (5e-9, 11e-9))


# Launch edge
def test_launch_edge_checks_the_data_timing():
    time = np.arange(0, 8e-9, 2e-12)
    ck1g = square(time, 0.63e-9)
    assert blocks.launch_edge(time, ck1g, VDD, 3.38e-9, 3.88e-9) == pytest.approx(3.63e-9, abs=2e-12)
    with pytest.raises(blocks.BlockError):
        blocks.launch_edge(time, ck1g, VDD, 3.7e-9, 4.2e-9)       # d0 while ck1g is high
    with pytest.raises(blocks.BlockError):
        blocks.launch_edge(time, ck1g, VDD, 3.38e-9, 4.3e-9)      # d1 after ck1g fell


def test_rounding_keeps_seven_digits_and_structure():
    assert blocks.rounded({"a": [1.234567891e-12, 3], "b": "x"}) == {"a": [1.234568e-12, 3], "b": "x"}


# Receiver and rx_s2d's transfer
def test_receiver_deck_writes_the_ctle_output_at_every_code(tmp_path):
    deck = blocks.receiver_deck(tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    print("receiver deck: v(out) beside the slicer input, and its level at each code")
    assert deck.count("let zc_real = real(v(out))") == len(blocks.CTLE_CODES)
    for code in blocks.CTLE_CODES:
        assert f"wrdata receiver_code{code}.txt zt_real zt_imag zin_real zin_imag zc_real zc_imag" in deck
        assert f"ctle_output_code{code}_v = $&level" in deck
    assert "xs2d out cal vdd 0 0 0 0 slicer_n slicer_p vdd 0 rx_s2d" in deck


def test_transfer_deck_sweeps_rx_s2d_in_mission_mode(tmp_path):
    deck = blocks.transfer_deck(tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    print("transfer deck: cal 0, coarse 16, crossed outputs, input swept over the rails in 2 mV steps")
    assert "vcal cal 0 dc 0" in deck
    assert "xs2d in cal vdd 0 0 0 0 slicer_n slicer_p vdd 0 rx_s2d" in deck
    assert f"dc vin 0 {VDD:g} 0.002" in deck
    assert "let differential = v(slicer_p) - v(slicer_n)" in deck


def write_receiver(folder, to_slicer, to_ctle):
    """Receiver deck output with flat transimpedances per code, input impedance 50 ohm, white noise."""
    frequency = blocks.frequency_grid()
    flat = np.ones_like(frequency)
    for code in blocks.CTLE_CODES:
        write_table(folder / f"receiver_code{code}.txt",
                    {"frequency": frequency, "zt_real": to_slicer[code] * flat, "zt_imag": 0 * flat,
                     "zin_real": 50 * flat, "zin_imag": 0 * flat, "zc_real": to_ctle[code] * flat,
                     "zc_imag": 0 * flat})
    for name in ("receiver_noise.txt", "receiver_calibration_noise.txt"):
        write_table(folder / name, {"frequency": frequency, "inoise_spectrum": 1e-12 * flat,
                                    "onoise_spectrum": 1e-9 * flat})


def receiver_text(levels, offset=0.0035):
    lines = [f"blocks: offset_v = {offset}", "blocks: common_v = 0.9", "blocks: pad_v = 0.9", "blocks: receiver_done = 1"]
    lines += [f"blocks: ctle_output_code{code}_v = {level}" for code, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


def test_receiver_reads_the_ctle_output_apart_from_the_slicer_input(tmp_path):
    to_slicer = [700.0 + 10 * code for code in blocks.CTLE_CODES]
    to_ctle = [-180.0 - code for code in blocks.CTLE_CODES]
    write_receiver(tmp_path, to_slicer, to_ctle)
    levels = [0.898 - 0.0001 * code for code in blocks.CTLE_CODES]
    receiver = blocks.analyse_receiver(tmp_path, receiver_text(levels))
    print(f"code 3: {receiver['transimpedance']['3']['real_ohm'][0]} ohm to the slicer, "
          f"{receiver['transimpedance_ctle']['3']['real_ohm'][0]} ohm to the CTLE output, level "
          f"{receiver['ctle_output_v']['3']} V")
    for code in blocks.CTLE_CODES:
        assert receiver["transimpedance"][str(code)]["real_ohm"][0] == pytest.approx(to_slicer[code])
        assert receiver["transimpedance_ctle"][str(code)]["real_ohm"][0] == pytest.approx(to_ctle[code])
        assert receiver["ctle_output_v"][str(code)] == pytest.approx(levels[code])
    with pytest.raises(blocks.BlockError, match="ctle_output_code7_v"):
        blocks.analyse_receiver(tmp_path, receiver_text(levels[:7]))


# A limiter of slope -4 at 0.9 V, saturating at +1.2 V below and -1.5 V above, through an offset of 3.5 mV
TRANSFER_LEVEL, TRANSFER_GAIN, TRANSFER_OFFSET = 0.9, -4.0, 0.0035


def limiter(level):
    swing = TRANSFER_GAIN * (np.asarray(level) - TRANSFER_LEVEL)
    return TRANSFER_OFFSET + np.where(swing >= 0, 1.2 * np.tanh(swing / 1.2), 1.5 * np.tanh(swing / 1.5))


def transfer_case(tmp_path, output=limiter, stop=VDD, gain=TRANSFER_GAIN, offset=TRANSFER_OFFSET):
    """Sweep file and receiver figures for analyse_transfer, each code's level 1 mV apart, code 7's at the limiter's
    middle."""
    level = np.arange(0, stop + 1e-3, blocks.TRANSFER_STEP)
    write_table(tmp_path / "s2d_transfer.txt", {"v-sweep": level, "v(in)": level, "differential": output(level)})
    levels = {str(code): TRANSFER_LEVEL + 1e-3 * (7 - code) for code in blocks.CTLE_CODES}
    flat = [1.0] * 3
    receiver = {"ctle_output_v": levels, "offset_v": offset,
                "transimpedance": {code: {"real_ohm": [-200 * gain] * 3, "imag_ohm": [0.0] * 3} for code in levels},
                "transimpedance_ctle": {code: {"real_ohm": [-200.0 * value for value in flat], "imag_ohm": [0.0] * 3}
                                        for code in levels}}
    return blocks.analyse_transfer(tmp_path, "blocks: transfer_done = 1\n", receiver, VDD)


def test_transfer_of_a_known_limiter(tmp_path):
    transfer = transfer_case(tmp_path)
    print(f"limiter: gain {transfer['lane_small_signal_gain']:.4f} at {transfer['lane_quiescent_input_v']} V, "
          f"{len(transfer['input_v'])} points")
    assert transfer["lane_small_signal_gain"] == pytest.approx(TRANSFER_GAIN, rel=2e-3)
    assert transfer["lane_quiescent_input_v"] == pytest.approx(TRANSFER_LEVEL)
    assert transfer["quiescent_input_v"]["0"] == pytest.approx(TRANSFER_LEVEL + 7e-3)
    assert transfer["small_signal_gain"]["0"] == pytest.approx(TRANSFER_GAIN, rel=2e-3)
    assert transfer["output_v"][0] == pytest.approx(limiter(0.0)) and transfer["output_v"][-1] == pytest.approx(limiter(VDD))
    assert transfer["lane_code"] == blocks.LANE_CTLE_CODE


@pytest.mark.parametrize("damage", ["offset", "half gain", "twice the gain", "swapped sign", "short sweep",
                                    "not monotonic", "not finished"])
def test_transfer_that_disagrees_or_is_garbled_fails(tmp_path, damage):
    options = {}
    if damage == "offset":
        options["offset"] = TRANSFER_OFFSET + 5e-3
    elif damage == "half gain":
        options["gain"] = TRANSFER_GAIN / 2
    elif damage == "twice the gain":
        options["gain"] = TRANSFER_GAIN * 2
    elif damage == "swapped sign":
        options["gain"] = -TRANSFER_GAIN
    elif damage == "short sweep":
        options["stop"] = 1.2
    elif damage == "not monotonic":
        options["output"] = lambda level: limiter(level) + 0.05 * (np.abs(level - 1.6) < 0.01)
    if damage == "not finished":
        level = np.arange(0, VDD + 1e-3, blocks.TRANSFER_STEP)
        write_table(tmp_path / "s2d_transfer.txt", {"v-sweep": level, "v(in)": level, "differential": limiter(level)})
        with pytest.raises(blocks.BlockError, match="transfer_done"):
            blocks.analyse_transfer(tmp_path, "", {}, VDD)
        return
    with pytest.raises(blocks.BlockError) as error:
        transfer_case(tmp_path, **options)
    print(f"{damage}: {error.value}")


# Committed parameter files
REQUIRED = {
    "driver": ["launch_s", "step_time_s", "step_open_v", "frequency_hz", "impedance_real_ohm", "impedance_imag_ohm"],
    "receiver": ["frequency_hz", "input_impedance_real_ohm", "input_impedance_imag_ohm", "transimpedance", "offset_v",
                 "noise_input_a_per_rthz", "transimpedance_ctle", "ctle_output_v"],
    "s2d": ["input_v", "output_v", "definition", "quiescent_input_v", "small_signal_gain", "lane_quiescent_input_v",
            "lane_small_signal_gain"],
    "slicer": ["trim_codes", "offset_v", "trim_step_v", "decision_s"],
    "clock": ["delay_codes", "ck_d_rise_s", "delay_step_s"],
}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameters_hold_every_key(corner):
    import json
    from pathlib import Path
    parameters = json.loads((Path(__file__).parent / f"cases/parameters_{corner}.json").read_text())
    assert next(iter(parameters)) == "generated" and corner in parameters["generated"]
    assert parameters["corner"] == corner and "schematic" in parameters["made_by"]
    for block, keys in REQUIRED.items():
        for key in keys:
            assert key in parameters[block], f"{block}.{key}"
    receiver, driver = parameters["receiver"], parameters["driver"]
    count = len(receiver["frequency_hz"])
    assert sorted(receiver["transimpedance"]) == [str(code) for code in range(8)]
    for code, value in receiver["transimpedance"].items():
        assert len(value["real_ohm"]) == len(value["imag_ohm"]) == count
        assert value["real_ohm"][0] > 200, f"code {code}: a pad current into the pad must give a positive slicer input"
    assert len(receiver["noise_input_a_per_rthz"]) == count == len(driver["impedance_real_ohm"])
    assert len(driver["step_time_s"]) == len(driver["step_open_v"])
    assert driver["step_open_v"][0] < 0.05 and driver["step_open_v"][-1] > 0.97 * parameters["vdd"]
    assert parameters["slicer"]["trim_step_v"] > 0
    assert {0, 16, 31, 32, 48, 63} <= set(parameters["slicer"]["trim_codes"])
    assert parameters["clock"]["delay_codes"] == [0, 32, 64, 96, 127]
    assert parameters["clock"]["delay_step_s"] > 0
    transfer = parameters["s2d"]
    assert transfer["input_v"][0] == pytest.approx(0) and transfer["input_v"][-1] == pytest.approx(parameters["vdd"])
    assert transfer["lane_small_signal_gain"] < -1, "rx_s2d inverts from its input to the crossed slicer inputs"
    # every consistency check of the link model's loader
    from model.link import load_parameters
    loaded = load_parameters(parameters)
    print(f"{corner}: rx_s2d gain {transfer['lane_small_signal_gain']:.2f} at {transfer['lane_quiescent_input_v']} V, "
          f"output at that level {loaded.transfer.at(transfer['lane_quiescent_input_v']) * 1e3:.2f} mV, offset "
          f"{receiver['offset_v'] * 1e3:.2f} mV")


def test_clock_deck_takes_the_ctle_code(tmp_path):
    deck = blocks.clock_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "channel.sp", VDD,
                             ctle_code=5)
    levels = {line.split()[0]: float(line.split()[-1]) for line in deck.splitlines() if line.startswith("vctle")}
    assert levels == {"vctle0": VDD, "vctle1": 0.0, "vctle2": VDD}


def test_swing_of_a_known_clock_only_inside_its_window():
    time = np.linspace(0, 20e-9, 20001)
    clock = 0.9 + 0.05 * np.sin(2 * np.pi * 1e9 * time)
    clock[time < 5e-9] += 0.4 * np.sin(2 * np.pi * 1e9 * time[time < 5e-9])
    assert blocks.swing(time, clock, 10e-9, 20e-9) == pytest.approx(0.100, rel=1e-3)
    assert blocks.swing(time, clock, 0.0, 4e-9) == pytest.approx(0.900, rel=1e-3)


def test_swing_needs_a_period_of_samples():
    time = np.linspace(0, 20e-9, 20001)
    with pytest.raises(blocks.BlockError):
        blocks.swing(time, np.zeros_like(time), 10e-9, 10.5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.swing(time, np.zeros_like(time), 30e-9, 40e-9)


def test_chain_first_stage_longer_than_a_period_needs_its_minimum():
    time = np.arange(0, 14e-9, 2e-12)
    ck1g = square(time, 0.6e-9)
    middle = square(time, 0.6e-9 + 1.2e-9)                          # rises 1.2 ns after ck1g rises
    ck_d = square(time, 0.6e-9 + 1.2e-9 + 0.3e-9)
    probes = [(ck1g, +1), (middle, +1), (ck_d, +1)]
    long = blocks.chain_delays(time, probes, VDD, (5e-9, 12e-9), first_minimum=0.3e-9)
    short = blocks.chain_delays(time, probes, VDD, (5e-9, 12e-9))
    assert [c[-1] - c[0] for c in long] == pytest.approx([1.5e-9] * len(long), abs=1e-12)
    assert [c[-1] - c[0] for c in short] == pytest.approx([0.5e-9] * len(short), abs=1e-12)


def test_chain_first_minimum_only_applies_to_the_first_stage():
    time = np.arange(0, 14e-9, 2e-12)
    ck1g = square(time, 0.6e-9)
    middle = square(time, 0.6e-9 + 0.5e-9)
    ck_d = square(time, 0.6e-9 + 0.5e-9 + 0.1e-9)                   # a last stage shorter than the minimum
    chains = blocks.chain_delays(time, [(ck1g, +1), (middle, +1), (ck_d, +1)], VDD, (5e-9, 12e-9),
                                 first_minimum=0.3e-9)
    assert [c[-1] - c[0] for c in chains] == pytest.approx([0.6e-9] * len(chains), abs=1e-12)


# View of the front end in the netlist
EXTRACTED_FRONT_END = """* stand-in for Magic's flat extraction
.subckt rx_frontend in out tia_out ctle2 ctle1 ctle0 vdd vss
X0 in xtia_gate vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=0.55
X1 tia_out xtia_gate vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=1
X2 tia_out xtia_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.26 pd=2.48 as=0.26 ps=2.48 w=0.9 l=0.35
X3 xtia_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
C0 tia_out vss 0.142f
C1 xtia_gate tia_out 0.031f
.ends
"""


def schematic_front_end():
    return "".join((blocks.ROOT / f"circuits/{name}.sp").read_text() for name in blocks.SCHEMATICS["rx_frontend"])


def test_front_end_view_of_an_extraction_and_of_the_schematic():
    assert blocks.front_end_view(EXTRACTED_FRONT_END) == "extracted"
    assert blocks.front_end_view(schematic_front_end()) == "schematic"


@pytest.mark.parametrize("text", [
    "",
    schematic_front_end().replace(".subckt rx_frontend", ".subckt rx_frontend_old"),
    EXTRACTED_FRONT_END.replace("C0 tia_out vss 0.142f\nC1 xtia_gate tia_out 0.031f\n", ""),
    EXTRACTED_FRONT_END.replace("X3 xtia_gate vss sky130_fd_pr__cap_mim_m3_1", "X3 xtia_gate vss rx_tia"),
    EXTRACTED_FRONT_END + EXTRACTED_FRONT_END,
    EXTRACTED_FRONT_END.replace(".ends\n", ""),
], ids=["empty", "missing", "no wiring", "own subcircuit", "twice", "no ends"])
def test_front_end_view_fails_on_anything_else(text):
    with pytest.raises(blocks.BlockError):
        blocks.front_end_view(text)


def test_measure_refuses_the_schematic_front_end_under_signoff(tmp_path):
    netlist = tmp_path / "cells.spice"
    files = [name for cell in blocks.LEAVES for name in blocks.SCHEMATICS.get(cell, [cell])]
    netlist.write_text("".join((blocks.ROOT / f"circuits/{name}.sp").read_text() for name in files))
    with pytest.raises(blocks.BlockError, match="schematic rx_frontend"):
        blocks.measure(tmp_path / "header.spice", netlist, tmp_path / "run", VDD, "tt")


def test_measure_refuses_a_netlist_without_the_front_end(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((blocks.ROOT / f"circuits/{name}.sp").read_text() for name in blocks.LEAVES
                               if name != "rx_frontend"))
    with pytest.raises(blocks.BlockError, match="lacks rx_frontend"):
        blocks.measure(tmp_path / "header.spice", netlist, tmp_path / "run", VDD, "tt")
