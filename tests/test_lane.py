# Lane bench measurement tests
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
from measure import prbs  # noqa: E402

VDD = 1.8
RELEASE = lane.RX_RESET_RELEASE["tt"]


def demux_waves(words, delay=150e-12):
    """ck4 at 250 MHz, rising at 4 ns multiples; q changes `delay` after each rising edge."""
    step = 5e-12
    start = RELEASE + 2e-9
    time = np.arange(0, start + (len(words) + 2) * 4e-9, step)
    phase = np.mod(time - start, 4e-9)
    data = {"time": time, "v(ck4)": np.where(phase < 2e-9, VDD, 0.0)}
    index = np.floor((time - start - delay) / 4e-9).astype(int)
    index = np.clip(index, -1, len(words) - 1)
    for bit in range(8):
        levels = np.array([0] + [(w >> bit) & 1 for w in words])
        data[f"v(q{bit})"] = VDD * levels[index + 1]
    return data


def test_words_captured_on_falling_ck4():
    words = [0x3C, 0xA5, 0x0F, 0xF0, 0x81, 0x7E]
    received, captures = lane.received_words(demux_waves(words), VDD, RELEASE)
    assert received[: len(words)] == words
    assert np.allclose(np.mod(captures - RELEASE - 2e-9, 4e-9), 2e-9, atol=10e-12)


def test_late_q_is_caught_as_a_different_word():
    words = [0x3C, 0xA5, 0x0F, 0xF0, 0x81, 0x7E]
    received, _ = lane.received_words(demux_waves(words, delay=2.5e-9), VDD, RELEASE)
    assert received[: len(words)] != words


def test_missing_q_vector_fails():
    data = demux_waves([0x3C, 0xA5, 0x0F, 0xF0, 0x81])
    del data["v(q3)"]
    with pytest.raises(KeyError):
        lane.received_words(data, VDD, RELEASE)


def test_too_few_capture_edges_fail():
    data = demux_waves([0x3C])
    data["v(ck4)"][:] = 0
    with pytest.raises(ValueError):
        lane.received_words(data, VDD, RELEASE)


def test_bit_pwl_edges_and_levels():
    text = lane.bit_pwl([0, 1, 1, 0], start=1e-9, step=0.5e-9, vdd=VDD, edge=50e-12)
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1.475e-9, 1.525e-9, 2.475e-9, 2.525e-9])
    assert levels == pytest.approx([0, 0, VDD, VDD, 0])


def test_drop_subcircuits_keeps_others():
    netlist = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt b y\nr2 y 0 1\n.ends b\n"
    assert lane.drop_subcircuits(netlist, {"a"}) == ".subckt b y\nr2 y 0 1\n.ends b"


# Whole analysis on a synthetic lane run
LANE = Path(__file__).resolve().parents[1] / "benches" / "lane.py"
STEP = 5e-12
AMPLITUDE = 0.1            # differential slicer input of a settled one, V
DIP = 0.03                 # one sampled one pushed towards the threshold, V
SAMPLE_DELAY = 20e-12      # slicer clock edges after the bit centres
LATENCY = 20               # first received bit's index in the sent stream
SERIAL_SHIFT = 10          # victim bit n is on the transmit grid's bit n + 10
SERIAL_PHASE = 0.37e-9     # transmit grid edges, s
CURRENTS = {"vdd_tx": 1e-3, "vdd_rx": 2e-3, "vdd_delay": 0.5e-3, "vdd_clock": 8e-3, "vdd_other": 3e-3}
ENERGY_PJ = (1.8 * (1e-3 + 2e-3 + 0.5e-3) + 1.8 * 8e-3 / 16) / 2e9 * 1e12
# the far transmitter at 1.62 V: its own supply and its clock path's
FAR_CLOCK_CURRENT = 4e-3
FAR_ENERGY_PJ = (1.62 * 1e-3 + 1.8 * (2e-3 + 0.5e-3) + (1.8 * 8e-3 + 1.62 * 4e-3) / 16) / 2e9 * 1e12


