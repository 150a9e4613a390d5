#!/usr/bin/env python3
"""Transistor lane bench."""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import compare, crosstalk, energy, eye, prbs, waves  # noqa: E402
from model import blocks  # noqa: E402
from model.link import Link  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model_stage  # noqa: E402

UI = 500e-12
BIT_RATE = 1 / UI
PERIOD = 2 * UI
WORDS = 12
VICTIM = (0x7F, "x7+x6+1")
# Each neighbour runs its own PRBS7 polynomial, so their edges meet in all four pairings (seeds of one polynomial
# give one sequence shifted, whose common edges always oppose)
NEIGHBOURS = {"left": (0x35, "x7+x3+1"), "right": (0x5A, "x7+x4+1")}

CODE_RANGES = {"ctle": 7, "coarse": 31, "trim_even": 63, "trim_odd": 63, "delay": 127}


def read_codes(path, corner):
    """Codes from a JSON file: each code name maps to its value and its reason."""
    try:
        content = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(content, dict):
        raise ValueError(f"{path}: not a JSON object")
    if "corner" in content and content.pop("corner") != corner:
        raise ValueError(f"{path}: codes are for another corner than {corner}")
    unknown = set(content) - set(CODE_RANGES)
    missing = set(CODE_RANGES) - set(content)
    if unknown or missing:
        raise ValueError(f"{path}: unknown codes {sorted(unknown)}, missing codes {sorted(missing)}")
    codes = {}
    for name, highest in CODE_RANGES.items():
        entry = content[name]
        if not isinstance(entry, dict) or set(entry) != {"value", "reason"}:
            raise ValueError(f"{path}: {name} needs exactly a value and a reason")
        value, reason = entry["value"], entry["reason"]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= highest:
            raise ValueError(f"{path}: {name} value {value!r} is not an integer from 0 to {highest}")
        if not isinstance(reason, str) or not reason.strip():
            raise ValueError(f"{path}: {name} has no reason")
        codes[name] = (value, reason.strip())
    return codes


# Bench timing
SOURCE_RESISTANCE = 100
EDGE = 50e-12
TX_RESET_RELEASE = 2.2e-9
# Words change 3.5 ns after the clock edge that follows reset release, then every 4 ns
DATA_LAUNCH = 1.75e-9
# Each neighbour's bit pairs reach its last serializer rank 0.38 ns after each 1 ns mark, while ck1g is low at every
# corner (ck1g falls at 0.13, 0.22 and 0.05 ns and rises at 0.63, 0.73 and 0.56 ns after it at tt, ss and ff, from a
# tx_clkdiv run at each corner), so ck1g times the neighbours' edges as it times the victim's
NEIGHBOUR_CHANGE = 0.38e-9
# Receive reset release per corner: the forwarded clock at the slicers has settled to within about 3 ps of its final
# phase and duty cycle by then. rx_clk_s2d's AC-coupled limiters settle the even-to-odd interval within 3 ps by
# 18 ns at tt, 16 ns at ff and 18 ns at ss and at ss, -40 C (clock deck of the block simulations at CTLE code 7).
# Other corners take the longest.
RX_RESET_RELEASE = {"tt": 18.4e-9, "ss": 20.4e-9, "ff": 16.4e-9}
SETTLE = 4e-9
# 16 words, 128 bits compared
CAPTURES = 14

# Transient steps and tolerances
# Without a maximum, ngspice never steps further than the print step, so the truncation error now sets the step.
# Against a 5 ps limit and the default tolerances, the eye at tt moved by about 1 % and the slicer clocks came about
# 20 ps later, in under half the time. abstol and vntol at 1 nA and 0.1 mV spare Newton iterations on nodes and
# devices near zero; at ff they moved the slicer clocks by under 4 ps either way.
TRAN_STEP = 5e-12
TRAN_MAX_STEP = 50e-12
TRAN_OPTIONS = "trtol=14 abstol=1e-9 vntol=1e-4"

# Parents of the listed cells
PARENTS = ["tx_clkdiv", "tx_serializer"]

# Blocks grouped by supply for the energy figure
SUPPLIES = ["vdd_tx", "vdd_rx", "vdd_delay", "vdd_clock", "vdd_other"]
OWN = ["vdd_tx", "vdd_rx", "vdd_delay"]
SHARED = ["vdd_clock"]
# With the far transmitter on its own supply, its clock path counts as shared and its neighbours as neither
FAR_CLOCK = "vdd_far_clock"
FAR_OTHER = "vdd_far_other"

