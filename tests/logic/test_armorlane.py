"""Logic bench cases."""
import json
import os
from pathlib import Path

import cocotb
import numpy as np

from cocotb.triggers import RisingEdge
from lane_bench import (ALIGN, CTLE, FRAMING, MISSION, PRBS, STATE_ALIGN, STATE_CLOCK, TIMEOUT, UI_S, WIRES,
                        FaultyWires, Lane, coarse_step_v, default_standin, eye_centres, fields, make_receiver,
                        model_source, receiver_source, slice_error_counts, write_json)

TRIM_STEP_V = 1.5e-3
# The fine trim's reach either side of code 32 on the stand-in's curve; the model's is a little wider
FINE_RANGE_V = 47e-3
COARSE_REACH_UNITS = 15


def skews_with_late_wire(seed, late_wire=6):
    """Each wire 0 to 15 bits late in a shuffled order, one wire a whole word more."""
    bits = np.random.default_rng(seed).permutation(WIRES).astype(float)
    bits[late_wire] += 16
    return bits * UI_S


def offsets(seed, spread_v=30e-3):
    return np.random.default_rng(seed + 7).uniform(-spread_v, spread_v, (WIRES, 2))


def coarse_unit_v(seed):
    """The coarse unit of the receiver that make_receiver gives a case, 10 mV on the stand-in."""
    return coarse_step_v(make_receiver(seed, standin=default_standin(seed)))


def fine_room_v(unit_v):
    """Slicer offsets either side that the fine trims still take after the coarse midpoint, with 5 mV to spare.

    The midpoint leaves each fine trim half the two slicers' difference plus up to one coarse unit, or one and a half
    where the two searches end either side of codes 15 and 16: 27 mV at the stand-in's 10 mV unit, 15 mV at the
    model's 18 mV."""
    return FINE_RANGE_V - 1.5 * unit_v - 5e-3


def common_offsets(seed, spread_v=100e-3):
    """rx_s2d's own offset of each wire, common to its two slicers."""
    return np.random.default_rng(seed + 8).uniform(-spread_v, spread_v, WIRES)


def flag_names(result):
    """The flags and failures a training ended with, by name."""
    names = [name for name in ("coarse_flags", "offset_flags", "window_flags", "align_flags") if result[name]]
    if result["timed_out"]:
        names.append(f"timed out in state {result['timeout_state']}")
    if not result["finished"]:
        names.append("not finished")
    return names


def finish(dut, lane, case, checks, details):
    """Log each check, record the case and fail it on any miss or any code moved too far."""
    checks["codes_move_one_step_per_word_clock"] = not lane.violations
    crossings = int(dut.crossing_violations.value) - lane.crossings_before
    checks["fifo_reads_clear_of_writes"] = crossings == 0
    details["fifo_crossing_violations"] = crossings
    details["step_violations"] = lane.violations[:10]
    details["model"] = receiver_source()
    details["cycles_250mhz"] = lane.cycles
    details["bench_python_s"] = round(lane.python_s, 2)
    for name, passed in checks.items():
        dut._log.info("%s: %s %s", case, name, "ok" if passed else "MISS")
    write_json(f"{case}.json", {"checks": checks, "details": details})
    missed = [name for name, passed in checks.items() if not passed]
    assert not missed, f"{case}: missed {missed}; details {details}"