def square(time, first_rise, period, edge=30e-12):
    """Clock from 0 to VDD rising at first_rise + k*period, high for half a period, with linear edges."""
    phase = np.mod(time - first_rise + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def digital(time, bits, first_edge, ui, edge=50e-12):
    """Full-swing NRZ: bit k from first_edge + k*ui, bit 0 held before, the last bit held after."""
    bits = np.asarray(bits, dtype=float)
    position = (time - first_edge) / ui
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    previous = np.clip(index - 1, 0, len(bits) - 1)
    into = (position - np.floor(position)) * ui
    ramp = np.clip(into / edge + 0.5, 0, 1)
    value = np.where(into < edge / 2, bits[previous] + (bits[index] - bits[previous]) * ramp, bits[index])
    return VDD * value


def lane_case(folder, errors=(), words=None, overhang=False, neighbours=None, cut=None, dip=DIP, skew=0.0,
              far=None, odd_shift=0.0, common=None):
    """Write lane.txt and lane.json of a synthetic run; return the known answers."""
    stop = RELEASE + (lane.CAPTURES + 2.5) * 4 * lane.PERIOD
    time = np.arange(0, stop + STEP / 2, STEP)
    victim = prbs.prbs7(lane.WORDS * 16, *lane.VICTIM)
    sides = neighbours or {side: lane.NEIGHBOURS[side] for side in ("left", "right")}
    neighbour_bits = {side: prbs.prbs7(lane.WORDS * 16 + 64, *sides[side]) for side in ("left", "right")}

    # Slicer input: bit n from bit_start + n*UI, edges 100 ps long, shifted 40 ps early and late in turn
    t_first = RELEASE - lane.SETTLE
    bit_start = t_first - 10 * lane.UI
    differential = np.full_like(time, AMPLITUDE * (2.0 * victim[0] - 1))
    for k in range(1, len(victim)):
        if victim[k] != victim[k - 1]:
            centre = bit_start + k * lane.UI + (40e-12 if k % 2 else -40e-12)
            target = AMPLITUDE * (2.0 * victim[k] - 1)
            ramp = np.clip((time - centre) / 100e-12 + 0.5, 0, 1)
            differential = np.where(time >= centre - 50e-12, -target + 2 * target * ramp, differential)

    # Capture words from the demux and the compared bits
    start = RELEASE + 2e-9
    count = words or int((stop - start - 2e-9) / 4e-9) + 1
    latency = len(victim) - 8 * count + 8 if overhang else LATENCY
    received = np.concatenate([victim, np.full(8 * count, victim[-1])])[latency:latency + 8 * count].copy()
    for index in errors:
        received[index] ^= 1

    # One sampled one near the middle of the compared bits dips towards the threshold
    dipped = next(n for n in range(latency + 60, latency + 8 * count) if victim[n - 1:n + 2].tolist() == [1, 1, 1])
    centre = bit_start + (dipped + 0.5) * lane.UI
    differential = differential - dip * (np.abs(time - centre) < 100e-12)

    # common mode: steady unless given as a function of time
    level = 0.9 if common is None else common(time)
    data = {"time": time, "v(slicer_p)": level + differential / 2, "v(slicer_n)": level - differential / 2}
    even_rise = bit_start + 0.5 * lane.UI + SAMPLE_DELAY
    data["v(ck_d)"] = square(time, even_rise, 2 * lane.UI)
    data["v(ckb_d)"] = square(time, even_rise + lane.UI + odd_shift, 2 * lane.UI)
    data["v(ck4)"] = np.where(np.mod(time - start, 4e-9) < 2e-9, VDD, 0.0) * (time >= start)
    index = np.clip(np.floor((time - start - 150e-12) / 4e-9).astype(int), -1, count - 1)
    for bit in range(8):
        levels = np.concatenate([[0], received.reshape(count, 8)[:, bit]])
        data[f"v(q{bit})"] = VDD * levels[index + 1]

    # Transmit side: every bit on one grid from the neighbours' phase
    data["v(victim_serial)"] = digital(time, np.concatenate([np.full(SERIAL_SHIFT, victim[0]), victim]),
                                       SERIAL_PHASE, lane.UI)
    for side in ("left", "right"):
        data[f"v({side}_serial)"] = digital(time, neighbour_bits[side], SERIAL_PHASE + skew, lane.UI)
    for supply, current in CURRENTS.items():
        data[f"i(v{supply})"] = np.full_like(time, -current)
    if far:
        data["i(vvdd_far_clock)"] = np.full_like(time, -FAR_CLOCK_CURRENT)

    # Files as the bench writes them
    if cut:
        keep = time <= cut * stop
        data = {name: value[keep] for name, value in data.items()}
    names = list(data)
    np.savetxt(folder / "lane.txt", np.column_stack([data[name] for name in names]), fmt="%.9e",
               header=" ".join(names), comments=" ")
    settings = {"vdd": VDD, "far_vdd": far, "stop": stop, "corner": "tt", "codes": {}, "timing": lane.timing(RELEASE),
                "bits": {"victim": victim.tolist(), **{s: b.tolist() for s, b in neighbour_bits.items()}}}
    (folder / "lane.json").write_text(json.dumps(settings))

    # Known pairings, counted here bit by bit
    first = latency + SERIAL_SHIFT
    pairings = {"both_rising": 0, "both_falling": 0, "left_rising_right_falling": 0, "left_falling_right_rising": 0}
    for j in range(first + 1, first + 8 * count):
        left = int(neighbour_bits["left"][j]) - int(neighbour_bits["left"][j - 1])
        right = int(neighbour_bits["right"][j]) - int(neighbour_bits["right"][j - 1])
        name = {(1, 1): "both_rising", (-1, -1): "both_falling", (1, -1): "left_rising_right_falling",
                (-1, 1): "left_falling_right_rising"}.get((left, right))
        if name:
            pairings[name] += 1
    return {"bits_compared": 8 * count, "bit_errors": len(errors), "eye_height_mv": 2 * AMPLITUDE * 1e3,
            "eye_width_ui": 1 - 80e-12 / lane.UI, "threshold_margin_mv": (AMPLITUDE - dip) * 1e3, "energy_pj_per_bit": ENERGY_PJ,
            "neighbour_skew_ps": skew * 1e12, "sampling_interval_ps": (lane.UI + odd_shift) * 1e12, **{"neighbour_edges_" + name: number for name, number in pairings.items()}}


def run_lane(folder, script=LANE):
    """Run the bench's analysis on a folder; return exit code, figures and output."""
    result = subprocess.run([sys.executable, str(script), "--analyse", str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def analysis_misses(folder, script=LANE):
    """Every way the bench's analysis departs from the known answers of the synthetic cases."""
    misses = []

    # Planted errors, known eye, known currents
    case = folder / "planted"
    case.mkdir()
    known = lane_case(case, errors=(5, 40, 100))
    code, figures, output = run_lane(case, script)
    if code != 0:
        misses.append(f"planted case exits {code}: {output[-300:]}")
    for name, value in known.items():
        tolerance = {"eye_height_mv": 0.02 * value, "eye_width_ui": 0.03, "threshold_margin_mv": 1.0,
                     "energy_pj_per_bit": 1e-3 * value, "neighbour_skew_ps": 1.0,
                     "sampling_interval_ps": 1.0}.get(name, 0)
        if name not in figures or abs(figures[name] - value) > tolerance:
            misses.append(f"{name} = {figures.get(name)}, known {value}")

    # Captures running past the sent stream still count every captured bit
    case = folder / "overhang"
    case.mkdir()
    known = lane_case(case, overhang=True)
    code, figures, output = run_lane(case, script)
    if figures.get("bits_compared") != known["bits_compared"] or not figures.get("bit_errors", 0) > 0:
        misses.append(f"overhang case compares {figures.get('bits_compared')} bits with "
                      f"{figures.get('bit_errors')} errors")

    # A run cut short fails
    case = folder / "cut"
    case.mkdir()
    lane_case(case, cut=0.97)
    code, _, output = run_lane(case, script)
    if code == 0 or "stopped at" not in output:
        misses.append(f"cut-short run exits {code}")
    return misses


def test_analysis_known_answers(tmp_path):
    assert analysis_misses(tmp_path) == []


def test_analysis_slicer_error_gives_negative_margin(tmp_path):
    lane_case(tmp_path, dip=AMPLITUDE + 0.02)
    code, figures, output = run_lane(tmp_path)
    assert code == 0, output
    assert figures["threshold_margin_mv"] == pytest.approx(-20, abs=1)


def test_analysis_shifted_neighbours_fail_naming_the_pairings(tmp_path):
    lane_case(tmp_path, neighbours={"left": (0x35, "x7+x6+1"), "right": (0x5A, "x7+x6+1")})
    code, figures, output = run_lane(tmp_path)
    assert code != 0
    assert "both rising; both falling" in output
    assert figures["neighbour_edges_both_rising"] == 0


def test_analysis_sampling_interval_either_way(tmp_path):
    for shift in (45e-12, -35e-12):
        lane_case(tmp_path, odd_shift=shift)
        code, figures, output = run_lane(tmp_path)
        assert code == 0, output
        assert figures["sampling_interval_ps"] == pytest.approx((lane.UI + shift) * 1e12, abs=1)


def test_analysis_slicer_common_mode_swing(tmp_path):
    """A 12 mV peak-to-peak ripple at 37 MHz over the compared bits, and a 200 mV step before them that the window
    leaves out: 12 mV. A steady common mode reads 0."""
    t_first = RELEASE - lane.SETTLE

    def common(time):
        return 0.9 + 0.006 * np.sin(2 * np.pi * 37e6 * time) + 0.2 * (time < t_first - 1e-9)

    (tmp_path / "ripple").mkdir()
    lane_case(tmp_path / "ripple", common=common)
    code, figures, output = run_lane(tmp_path / "ripple")
    assert code == 0, output
    assert figures["slicer_common_mode_swing_mv"] == pytest.approx(12, abs=0.2)
    (tmp_path / "steady").mkdir()
    lane_case(tmp_path / "steady")
    _, figures, _ = run_lane(tmp_path / "steady")
    assert figures["slicer_common_mode_swing_mv"] == pytest.approx(0, abs=1e-3)


def rewrite_odd_clock(folder, shift_of_edge):
    """Give each odd clock edge k of a written case its own shift from UI after the even edge before it."""
    path = folder / "lane.txt"
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    time = data[:, names.index("time")]
    t_first = RELEASE - lane.SETTLE
    first_odd = t_first - 10 * lane.UI + 0.5 * lane.UI + SAMPLE_DELAY + lane.UI
    # each edge's stretch of time starts in the middle of the low half before it
    edge = np.floor((time - first_odd + lane.UI / 2) / lane.PERIOD)
    shift = np.vectorize(shift_of_edge)(edge)
    data[:, names.index("v(ckb_d)")] = square(time, first_odd + shift, lane.PERIOD)
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments=" ")
    return first_odd


def test_analysis_sampling_interval_is_the_farthest_from_the_unit_interval_after_the_reset(tmp_path):
    """Odd edges 35 ps early but one 45 ps late after the receive reset, and one 200 ps late before it.

    Only the interval farthest from the UI, counted from the receive reset, reads 545 ps: against the period the
    465 ps intervals are farther, and from time 0 the 700 ps interval before the reset is."""
    lane_case(tmp_path, odd_shift=-35e-12)
    first_odd = RELEASE - lane.SETTLE - 10 * lane.UI + 1.5 * lane.UI + SAMPLE_DELAY
    late = int((RELEASE + 10e-9 - first_odd) / lane.PERIOD)
    early = int((RELEASE - 3e-9 - first_odd) / lane.PERIOD)
    assert early >= 0
    rewrite_odd_clock(tmp_path, lambda k: {late: 45e-12, early: 200e-12}.get(int(k), -35e-12))
    code, figures, output = run_lane(tmp_path)
    assert code == 0, output
    assert figures["sampling_interval_ps"] == pytest.approx(545, abs=1)


def test_analysis_skewed_neighbours(tmp_path):
    lane_case(tmp_path, skew=-60e-12)
    code, figures, output = run_lane(tmp_path)
    assert code == 0, output
    assert figures["neighbour_skew_ps"] == pytest.approx(-60, abs=1)
    lane_case(tmp_path, skew=lane.UI / 2)
    code, _, output = run_lane(tmp_path)
    assert code != 0 and "from the victim's" in output


def test_edge_phase_wraps():
    time = np.arange(0, 40e-9, 1e-12)
    bits = prbs.prbs7(80)
    for first_edge, expected in ((0.49e-9, -10e-12), (0.51e-9, 10e-12), (0.70e-9, 200e-12)):
        wave = digital(time, bits, first_edge, lane.UI, edge=1e-12)
        assert lane.edge_phase(time, wave, VDD, 2e-9) == pytest.approx(expected, abs=2e-12)
    wave = digital(time, bits, 0.3e-9, lane.UI, edge=1e-12)
    assert lane.edge_phase(time, wave, VDD, 2e-9, against=0.35e-9) == pytest.approx(-50e-12, abs=2e-12)


def test_analysis_of_other_timing_fails(tmp_path):
    lane_case(tmp_path)
    settings = json.loads((tmp_path / "lane.json").read_text())
    settings["timing"]["settle"] += 1e-9
    (tmp_path / "lane.json").write_text(json.dumps(settings))
    code, _, output = run_lane(tmp_path)
    assert code != 0 and "timing" in output


ANALYSIS_FAULTS = ["lane_bit_rate_halved", "lane_compare_overlap", "lane_cut_short_unchecked",
                   "lane_delay_supply_dropped", "lane_single_ended_eye"]


def test_analysis_faults_all_present():
    found = sorted(path.stem for path in (Path(__file__).parent / "faults").glob("lane_*.patch"))
    assert found == ANALYSIS_FAULTS


@pytest.mark.parametrize("name", ANALYSIS_FAULTS)
def test_analysis_faults_are_caught(tmp_path, name):
    root = Path(__file__).resolve().parents[1]
    fault = root / "tests" / "faults" / f"{name}.patch"
    copy = tmp_path / "copy"
    for folder in ("benches", "measure"):
        shutil.copytree(root / folder, copy / folder)
    print(f"applying {fault.name}")
    subprocess.run(["patch", "-p1", "-s", "-i", str(fault)], cwd=copy, check=True)
    work = tmp_path / "cases"
    work.mkdir()
    assert analysis_misses(work, copy / "benches" / "lane.py") != []


# Codes from outside
GOOD_CODES = {"ctle": {"value": 5, "reason": "widest model eye"},
              "coarse": {"value": 19, "reason": "offset calibration, rx_s2d"},
              "trim_even": {"value": 30, "reason": "offset calibration, even slicer"},
              "trim_odd": {"value": 35, "reason": "offset calibration, odd slicer"},
              "delay": {"value": 77, "reason": "centre of the trained eye"}}


def test_codes_read_with_reasons(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps({"corner": "tt", **GOOD_CODES}))
    codes = lane.read_codes(path, "tt")
    assert codes == {"ctle": (5, "widest model eye"), "coarse": (19, "offset calibration, rx_s2d"),
                     "trim_even": (30, "offset calibration, even slicer"),
                     "trim_odd": (35, "offset calibration, odd slicer"), "delay": (77, "centre of the trained eye")}


@pytest.mark.parametrize("change", [
    {"ctle": None}, {"delay": {"value": 128, "reason": "x"}}, {"trim_even": {"value": -1, "reason": "x"}},
    {"trim_odd": {"value": 3.0, "reason": "x"}}, {"ctle": {"value": 5, "reason": " "}}, {"ctle": {"value": 5}},
    {"ctle": 5}, {"trim": {"value": 1, "reason": "x"}}, {"corner": "ss"}, {"delay": {"value": True, "reason": "x"}},
    {"coarse": {"value": 32, "reason": "x"}}, {"coarse": None},
])
def test_codes_bad_file_fails(tmp_path, change):
    content = {**GOOD_CODES, **change}
    content = {name: value for name, value in content.items() if value is not None}
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(content))
    with pytest.raises(ValueError):
        lane.read_codes(path, "tt")


def test_codes_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text("{ctle: 5")
    with pytest.raises(ValueError):
        lane.read_codes(path, "tt")
    with pytest.raises(ValueError):
        lane.read_codes(tmp_path / "none.json", "tt")


def code_levels(deck, prefix, width):
    """Value that a deck's code sources set, bit 0 the least significant."""
    value = 0
    for bit in range(width):
        line = next(line for line in deck.splitlines() if line.startswith(f"v{prefix}{bit} "))
        value |= (float(line.split()[-1]) > VDD / 2) << bit
    return value


def test_deck_takes_the_given_codes():
    codes = {"ctle": 5, "coarse": 19, "trim_even": 30, "trim_odd": 35, "delay": 77}
    deck, _ = lane.build_deck("header.spice", "cells.spice", "channel.sp", VDD, 50e-9, [], codes, RELEASE)
    assert code_levels(deck, "ctle", 3) == 5
    assert code_levels(deck, "coarse", 5) == 19
    assert "xs2d victim_out 0 coarse4 coarse3 coarse2 coarse1 coarse0 slicer_n slicer_p vdd_rx 0 rx_s2d" in deck
    assert code_levels(deck, "trim_even", 6) == 30
    assert code_levels(deck, "trim_odd", 6) == 35
    assert code_levels(deck, "code", 7) == 77
    with pytest.raises(ValueError):
        lane.build_deck("header.spice", "cells.spice", "channel.sp", VDD, 50e-9, [], {"ctle": 5}, RELEASE)


def test_deck_neighbours_are_not_shifted_copies():
    _, bits = lane.build_deck("header.spice", "cells.spice", "channel.sp", VDD, 50e-9, [],
                              {"ctle": 7, "coarse": 16, "trim_even": 32, "trim_odd": 32, "delay": 80}, RELEASE)
    left, right = bits["left"], bits["right"]
    assert all(not np.array_equal(left[:127], right[k:k + 127]) for k in range(len(right) - 127))
    assert bits["victim"][:14].tolist() == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]