# Vectors the figures read
VECTORS = (["v(slicer_p)", "v(slicer_n)", "v(ck_d)", "v(ckb_d)", "v(ck4)"] + [f"v(q{bit})" for bit in range(8)]
           + ["v(victim_serial)", "v(left_serial)", "v(right_serial)"]
           + [f"i(v{supply})" for supply in SUPPLIES])


def pwl(times_values):
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in times_values)


def bit_pwl(bits, start, step, vdd, edge=EDGE):
    """PWL of a bit sequence, one bit per step, changing at start + k*step with real edges."""
    points = [(0.0, vdd * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = start + k * step
            points += [(t - edge / 2, vdd * bits[k - 1]), (t + edge / 2, vdd * bits[k])]
    return pwl(points)


def code_sources(prefix, nodes, value, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0
        lines.append(f"v{prefix}{bit} {nodes}{bit} 0 {level}")
    return lines


def drop_subcircuits(netlist, names):
    """Remove the named subcircuits from a netlist, so stand-ins can replace them."""
    out, skipping = [], False
    for line in netlist.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt" and head[1].lower() in names:
            skipping = True
        if not skipping:
            out.append(line)
        if head and head[0].lower() == ".ends" and skipping:
            skipping = False
    return "\n".join(out)


def release_time(corner):
    """Receive reset release of a corner."""
    return RX_RESET_RELEASE.get(corner, max(RX_RESET_RELEASE.values()))


def build_deck(header, netlist, channel, vdd, stop, standins, codes, release, far_vdd=None):
    """Deck of the whole lane; codes maps ctle, coarse, trim_even, trim_odd and delay to their values.

    far_vdd puts every transmitter, its clock and its data on a supply of that voltage."""
    missing = set(CODE_RANGES) - set(codes)
    if missing:
        raise ValueError(f"codes missing: {sorted(missing)}")
    victim_bits = prbs.prbs7(WORDS * 16, *VICTIM)
    victim_bytes = prbs.gearbox_bytes(prbs.pack_words(victim_bits))
    neighbour_bits = {side: prbs.prbs7(WORDS * 16 + 64, *NEIGHBOURS[side]) for side in ("left", "right")}

    lines = [f"* armorlane lane, {len(victim_bits)} bits of PRBS7",
             f".include {header}",
             f".include {netlist}",
             f".include {channel}",
             f".include {ROOT}/benches/fixtures/rx_delay_input.sp",
             f".include {ROOT}/benches/fixtures/rx_div_input.sp"]
    for name in PARENTS:
        if name not in standins:
            lines.append(f".include {ROOT}/circuits/{name}.sp")
    for name in standins:
        lines.append(f".include {ROOT}/benches/standins/{name}.sp")

    # Supplies by group
    far = far_vdd is not None
    tx_vdd, tx_clock, tx_other = (far_vdd, FAR_CLOCK, FAR_OTHER) if far else (vdd, "vdd_clock", "vdd_other")
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {tx_vdd if supply == 'vdd_tx' else vdd}")
    if far:
        lines += [f"v{supply} {supply} 0 {far_vdd}" for supply in (FAR_CLOCK, FAR_OTHER)]

    # Clock and reset sources
    lines.append(f"vclock clock_source 0 pulse(0 {tx_vdd} {UI / 2 - EDGE / 2:.4e} {EDGE} {EDGE} "
                 f"{UI - EDGE:.4e} {PERIOD})")
    lines.append("rclock clock_source clock_in " + str(SOURCE_RESISTANCE))
    lines.append(f"vtx_reset tx_reset_source 0 pwl(0 {tx_vdd} {TX_RESET_RELEASE:.4e} {tx_vdd} "
                 f"{TX_RESET_RELEASE + EDGE:.4e} 0)")
    lines.append(f"rtx_reset tx_reset_source tx_reset {SOURCE_RESISTANCE}")
    lines.append(f"vrx_reset rx_reset_source 0 pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)")
    lines.append(f"rrx_reset rx_reset_source rx_reset {SOURCE_RESISTANCE}")

    # Transmit dividers and forwarded clock
    lines.append(f"xtx_clkdiv clock_in tx_reset ck1g ck1gb ck500 ck500b ck250 ck250b ck125 {tx_clock} 0 tx_clkdiv")
    lines.append(f"xtx_clock_mux {tx_clock} 0 ck1g ck1gb clock_serial {tx_clock} 0 tx_mux2")
    lines.append(f"xtx_clock_driver clock_serial clock_tx_pad {tx_clock} 0 tx_driver")

    # Select pins of the other 15 serializers, and the RTL clock inputs
    # The two neighbours' last ranks are in the deck, so ck1g and ck1gb carry 13 of the 15 estimated loads
    for net, load in (("ck1g", 91), ("ck1gb", 91), ("ck500", 180), ("ck500b", 180), ("ck250", 380),
                      ("ck250b", 360), ("ck125", 20)):
        lines.append(f"cbus_{net} {net} 0 {load}f")

    # Victim serializer data, launched after each ck250 rising edge
    for bit in range(8):
        levels = [(word >> bit) & 1 for word in victim_bytes]
        lines.append(f"vdata{bit} data_source{bit} 0 pwl({bit_pwl(levels, DATA_LAUNCH, 4 * PERIOD, tx_vdd)})")
        lines.append(f"rdata{bit} data_source{bit} data{bit} {SOURCE_RESISTANCE}")
    data = " ".join(f"data{bit}" for bit in range(8))
    lines.append(f"xtx_serializer {data} ck1g ck1gb ck500 ck500b ck250 ck250b victim_serial vdd_tx 0 tx_serializer")
    lines.append("xtx_victim victim_serial victim_tx_pad vdd_tx 0 tx_driver")

    # Neighbours on their own PRBS, each through the last rank of a serializer on ck1g
    for side in ("left", "right"):
        bits = neighbour_bits[side]
        for half, name in ((0, "even"), (1, "odd")):
            pairs = bit_pwl(bits[half::2], NEIGHBOUR_CHANGE, PERIOD, tx_vdd)
            lines.append(f"v{side}_{name} {side}_{name}_source 0 pwl({pairs})")
            lines.append(f"r{side}_{name} {side}_{name}_source {side}_{name} {SOURCE_RESISTANCE}")
        lines.append(f"xtx_{side}_mux {side}_even {side}_odd ck1g ck1gb {side}_serial {tx_other} 0 tx_mux2")
        lines.append(f"xtx_{side} {side}_serial {side}_tx_pad {tx_other} 0 tx_driver")

    # Channels
    lines.append("xchannel left_tx_pad victim_tx_pad right_tx_pad left_rx_pad victim_rx_pad right_rx_pad 0 channel3")
    lines.append("xclock_channel clock_tx_pad clock_rx_pad 0 channel1")

    # Receive front ends
    for name, supply in (("victim", "vdd_rx"), ("left", "vdd_other"), ("right", "vdd_other"),
                         ("clock", "vdd_clock")):
        lines.append(f"xesd_{name} {name}_rx_pad {supply} 0 io_esd")
        lines.append(f"x{name}_frontend {name}_rx_pad {name}_out {name}_tia ctle2 ctle1 ctle0 {supply} 0 rx_frontend")
    lines += code_sources("ctle", "ctle", codes["ctle"], 3, vdd)
    for side in ("left", "right"):
        lines.append(f"x{side}_s2d {side}_out 0 vdd_other 0 0 0 0 {side}_outp {side}_outn vdd_other 0 rx_s2d")

    # Forwarded clock to the slicers
    lines.append("xclock_s2d clock_out rx_ck rx_ckb vdd_clock 0 rx_clk_s2d")
    lines.append("xclock_buffer rx_ck rx_ckb ck_tree ckb_tree vdd_clock 0 rx_clkbuf")
    # rx_div clocks only the receive logic, which is not in the deck, so its input stage stands for its load
    lines.append("xrx_div ck_tree vdd_clock 0 rx_div_input")
    code = " ".join(f"code{bit}" for bit in reversed(range(7)))
    lines.append(f"xdelay ck_tree ckb_tree {code} ck_d ckb_d vdd_delay 0 rx_delay")
    lines += code_sources("code", "code", codes["delay"], 7, vdd)
    lines.append("xdelay_others ck_tree ckb_tree vdd_other 0 rx_delay_inputs")

    # Victim data path
    # The front end inverts, so the slicers take rx_s2d's outputs crossed.
    coarse = " ".join(f"coarse{bit}" for bit in reversed(range(5)))
    lines.append(f"xs2d victim_out 0 {coarse} slicer_n slicer_p vdd_rx 0 rx_s2d")
    lines += code_sources("coarse", "coarse", codes["coarse"], 5, vdd)
    even = " ".join(f"trim_even{bit}" for bit in reversed(range(6)))
    odd = " ".join(f"trim_odd{bit}" for bit in reversed(range(6)))
    lines.append(f"xslicer_even slicer_p slicer_n ck_d {even} d_even d_evenb vdd_rx 0 rx_slicer")
    lines.append(f"xslicer_odd slicer_p slicer_n ckb_d {odd} d_odd d_oddb vdd_rx 0 rx_slicer")
    lines += code_sources("trim_even", "trim_even", codes["trim_even"], 6, vdd)
    lines += code_sources("trim_odd", "trim_odd", codes["trim_odd"], 6, vdd)
    q = " ".join(f"q{bit}" for bit in reversed(range(8)))
    lines.append(f"xdemux d_even d_odd ck_d rx_reset {q} ck4 vdd_rx 0 rx_demux")
    for bit in range(8):
        lines.append(f"cfifo{bit} q{bit} 0 5f")
    lines.append("cfifo_clock ck4 0 10f")

    # Run, saving only what the figures read
    # KLU is twice as fast as the default solver on this deck
    vectors = " ".join(VECTORS + ([f"i(v{FAR_CLOCK})"] if far else []))
    # At ff with CTLE code 3 source stepping failed, and the transient operating point then ran a transmitter's
    # res_xhigh_po voltage coefficient off to 1e154. A 1 Gohm shunt at every node, 1 nA a volt, lets the stepping
    # finish; mid-rail nodesets helped at ff but broke the operating point at tt. With the extracted front end,
    # source stepping failed at ff and ss, -40 C and the transient operating point at ff had not finished after
    # 45 minutes, while dynamic gmin stepping, which ngspice tries first, found it in under 20 s; tt and ss need
    # neither.
    lines += [".options klu",
              f".options {TRAN_OPTIONS}",
              ".options rshunt=1e9",
              f".tran {TRAN_STEP:.4g} {stop:.4e} 0 {TRAN_MAX_STEP:.4g}",
              ".control",
              f"save {vectors}",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata lane.txt {vectors}",
              ".endc",
              ".end"]
    bits = {"victim": victim_bits, **neighbour_bits}
    return "\n".join(lines) + "\n", bits


def received_words(data, vdd, release):
    """Words of the demux, captured on the falling edges of ck4 after the receive reset."""
    time = data["time"]
    captures = waves.crossings(time, data["v(ck4)"], vdd / 2, -1)
    captures = captures[captures > release + 2 * PERIOD]
    if len(captures) < 4:
        raise ValueError(f"only {len(captures)} ck4 capture edges after reset")
    words = []
    for at in captures:
        word = 0
        for bit in range(8):
            if waves.sample(time, data[f"v(q{bit})"], at) > vdd / 2:
                word |= 1 << bit
        words.append(word)
    return words, captures


def edge_phase(time, value, vdd, after, against=0.0):
    """Mean time of a bit stream's mid-swing crossings after a time, modulo one UI and against a reference phase.

    The result lies in [-UI/2, UI/2); the mean is taken on the circle, so edges near the wrap do not split.
    """
    edges = np.concatenate([waves.crossings(time, value, vdd / 2, direction) for direction in (+1, -1)])
    edges = edges[edges > after]
    if len(edges) < 8:
        raise ValueError(f"only {len(edges)} edges in a serial stream")
    angle = 2 * np.pi * (edges - against) / UI
    return np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) * UI / (2 * np.pi)


def analyse(data, bits, vdd, stop, release, far_vdd=None):
    figures = {}
    words, captures = received_words(data, vdd, release)
    received = compare.words_to_bits(words)
    victim = bits["victim"]
    errors, compared, latency = compare.align_and_count(victim, received, len(victim) - len(received))
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared

    # Eye at the slicer input, after settling
    time = data["time"]
    differential = data["v(slicer_p)"] - data["v(slicer_n)"]
    t_first = release - SETTLE
    count = int((min(stop, time[-1]) - t_first) / UI) - 2
    skip_range = (0, len(victim) - count - 1)
    height, width, centre, _ = eye.eye_opening(time, differential, victim, UI, t_first, count, skip_range)
    figures["eye_height_mv"] = height * 1e3
    figures["eye_width_ui"] = width

    # Common mode of the slicer inputs over the same bits, peak to peak (design review Z2)
    window = (time >= t_first) & (time <= t_first + count * UI)
    common = (data["v(slicer_p)"][window] + data["v(slicer_n)"][window]) / 2
    figures["slicer_common_mode_swing_mv"] = float(np.ptp(common)) * 1e3

    # Where the even slicer samples against the eye centre, at the first edge after the receive reset, when the
    # clock has settled
    even_edges = waves.crossings(time, data["v(ck_d)"], vdd / 2, +1)
    odd_edges = waves.crossings(time, data["v(ckb_d)"], vdd / 2, +1)
    figures["sampling_offset_ps"] = eye.sampling_offset(even_edges[even_edges > release], centre, UI) * 1e12

    # Even sampling edge to the next odd one over the compared words, the one farthest from half a period
    intervals = eye.sampling_intervals(even_edges, odd_edges, release, PERIOD)
    figures["sampling_interval_ps"] = eye.worst_interval(intervals, UI) * 1e12

    # Threshold margin of the compared bits, at each slicer's own clock edges
    # The threshold is differential 0 at the slicer input: the trim acts inside the slicer, so its effect is not
    # seen here
    bit_zero = eye.bit_alignment(time, differential, victim, UI, t_first, count, skip_range)
    edges, index = eye.sampled_bits(np.concatenate([even_edges, odd_edges]), bit_zero, UI,
                                    latency, latency + compared)
    if not np.array_equal(np.sort(index), np.arange(latency, latency + compared)):
        raise ValueError("the slicer clock edges do not take each compared bit once")
    samples = waves.sample(time, differential, edges)
    figures["threshold_margin_mv"] = eye.threshold_margin(samples, victim[index]) * 1e3

    # Neighbour edge pairings over the compared bits, on the victim's transmit bit grid
    serial = {name: data[f"v({name}_serial)"] for name in ("victim", "left", "right")}
    phase = edge_phase(time, serial["victim"], vdd, t_first)
    skew = [edge_phase(time, serial[side], vdd, t_first, phase) for side in ("left", "right")]
    figures["neighbour_skew_ps"] = max(skew, key=abs) * 1e12
    if max(abs(value) for value in skew) > UI / 4:
        raise ValueError(f"neighbour edges sit {figures['neighbour_skew_ps']:.0f} ps from the victim's")
    grid = phase + (np.arange(int((time[-1] - phase) / UI)) + 0.5) * UI
    sent = {name: (waves.sample(time, wave, grid) > vdd / 2).astype(np.uint8) for name, wave in serial.items()}
    slips, _, start = compare.align_and_count(sent["victim"], victim[latency:latency + compared],
                                              len(grid) - compared)
    if slips:
        raise ValueError(f"the victim's serial data differs from the sent stream in {slips} bits")
    pairings = crosstalk.edge_pairings(sent["left"][start:start + compared], sent["right"][start:start + compared])
    for name, number in pairings.items():
        figures["neighbour_edges_" + name.replace(",", "").replace(" ", "_")] = number

    # Energy from supply currents
    t_from, t_to = captures[0], captures[-1]
    voltage = {s: far_vdd if far_vdd is not None and s == "vdd_tx" else vdd for s in SUPPLIES}
    power = {s: energy.average_power(time, data[f"i(v{s})"], voltage[s], t_from, t_to) for s in SUPPLIES}
    if far_vdd is not None:
        power["vdd_clock"] += energy.average_power(time, data[f"i(v{FAR_CLOCK})"], far_vdd, t_from, t_to)
    figures["energy_pj_per_bit"] = energy.energy_per_bit(
        sum(power[s] for s in OWN), sum(power[s] for s in SHARED), BIT_RATE) * 1e12
    for supply in OWN + SHARED:
        figures[f"power_{supply}_mw"] = power[supply] * 1e3
    return figures, latency, pairings, sent


def plot_eye(data, figures, path, source, release):
    """Fold the slicer input over two UI from the eye window on."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = data["time"]
    keep = time > release - SETTLE
    differential = (data["v(slicer_p)"] - data["v(slicer_n)"])[keep] * 1e3
    folded = np.mod(time[keep] - time[keep][0], 2 * UI) * 1e12
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.plot(folded, differential, ",", color="tab:blue", alpha=0.4)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"transistor lane, rx_frontend extracted and the rest schematic, {source}", fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def timing(release):
    """Bench timing that analyse() relies on, recorded with each run."""
    return {"rx_reset_release": release, "settle": SETTLE, "neighbour_change": NEIGHBOUR_CHANGE, "ui": UI}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("lane", "model"), default="lane",
                        help="model: block simulations and the link model only; lane: then training and the "
                             "transistor lane")
    parser.add_argument("--codes", metavar="FILE", help="JSON of the codes ctle, coarse, trim_even, trim_odd and delay, "
                        "each with its value and its reason; without it the RTL trains them on the model")
    parser.add_argument("--standins", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    parser.add_argument("--channel", default=str(ROOT / "build/channel/channel.sp"))
    parser.add_argument("--analyse", metavar="FOLDER", help="measure an earlier run's lane.txt again, without simulating")
    parser.add_argument("--plot", metavar="PNG", help="also draw the eye at the slicer input")
    args = parser.parse_args()
    standins = [name for name in args.standins.split(",") if name]
    if args.analyse:
        run = Path(args.analyse)
        settings = json.loads((run / "lane.json").read_text())
        release = settings.get("timing", {}).get("rx_reset_release")
        if release is None or settings["timing"] != timing(release):
            sys.exit(f"lane: {run} was run with other bench timing than this bench's")
        vdd, far_vdd, stop = settings["vdd"], settings.get("far_vdd"), settings["stop"]
        label = f"{settings.get('corner', 'unknown corner')}, codes {settings.get('codes', 'unknown')}"
        bits = {name: np.array(value, dtype=np.uint8) for name, value in settings["bits"].items()}
        print(f"lane: measuring {run} again")
    else:
        outcome = simulate(args, standins)
        if outcome is None:
            return
        vdd, far_vdd, stop, release, bits, run, link, codes = outcome
        label = "this run"

    data = waves.read_wrdata(run / "lane.txt")
    if data["time"][-1] < stop * 0.999:
        sys.exit(f"lane: simulation stopped at {data['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.0f} ns")
    figures, offset, pairings, sent = analyse(data, bits, vdd, stop, release, far_vdd)
    if not args.analyse:
        print("lane: the model replays the lane's own sequences", flush=True)
        try:
            figures.update(model_stage.agreement(link, codes["ctle"][0], codes["delay"][0], sent, figures, UI,
                                                 release - SETTLE))
        except (model_stage.StageError, ValueError) as error:
            sys.exit(f"lane: agreement: {error}")
    if args.plot:
        plot_eye(data, figures, args.plot, label, release)
    print(f"lane: first received bit is bit {offset} of the sent stream")
    print("lane: threshold is differential 0 at the slicer input; the trim acts inside the slicer")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    missing = crosstalk.missing_pairings(pairings)
    if missing:
        sys.exit("lane: neighbours never switch together as " + "; ".join(missing) + " in the compared bits")


def simulate(args, standins):
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        run = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"lane: {missing} is not set; run the lane through signoff (make lane)")
    # A corner may put the far transmitter on the other end of the supply range
    far_vdd = os.environ.get("SIGNOFF_VDD_TX")
    try:
        far_vdd = None if far_vdd is None else float(far_vdd)
    except ValueError:
        sys.exit(f"lane: SIGNOFF_VDD_TX is not a number: {far_vdd!r}")
    if not Path(args.channel).is_file():
        sys.exit(f"lane: {args.channel} is missing; make channel first")

    # Block simulations and the link model at this corner
    print(f"lane: block simulations for the link model at {corner}", flush=True)
    try:
        parameters_path, parameters = model_stage.block_parameters(run, header, netlist_path, vdd, corner)
        link = Link.from_parameters(parameters)
        ctle, ctle_reason, _ = model_stage.choose_ctle(link)
        model_figures = model_stage.model_figures(link, ctle)
        if args.bench != "model" and parameters["clock"].get("ctle_code") != ctle:
            parameters_path, parameters = model_stage.clock_at_code(run, header, netlist_path, vdd, corner,
                                                                    parameters, ctle)
            link = Link.from_parameters(parameters)
    except (blocks.BlockError, model_stage.StageError, ValueError) as error:
        sys.exit(f"lane: model: {error}")
    print(f"lane: model at CTLE code {ctle}: {ctle_reason}")
    for name, value in model_figures.items():
        print(f"{name} = {value:.6g}")
    clock_code = parameters["clock"]["ctle_code"]
    print(f"lane: forwarded clock at rx_clk_s2d's input, CTLE code {clock_code}")
    print(f"clock_swing_mv = {parameters['clock']['input_swing_v'] * 1e3:.6g}")
    if args.bench == "model":
        return None

    # Codes, trained by the RTL on the model unless given
    try:
        if args.codes:
            codes, source = read_codes(args.codes, corner), f"codes from {args.codes}, not trained"
        else:
            print("lane: the RTL trains in Icarus around the model", flush=True)
            trained = model_stage.train(parameters_path, ctle, run)
            codes = {"ctle": (ctle, ctle_reason), "coarse": tuple(trained["coarse"]),
                     "trim_even": tuple(trained["trim_even"]),
                     "trim_odd": tuple(trained["trim_odd"]), "delay": tuple(trained["delay_code"])}
            source = f"codes trained on the model at {corner}"
    except (ValueError, model_stage.StageError) as error:
        sys.exit(f"lane: {error}")
    print(f"lane: {source}")
    for name, (value, reason) in codes.items():
        print(f"lane: {name} code {value}: {reason}")
    values = {name: value for name, (value, _) in codes.items()}

    # Cells, less those replaced by stand-ins
    netlist = drop_subcircuits(Path(netlist_path).read_text(), set(standins))
    (run / "lane_cells.spice").write_text(netlist)
    (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    release = release_time(corner)
    stop = release + (CAPTURES + 2.5) * 4 * PERIOD
    deck, bits = build_deck(header, run / "lane_cells.spice", args.channel, vdd, stop, standins, values, release,
                            far_vdd)
    (run / "lane.sp").write_text(deck)
    settings = {"vdd": vdd, "far_vdd": far_vdd, "stop": stop, "corner": corner, "codes": values,
                "timing": timing(release), "bits": {name: value.tolist() for name, value in bits.items()}}
    (run / "lane.json").write_text(json.dumps(settings))
    if standins:
        print("lane: behavioural stand-ins for " + ", ".join(standins))
    transmitter = "" if far_vdd is None else f", far transmitter at {far_vdd} V"
    print(f"lane: simulating {len(bits['victim'])} bits at {corner}{transmitter}, {stop * 1e9:.1f} ns, receive reset "
          f"released at {release * 1e9:.1f} ns", flush=True)
    result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=run, capture_output=True, text=True)
    (run / "lane.log").write_text(result.stdout + result.stderr)
    if ngspice_failed(result.returncode, result.stdout, result.stderr):
        sys.exit(f"lane: ngspice failed (exit {result.returncode}); see {run / 'lane.log'}")
    return vdd, far_vdd, stop, release, bits, run, link, codes


# ngspice's operating point at fs, 125 C, 1.89 V: Newton's first try runs the transmitter's res_xhigh_po voltage
# coefficient out of range, source stepping fails, and the transient operating point finishes with every node within
# the rails. The error line of the abandoned try comes before both notes on stderr.
ABANDONED_TRY = re.compile(r"stepping failed", re.I)
OPERATING_POINT_FOUND = "Note: Transient op finished successfully"


def ngspice_failed(returncode, stdout, stderr):
    """A non-zero exit, or an error line other than one of an operating-point try that ngspice abandoned for a
    transient operating point that then finished."""
    if returncode != 0:
        return True
    lines = stderr.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == OPERATING_POINT_FOUND]
    abandoned = [index for index, line in enumerate(lines[:found[-1]]) if ABANDONED_TRY.search(line)] if found else []
    cut = abandoned[-1] if abandoned else 0
    kept = "\n".join(line for index, line in enumerate(lines) if index >= cut)
    return bool(re.search(r"^\s*(error|fatal)", stdout + "\n" + kept, re.I | re.M))


if __name__ == "__main__":
    main()