@cocotb.test()
async def test_training_converges(dut):
    """Full training: every sampling point inside the model's eye, trims near the offsets, bus words intact."""
    seed = 11
    # Slicer offsets as wide as the fine trims take after the coarse midpoint, up to 30 mV either side
    step = coarse_unit_v(seed)
    spread = min(30e-3, fine_room_v(step))
    dut._log.info("coarse unit %.1f mV: slicer offsets up to %.1f mV either side", step * 1e3, spread * 1e3)
    receiver = make_receiver(seed, skew_s=skews_with_late_wire(seed), offsets_v=offsets(seed, spread),
                             common_offsets_v=common_offsets(seed), standin=default_standin(seed))
    lane = Lane(dut, receiver, trace=bool(os.environ.get("ARMORLANE_TRACE")))
    await lane.reset(phases_ps=[(w * 250 + 37) % 4000 for w in range(WIRES)])
    lane.start(cocotb)
    result = await lane.train()
    dut._log.info("training: %s", {k: result[k] for k in ("done", "timed_out", "delay", "trims", "coarse")})

    # a code in the eye of any UI samples its own bit; the bus check below shows the word order held
    inside = [receiver.inside_eye(wire, result["delay"][wire]) for wire in range(WIRES)]
    checks = {"done": result["done"] and not result["timed_out"],
              "no_flags": not (result["offset_flags"] or result["coarse_flags"] or result["window_flags"]
                               or result["align_flags"]),
              "sampling_points_inside_eye": all(inside)}
    details = {"result": result, "eye_codes": [receiver.eye_codes(w) for w in range(WIRES)],
               "coarse_step_mv": step * 1e3, "slicer_offset_spread_mv": spread * 1e3}

    # Offset left after the trims: on the stand-in's trim curve within two steps; on the model within the project's
    # 12 mV row for the mission path, from the eye's centre, which the PRBS7 mean (1/127 of the swing) moves
    # The wire's offset after the coarse code alone, the mean of its two slicers, is what the midpoint of the two
    # searches leaves: up to one and a half units, more the low-passed level's wander about the eye's centre, about
    # 0.5 mV on the stand-in and up to about 12 mV on the model
    link = getattr(receiver, "link", None)
    trims, coarse = np.array(result["trims"]), np.array(result["coarse"])
    flat = np.full((WIRES, 2), 32)
    if hasattr(link, "correction_v"):
        details["residual_check"] = "stand-in trim curve"
        residual = receiver.input_offset(trims, coarse)
        wire_residual = receiver.input_offset(flat, coarse).mean(axis=1)
        wander = 2e-3
        details["residual_offset_mv"] = np.round(residual * 1e3, 2).tolist()
        checks["trims_within_two_steps"] = bool(np.all(np.abs(residual) <= 2 * TRIM_STEP_V))
    else:
        details["residual_check"] = "model threshold against the eye's centre"

        def offset_at(fine):
            return (receiver.offsets + link.slicer_threshold(fine) - receiver.coarse_shift(coarse)[:, None]
                    - receiver.chain_offset - receiver.common_offsets[:, None])
        residual = offset_at(trims)
        wire_residual = offset_at(flat).mean(axis=1)
        wander = 15e-3
        details["residual_offset_mv"] = np.round(residual * 1e3, 2).tolist()
        details["prbs7_mean_level_mv"] = np.round(-receiver.idle_level / 127 * 1e3, 2).tolist()
        checks["offset_after_trim_within_12_mv"] = bool(np.all(np.abs(residual) <= 12e-3))
    details["wire_offset_after_coarse_mv"] = np.round(wire_residual * 1e3, 2).tolist()
    checks["coarse_midpoint_within_one_and_a_half_units"] = bool(np.all(np.abs(wire_residual)
                                                                        <= 1.5 * step + wander))

    bus = await lane.bus_check(48, seed)
    checks["bus_words_after_training"] = bus["match"]
    details["bus"] = bus

    if lane.trace is not None:
        np.savez(os.environ["ARMORLANE_TRACE"],
                 time_ns=np.array([t[0] for t in lane.trace]),
                 codes=np.array([t[1] for t in lane.trace]),
                 trims=np.array([t[2] for t in lane.trace]),
                 errors=np.array([t[3] for t in lane.trace]),
                 calibration=np.array([t[4] for t in lane.trace]),
                 coarse=np.array([t[5] for t in lane.trace]),
                 eye_codes=np.array([receiver.eye_codes(w) for w in range(WIRES)]),
                 source=receiver_source())
    finish(dut, lane, "training_converges", checks, details)