def test_deck_saves_what_the_analysis_reads():
    deck, _ = lane.build_deck("header.spice", "cells.spice", "channel.sp", VDD, 50e-9, [],
                              {"ctle": 7, "coarse": 16, "trim_even": 32, "trim_odd": 32, "delay": 80}, RELEASE)
    save = next(line for line in deck.splitlines() if line.startswith("save "))
    for vector in ("v(left_serial)", "v(right_serial)", "v(victim_serial)", "v(ck_d)", "v(ckb_d)", "i(vvdd_delay)"):
        assert vector in save.split()
    for side in ("left", "right"):
        assert f"xtx_{side}_mux {side}_even {side}_odd ck1g ck1gb {side}_serial vdd_other 0 tx_mux2" in deck
        assert f"xtx_{side} {side}_serial {side}_tx_pad vdd_other 0 tx_driver" in deck


def test_deck_puts_the_far_transmitter_on_its_own_supply():
    codes = {"ctle": 7, "coarse": 16, "trim_even": 32, "trim_odd": 32, "delay": 80}
    same, _ = lane.build_deck("header.spice", "cells.spice", "channel.sp", VDD, 50e-9, [], codes, RELEASE)
    far, _ = lane.build_deck("header.spice", "cells.spice", "channel.sp", VDD, 50e-9, [], codes, RELEASE, 1.89)
    assert "vdd_far" not in same
    lines = far.splitlines()
    assert "vvdd_tx vdd_tx 0 1.89" in lines and "vvdd_rx vdd_rx 0 1.8" in lines
    assert "vvdd_far_clock vdd_far_clock 0 1.89" in lines and "vvdd_far_other vdd_far_other 0 1.89" in lines
    assert "xtx_clock_driver clock_serial clock_tx_pad vdd_far_clock 0 tx_driver" in lines
    assert "xtx_left left_serial left_tx_pad vdd_far_other 0 tx_driver" in lines
    assert "xclock_s2d clock_out rx_ck rx_ckb vdd_clock 0 rx_clk_s2d" in lines
    assert "xleft_frontend left_rx_pad left_out left_tia ctle2 ctle1 ctle0 vdd_other 0 rx_frontend" in lines
    assert next(line for line in lines if line.startswith("vdata0 ")).split()[4] == "1.89"
    assert "i(vvdd_far_clock)" in next(line for line in lines if line.startswith("save "))