@cocotb.test()
async def test_flag_offset_beyond_range(dut):
    """Two slicers of one wire far apart: the coarse midpoint leaves each half their difference give or take one and
    a half coarse units, beyond the fine trim's 47 mV, so both slicers of that wire end flagged at opposite end codes,
    and no other slicer. On the stand-in's 10 mV unit the slicers lie 67 mV either side of the wire's offset."""
    seed = 12
    unit = coarse_unit_v(seed)
    beyond = FINE_RANGE_V + 1.5 * unit + 5e-3
    offset_v = offsets(seed, min(20e-3, fine_room_v(unit)))
    offset_v[3] = (beyond, -beyond)
    offset_v[10] = (-beyond, beyond)
    receiver = make_receiver(seed, offsets_v=offset_v, common_offsets_v=common_offsets(seed, 50e-3),
                             standin=default_standin(seed))
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    await lane.restore(eye_centres(receiver), [(32, 32)] * WIRES)
    result = await lane.train(skip_deskew=True)
    expected = (3 << (2 * 3)) | (3 << (2 * 10))
    # offsets_v raises the stand-in's input, which a low trim code takes back, and the model's threshold
    high_input = (0, 63) if receiver_source() == "standin" else (63, 0)
    checks = {"finished": result["done"] and not result["timed_out"],
              "both_slicers_of_wires_3_and_10_only": result["offset_flags"] == expected,
              "wire_3_end_codes": tuple(result["trims"][3]) == high_input,
              "wire_10_end_codes": tuple(result["trims"][10]) == high_input[::-1],
              "no_coarse_flags": result["coarse_flags"] == 0}
    finish(dut, lane, "flag_offset_beyond_range", checks,
           {"slicer_offset_mv": beyond * 1e3, "offset_flags": hex(result["offset_flags"]), "expected": hex(expected),
            "coarse_flags": hex(result["coarse_flags"]), "trims": result["trims"], "coarse": result["coarse"]})


@cocotb.test()
async def test_flag_coarse_beyond_range(dut):
    """Wire 7's common offset lies 100 mV beyond the coarse range of 15 units, and so beyond the fine one too: coarse
    code 0 with its coarse flag and both slicers flagged. Wire 12's lies 25 mV beyond the coarse range only: coarse
    code 31 with its coarse flag, the fine trims take the rest unflagged. No other wire is flagged. On the stand-in's
    10 mV unit the two offsets are +250 mV and -175 mV."""
    seed = 23
    reach = COARSE_REACH_UNITS * coarse_unit_v(seed)
    common = common_offsets(seed, 80e-3)
    common[7] = reach + 100e-3
    common[12] = -(reach + 25e-3)
    receiver = make_receiver(seed, offsets_v=offsets(seed, 10e-3), common_offsets_v=common,
                             standin=default_standin(seed))
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    await lane.restore(eye_centres(receiver), [(32, 32)] * WIRES)
    result = await lane.train(skip_deskew=True)
    checks = {"finished": result["done"] and not result["timed_out"],
              "coarse_flags_on_wires_7_and_12": result["coarse_flags"] == (1 << 7) | (1 << 12),
              "coarse_end_codes": result["coarse"][7] == 0 and result["coarse"][12] == 31,
              "offset_flags_on_wire_7_only": result["offset_flags"] == 3 << (2 * 7),
              "wire_7_trims_at_end_code": result["trims"][7] == (0, 0)}
    finish(dut, lane, "flag_coarse_beyond_range", checks,
           {"common_offsets_mv": np.round(common * 1e3, 1).tolist(), "coarse_flags": hex(result["coarse_flags"]), "offset_flags": hex(result["offset_flags"]),
            "coarse": result["coarse"], "trims": result["trims"]})


@cocotb.test()
async def test_flag_transmitter_idle_in_calibration(dut):
    """The far end sends a constant 0 through calibration and PRBS7 only after it. Calibration then nulls the idle
    level instead of the eye's centre: either the correction runs out (coarse or offset flags), or it reaches that
    level, which lies at least half an eye from the centre, and deskew finds no window. The training must not end
    clean."""
    seed = 24
    receiver = make_receiver(seed, offsets_v=offsets(seed, 10e-3), common_offsets_v=common_offsets(seed, 50e-3),
                             standin=default_standin(seed))
    lane = Lane(dut, receiver)
    await lane.reset()
    dut.tx_data.value = 0
    lane.start(cocotb)
    await lane.rx_write(TIMEOUT, 4096)
    result = await lane.train(mode=MISSION)
    got = flag_names(result)
    dut._log.info("far end idle through calibration: training ended with %s", got or "nothing flagged")
    clean = result["done"] and not result["timed_out"] and not got
    checks = {"finished": result["finished"], "flagged_or_failed": not clean}
    finish(dut, lane, "flag_transmitter_idle_in_calibration", checks,
           {"got": got, "coarse_flags": hex(result["coarse_flags"]), "offset_flags": hex(result["offset_flags"]),
            "window_flags": hex(result["window_flags"]), "align_flags": hex(result["align_flags"]),
            "status": hex(result["status"]), "coarse": result["coarse"], "trims": result["trims"]})


@cocotb.test()
async def test_offset_carry_step(dut):
    """Offsets around a trim curve that steps back between codes 31 and 32 end within 1 mV.

    The coarse trim has no effect here and the swing is small, so the fine search alone meets the carry step and the
    low-passed level adds under 0.1 mV; the coarse codes and flags are left unchecked."""
    seed = 20
    offset_v = np.random.default_rng(seed).permutation(np.linspace(-4e-3, 4e-3, 2 * WIRES)).reshape(WIRES, 2)
    standin = {**default_standin(seed), "carry_v": -2.5e-3, "coarse_step_v": 0.0, "swing_v": 5e-3}
    # A made-up trim curve, so the stand-in even when corner parameters are given
    receiver = make_receiver(seed, offsets_v=offset_v, standin=standin, standin_only=True)
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    await lane.restore(eye_centres(receiver), [(32, 32)] * WIRES)
    result = await lane.train(skip_deskew=True)
    residual = receiver.input_offset(np.array(result["trims"]), np.array(result["coarse"]))
    checks = {"finished": result["done"] and not result["timed_out"], "no_flags": result["offset_flags"] == 0,
              "residual_within_1_mv": bool(np.all(np.abs(residual) <= 1.0e-3))}
    details = {"trims": result["trims"], "residual_offset_mv": np.round(residual * 1e3, 2).tolist()}
    finish(dut, lane, "offset_carry_step", checks, details)


@cocotb.test()
async def test_flag_closed_eye(dut):
    """A wire with no open code ends flagged by the deskew window."""
    seed = 13
    receiver = FaultyWires(make_receiver(seed, standin=default_standin(seed)), closed=[5], seed=seed)
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    result = await lane.train(skip_cal=True)
    checks = {"finished": result["done"] and not result["timed_out"],
              "window_flag_on_wire_5_only": result["window_flags"] == 1 << 5,
              "align_flags_only_on_wire_5": result["align_flags"] & ~(1 << 5) == 0}
    finish(dut, lane, "flag_closed_eye", checks,
           {"window_flags": hex(result["window_flags"]), "windows": result["window"]})