def test_energy_takes_the_far_supply(tmp_path):
    known = lane_case(tmp_path, far=1.62)
    code, figures, output = run_lane(tmp_path)
    assert code == 0, output
    assert figures["energy_pj_per_bit"] == pytest.approx(FAR_ENERGY_PJ, rel=1e-3)
    assert figures["energy_pj_per_bit"] != pytest.approx(known["energy_pj_per_bit"], rel=1e-2)


def test_release_per_corner():
    assert lane.release_time("ss") > lane.release_time("tt") > lane.release_time("ff")
    assert lane.release_time("nocorner") == lane.release_time("ss")


# ngspice's failures
RECOVERED = """Error: 2.24094e+156, 2 out of range for ^
    in line b.xtx_victim.xrs.x0.brbody

Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_an_abandoned_operating_point_try_is_not_a_failure():
    assert not lane.ngspice_failed(0, "Initial Transient Solution\n", RECOVERED)
    assert not lane.ngspice_failed(0, "", "")


def test_an_error_without_a_finished_operating_point_fails():
    lines = RECOVERED.splitlines()
    assert lane.ngspice_failed(0, "", "\n".join(lines[:-1]))
    assert lane.ngspice_failed(0, "", "\n".join(line for line in lines if "stepping failed" not in line))


def test_an_error_after_the_operating_point_fails():
    assert lane.ngspice_failed(0, "", RECOVERED + "Error: timestep too small\n")
    assert lane.ngspice_failed(0, "", RECOVERED + "fatal: out of memory\n")


def test_an_error_on_stdout_or_an_exit_fails():
    assert lane.ngspice_failed(0, "Error: no such vector v(q)\n", RECOVERED)
    assert lane.ngspice_failed(1, "", "")


def test_lane_deck_simulates_the_front_end_of_the_netlist_it_is_given():
    codes = {"ctle": 7, "coarse": 16, "trim_even": 32, "trim_odd": 32, "delay": 80}
    deck, _ = lane.build_deck("header.spice", "cells.spice", "channel.sp", VDD, 50e-9, [], codes, RELEASE)
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    assert "cells.spice" in includes
    assert not [path for path in includes if Path(path).name in ("rx_frontend.sp", "rx_tia.sp", "rx_ctle.sp")]
    assert "xvictim_frontend victim_rx_pad victim_out victim_tia ctle2 ctle1 ctle0 vdd_rx 0 rx_frontend" in deck