@cocotb.test()
async def test_flag_stuck_wires(dut):
    """A wire stuck at 0 and one stuck at 1 fail the checker at every code and end flagged."""
    seed = 14
    receiver = FaultyWires(make_receiver(seed, standin=default_standin(seed)), stuck={9: 0, 12: 1}, seed=seed)
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    result = await lane.train(skip_cal=True)
    checks = {"finished": result["done"] and not result["timed_out"],
              "window_flags_on_wires_9_and_12": result["window_flags"] == (1 << 9) | (1 << 12),
              "no_window_on_stuck_wires": result["window"][9][1] == 0 and result["window"][12][1] == 0}
    finish(dut, lane, "flag_stuck_wires", checks,
           {"window_flags": hex(result["window_flags"]), "windows": result["window"]})


def word_errors(word_now, word_before):
    """Checker errors of one received word: PRBS7 recurrence misses, or the end of eight equal bits in a row."""
    bits = [(word_before >> k) & 1 for k in range(16)] + [(word_now >> k) & 1 for k in range(16)]
    errors = 0
    for n in range(16, 32):
        miss = bits[n] ^ bits[n - 6] ^ bits[n - 7]
        run = len(set(bits[n - 7:n + 1])) == 1
        errors += int(miss or run)
    return errors


# Each window settles for 7 words and counts the next 8 words, as the receive registers' guide says
SETTLE_WORDS, COUNT_WORDS = 7, 8


async def watch_windows(dut, wires, windows):
    """Every count window of the sweep: the lanes' error counts against the words that the window covers.

    A window starts with the first word of count_clear. Its count is the checker errors of the words that word_now
    held from SETTLE_WORDS to SETTLE_WORDS + COUNT_WORDS - 1 words after that start, whatever the pipeline between
    word_now and the counter; it is read in the first word after count_enable falls."""
    history, clear_before, enable_before, start = [], 0, 0, None
    while True:
        await RisingEdge(dut.ck125)
        clear, enable = int(dut.rx.count_clear.value), int(dut.rx.count_enable.value)
        words = {}
        for wire in wires:
            lane = dut.rx.wires[wire].slice.lane
            words[wire] = word_errors(lane.word_now.value.to_unsigned(), lane.word_before.value.to_unsigned())
        history.append(words)
        index = len(history) - 1
        if clear and not clear_before:
            start = index
        if enable_before and not enable and start is not None:
            counts = slice_error_counts(dut, range(WIRES))
            first = start + SETTLE_WORDS
            for wire in wires:
                expected = 0
                for word in history[first:first + COUNT_WORDS]:
                    expected = 255 if expected > 239 else expected + word[wire]
                windows.append((start, wire, int(counts[wire]), expected))
            start = None
        clear_before, enable_before = clear, enable


@cocotb.test()
async def test_count_window(dut):
    """Each sweep window counts exactly the words 7 to 14 after its start, on wires with and without errors."""
    seed = 18
    closed = [2, 11]
    receiver = FaultyWires(make_receiver(seed, standin=default_standin(seed)), closed=closed, seed=seed)
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    windows = []
    watched = [0, 2, 11]
    cocotb.start_soon(watch_windows(dut, watched, windows))
    result = await lane.train(skip_cal=True)
    wrong = [window for window in windows if window[2] != window[3]]
    counted = sum(window[3] > 0 for window in windows)
    flagged = (1 << 2) | (1 << 11)
    checks = {"finished": result["done"] and not result["timed_out"],
              "every_sweep_window_seen": len(windows) == 128 * len(watched),
              "windows_with_errors_on_the_watched_wires": counted >= 2 * 128,
              "each_count_covers_its_own_words": not wrong,
              "window_flags_on_the_closed_wires": result["window_flags"] == flagged,
              "aligned_where_the_eye_is_open": result["align_flags"] == flagged}
    finish(dut, lane, "count_window", checks,
           {"windows": len(windows), "wrong": len(wrong), "first_wrong": wrong[:8],
            "window_flags": hex(result["window_flags"]), "align_flags": hex(result["align_flags"])})


@cocotb.test()
async def test_flag_no_clock(dut):
    """With no forwarded clock the sequencer ends in the time-out flag, on the APB clock alone."""
    receiver = make_receiver(15, standin=default_standin(15))
    lane = Lane(dut, receiver)
    await lane.reset(forward_clock=False)
    lane.start(cocotb)
    await lane.rx_write(TIMEOUT, 4096)
    result = await lane.train(limit=8192)
    checks = {"finished": result["finished"],
              "timed_out": result["timed_out"] and not result["done"],
              "in_clock_wait": result["timeout_state"] == STATE_CLOCK,
              "no_clock_seen": not result["clock_present"],
              "demux_held_in_reset": dut.demux_reset.value == 1}
    finish(dut, lane, "flag_no_clock", checks, {"status": hex(result["status"])})


@cocotb.test()
async def test_ck4_phase_sweep(dut):
    """Every wire's ck4 at 16 phases across a whole ck250 period: whole bus words, no slip."""
    seed = 16
    receiver = make_receiver(seed, standin=default_standin(seed))
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    await lane.restore(eye_centres(receiver), [(32, 32)] * WIRES)
    checks, details = {}, {}
    for shift in range(16):
        phases = [((wire + shift) % 16) * 250 + 37 for wire in range(WIRES)]
        dut.phase_ps.value = sum(p << (13 * w) for w, p in enumerate(phases))
        lane.after_framing = 0
        result = await lane.train(skip_cal=True, skip_deskew=True, full=False)
        bus = await lane.bus_check(24, seed + shift)
        checks[f"shift_{shift}"] = result["done"] and bus["match"]
        details[f"shift_{shift}"] = {"done": result["done"], "bus": bus}
    finish(dut, lane, "ck4_phase_sweep", checks, details)


@cocotb.test()
async def test_bus_words_skewed(dut):
    """Wires 0 to 15 bits apart and one a whole word late deliver whole 256-bit words."""
    seed = 17
    receiver = make_receiver(seed, skew_s=skews_with_late_wire(seed, late_wire=9), standin=default_standin(seed))
    lane = Lane(dut, receiver)
    await lane.reset(phases_ps=[(w * 731) % 4000 for w in range(WIRES)])
    lane.start(cocotb)
    await lane.restore(eye_centres(receiver), [(32, 32)] * WIRES)
    result = await lane.train(skip_cal=True, skip_deskew=True)
    bus = await lane.bus_check(64, seed)
    checks = {"done": result["done"], "aligned": result["aligned"], "bus_words_equal": bus["match"],
              "word_delay_used": max(result["word_delay"]) > 0}
    finish(dut, lane, "bus_words_skewed", checks,
           {"rotation": result["rotation"], "word_delay": result["word_delay"], "bus": bus})


@cocotb.test()
async def test_framing_late(dut):
    """Framing that reaches the receiver 6 us after it asked still aligns every wire."""
    seed = 22
    receiver = make_receiver(seed, skew_s=skews_with_late_wire(seed, late_wire=2), standin=default_standin(seed))
    lane = Lane(dut, receiver)
    lane.framing_delay_ns = 6000
    await lane.reset()
    lane.start(cocotb)
    await lane.restore(eye_centres(receiver), [(32, 32)] * WIRES)
    result = await lane.train(skip_cal=True, skip_deskew=True)
    bus = await lane.bus_check(32, seed)
    checks = {"done": result["done"] and not result["timed_out"], "no_align_flags": result["align_flags"] == 0,
              "bus_words_equal": bus["match"]}
    finish(dut, lane, "framing_late", checks, {"align_flags": hex(result["align_flags"]), "bus": bus})


@cocotb.test()
async def test_code_steps(dut):
    """Written codes far from the present ones reach their values one step per word clock."""
    seed = 18
    receiver = make_receiver(seed, standin=default_standin(seed))
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    targets = [0 if w % 2 else 127 for w in range(WIRES)]
    coarse_targets = [31 if w % 2 else 0 for w in range(WIRES)]
    await lane.restore(targets, [(0, 63)] * WIRES, coarse_targets)

    # Those codes and trims close every eye: alignment waits for framing until the time-out, or flags
    # the wires once a random word has passed for framing on one of them
    await lane.rx_write(TIMEOUT, 600)
    result = await lane.train(skip_cal=True, skip_deskew=True)
    codes = [int(c) for c in lane_fields(dut)]
    trims = [((t >> 12 * w) & 63, (t >> (12 * w + 6)) & 63) for t in [dut.trims.value.to_unsigned()]
             for w in range(WIRES)]
    coarse = [(dut.coarse.value.to_unsigned() >> (5 * w)) & 31 for w in range(WIRES)]
    checks = {"finished": result["finished"], "codes_reached": codes == targets,
              "trims_written": trims == [(0, 63)] * WIRES, "coarse_written": coarse == coarse_targets,
              "coarse_read_back": result["coarse"] == coarse_targets,
              "ended_without_alignment": not result["aligned"] and (
                  (result["timed_out"] and result["timeout_state"] == STATE_ALIGN) or result["align_flags"] != 0)}
    finish(dut, lane, "code_steps", checks, {"codes": codes, "status": hex(result["status"])})


def lane_fields(dut):
    value = dut.delay_code.value.to_unsigned()
    return [(value >> (7 * w)) & 0x7F for w in range(WIRES)]


@cocotb.test(skip=not os.environ.get("ARMORLANE_TRAIN_OUT"))
async def train_corner(dut):
    """Train the RTL around one corner's model and write wire 0's codes with their reasons."""
    parameters = json.loads(Path(os.environ["ARMORLANE_TRAIN_PARAMETERS"]).read_text())
    seed = 21
    source = "standin" if "standin" in parameters or model_source() != "model" else "model"
    ctle_code = os.environ.get("ARMORLANE_TRAIN_CTLE")
    ctle_code = None if ctle_code is None else int(ctle_code)
    if source == "model":
        receiver = make_receiver(seed, parameters=parameters, ctle_code=ctle_code)
    else:
        receiver = make_receiver(seed, standin=parameters.get("standin") or default_standin(seed))
    lane = Lane(dut, receiver)
    await lane.reset()
    lane.start(cocotb)
    if ctle_code is not None:
        await lane.rx_write(CTLE, ctle_code)
    calibration = os.environ.get("ARMORLANE_TRAIN_CALIBRATION", "prbs")
    if calibration not in ("prbs", "framing"):
        raise ValueError(f"unknown calibration pattern {calibration!r}")
    result = await lane.train(mode=FRAMING if calibration == "framing" else PRBS)
    ctle = (await lane.rx_read(CTLE)) & 7
    alignment = await lane.rx_read(ALIGN)
    corner = parameters.get("corner", "unknown")
    sent = "the framing word" if calibration == "framing" else "PRBS7"
    where = (f"the RTL trained in Icarus around model/training.py at {corner}, {sent} through calibration"
             if source == "model" else
             f"the RTL trained in Icarus around the bench's stand-in model (tests/logic/standin_training.py), "
             f"not a model of {corner}")
    window = result["window"][0]
    ok = result["done"] and not result["timed_out"]
    codes = {
        "corner": corner, "source": source, "trained": ok, "wire": 0,
        "delay_code": [result["delay"][0],
                       f"centre of the widest error-free window, codes {window[0]} to {window[0] + window[1] - 1}, "
                       f"from {where}"],
        "trim_even": [result["trims"][0][0], f"offset calibration of the even slicer, from {where}"],
        "trim_odd": [result["trims"][0][1], f"offset calibration of the odd slicer, from {where}"],
        "coarse": [int(result["coarse"][0]), f"rx_s2d's coarse trim, midpoint of the offset calibration's two "
                   f"coarse searches, from {where}"],
        "ctle": [ctle, "CTLE register at its reset value; training does not set the CTLE code" if ctle_code is None
                 else "CTLE register written before training, as given to the training run"],
        "flags": {"offset": hex(result["offset_flags"]), "coarse": hex(result["coarse_flags"]),
                  "window": hex(result["window_flags"]),
                  "align": hex(result["align_flags"]), "timed_out": result["timed_out"]},
        "rotation": alignment & 0xF,
    }
    Path(os.environ["ARMORLANE_TRAIN_OUT"]).write_text(json.dumps(codes, indent=1))
    assert ok and not lane.violations, f"training did not finish cleanly: {codes['flags']}"


@cocotb.test()
async def test_tx_order(dut):
    """Transmit bytes in the lane bench's order: mission words, PRBS7 on every wire, framing with its marker."""
    from cocotb.triggers import RisingEdge

    from measure import prbs

    lane = Lane(dut, make_receiver(19, standin=default_standin(19)))
    await lane.reset()
    rng = np.random.default_rng(19)
    checks, details = {}, {}

    async def collect(mode, cycles, words=None):
        await lane.tx_mode(mode)
        for _ in range(8):
            await RisingEdge(dut.ck125)
        sent, stream = [], []
        for cycle in range(cycles):
            await RisingEdge(dut.ck250)
            stream.append(dut.tx_bytes.value.to_unsigned())
            if words is not None and cycle % 2 == 0:
                word = int.from_bytes(rng.integers(0, 256, 32, dtype=np.uint8).tobytes(), "little")
                dut.tx_data.value = word
                sent.append(word)
        return sent, stream

    def wire_bytes(stream, wire):
        return [(value >> (8 * wire)) & 0xFF for value in stream]

    # Mission: each wire's bytes are prbs.gearbox_bytes of its words, low byte first
    sent, stream = await collect(MISSION, 64, words=True)
    matched = []
    for wire in range(WIRES):
        words = [(word >> (16 * wire)) & 0xFFFF for word in sent]
        expected = prbs.gearbox_bytes(words)
        got = wire_bytes(stream, wire)
        matched.append(any(got[start:start + 40] == expected[first:first + 40]
                           for start in range(0, 8) for first in range(0, 8)))
    checks["mission_low_byte_first"] = all(matched)

    # PRBS7: error-free to the reference checker on every wire, and not the same phase on neighbours
    _, stream = await collect(PRBS, 80)
    errors, phases = [], []
    reference = prbs.prbs7(127 * 2, 0x7F)
    for wire in range(WIRES):
        bits = prbs.serial_from_bytes(wire_bytes(stream, wire))
        errors.append(prbs.self_sync_errors(bits[16:]))
        phases.append(next((k for k in range(127) if np.array_equal(reference[k:k + 32], bits[16:48])), None))
    checks["prbs7_every_wire"] = all(e == 0 for e in errors)
    checks["prbs7_phases_differ"] = None not in phases and len(set(phases)) == WIRES
    details["prbs_errors"] = errors
    details["prbs_phases"] = phases

    # Framing: 16'h00FF on all wires at once, the marker once every 64 words
    _, stream = await collect(FRAMING, 140)
    lows = [wire_bytes(stream, w) for w in range(WIRES)]
    checks["framing_same_on_all_wires"] = all(lows[w] == lows[0] for w in range(WIRES))
    pairs = [(lows[0][k] | (lows[0][k + 1] << 8)) for k in range(0, 136, 2)]
    pairs_odd = [(lows[0][k] | (lows[0][k + 1] << 8)) for k in range(1, 137, 2)]
    words = pairs if 0x00FF in pairs else pairs_odd
    markers = [k for k, word in enumerate(words) if word == 0xA5C3]
    checks["framing_words"] = set(words) == {0x00FF, 0xA5C3}
    checks["marker_every_64_words"] = len(markers) >= 1 and all(b - a == 64 for a, b in zip(markers, markers[1:]))
    details["markers"] = markers
    finish(dut, lane, "tx_order", checks, details)
