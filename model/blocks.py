#!/usr/bin/env python3
"""Block simulations for the link model."""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waves  # noqa: E402
from model import block_store, link, training  # noqa: E402

UI = 500e-12
PERIOD = 2 * UI
SOURCE_RESISTANCE = 100
EDGE = 50e-12

# Shared AC grid, log spaced so the back-termination and bias corners are resolved; whole decades,
# since ac and noise step a partial last decade differently
FREQUENCY_START = 1e6
FREQUENCY_STOP = 100e9
POINTS_PER_DECADE = 50

LANE_CTLE_CODE = 7
LANE_TRIM = 32
CTLE_CODES = list(range(8))
TRIM_CODES = [0, 16, 31, 32, 48, 63]
LANE_COARSE = 16
# rx_s2d's coarse trim, measured at the fine trim's centre after the fine codes
COARSE_CODES = [0, 31]
DELAY_CODES = [0, 32, 64, 96, 127]

# Stimulus and transient lengths
DECISION_INPUT = 0.010
# the back-termination's 10 pF charges through RS with a time constant near 21 ns
DRIVER_STOP = 200e-9
DRIVER_FINE_STOP = 6e-9
DRIVER_CLOCK_CYCLES = 6
# the front end takes about 10 ns to settle after the supply comes up at ss, which the AC-coupled clock receiver sees
CLOCK_FIRST_WINDOW = 16e-9
# the AC-coupled clock receiver starts within about 4 ns at the crossings
CLOCK_FIRST_EDGE = 5e-9
CLOCK_WINDOW = 5e-9
# code 127 delays an edge by 2.9 ns at ss, which left only one settled edge in a 5 ns window
CLOCK_LAST_WINDOW = 7e-9
# the unit lines of rx_delay settled more than 0.45 ns after a code step at ss
CLOCK_ENTRY_MARGIN = 0.8e-9
NOISE_BAND = 1.5e9

# Leaf cells the decks need from the netlist; the parent tx_clkdiv comes from circuits/
LEAVES = ["tx_div2", "tx_mux2", "tx_driver", "io_esd", "rx_frontend", "rx_s2d", "rx_slicer",
          "rx_clk_s2d", "rx_clkbuf", "rx_delay"]
# Schematic files of a leaf that is drawn, for a run outside signoff
SCHEMATICS = {"rx_frontend": ["rx_frontend", "rx_tia", "rx_ctle"]}
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TAG = "blocks:"


class BlockError(RuntimeError):
    """A deck that failed, or a result that can't be trusted."""


# Running ngspice
def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, deck):
    """Run one deck in batch mode; returns its output and the CPU seconds it took.

    Within a sign-off run a deck already run with the same text and included files comes from the block store,
    at no CPU."""
    folder = Path(folder)
    try:
        entry = block_store.entry_of(deck, folder)
        stored = block_store.fetch(entry, deck, name, folder)
    except (block_store.StoreError, OSError) as error:
        raise BlockError(f"{name}: {error}") from None
    if stored is not None:
        (folder / f"{name}.log").write_text(stored)
        print(f"{TAG} {name}: the same deck already ran in this sign-off run; its output comes from the block store",
              flush=True)
        return stored, 0.0
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    before = cpu_of_children()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    cpu = cpu_of_children() - before
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    check_log(text, result.returncode, folder / f"{name}.log")
    try:
        block_store.keep(entry, deck, name, folder, text, cpu)
    except (block_store.StoreError, OSError) as error:
        raise BlockError(f"{name}: {error}") from None
    return text, cpu


FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"could not find a valid modelname|singular matrix|unknown subckt|is not defined",
                      re.I | re.M)


def check_log(text, returncode, where="ngspice"):
    """Fail on a non-zero exit or on any error line in ngspice's output."""
    if returncode != 0:
        raise BlockError(f"ngspice exited with {returncode}; see {where}")
    found = FAILURES.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BlockError(f"ngspice reported '{line.strip()}'; see {where}")


def read_figures(text, names):
    """Values echoed as 'blocks: NAME = VALUE'; every name must be there once, finite."""
    found = {}
    for match in re.finditer(rf"^{TAG}\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        name, value = match.group(1), match.group(2)
        if name in found:
            raise BlockError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BlockError(f"{name} = {value} is not a number") from None
    for name in names:
        if name not in found:
            raise BlockError(f"{name} was not printed")
        if not np.isfinite(found[name]):
            raise BlockError(f"{name} = {found[name]}")
    return found


def read_table(path, columns):
    """A wrdata file that must hold the named columns."""
    data = waves.read_wrdata(path)
    missing = [name for name in columns if name not in data]
    if missing:
        raise BlockError(f"{path}: no column {', '.join(missing)}")
    for name in columns:
        if not np.all(np.isfinite(data[name])):
            raise BlockError(f"{path}: {name} holds a value that is not finite")
    return data


def read_complex(path, real, imag):
    """A complex quantity on the shared frequency grid from a wrdata file of its real and imaginary parts."""
    data = read_table(path, ["frequency", real, imag])
    check_grid(data["frequency"], Path(path).name)
    return data[real] + 1j * data[imag]


def frequency_grid():
    """The frequencies of 'ac dec' over the shared band: ngspice spreads its points evenly up to the stop."""
    decades = np.log10(FREQUENCY_STOP / FREQUENCY_START)
    count = int(np.floor(decades * POINTS_PER_DECADE + 1e-9)) + 1
    return np.geomspace(FREQUENCY_START, FREQUENCY_STOP, count)


def ac_command():
    return f"ac dec {POINTS_PER_DECADE} {FREQUENCY_START:g} {FREQUENCY_STOP:g}"


def check_grid(frequency, where):
    expected = frequency_grid()
    if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-6):
        raise BlockError(f"{where}: frequency grid differs from {len(expected)} points, "
                         f"{FREQUENCY_START:g} to {FREQUENCY_STOP:g} Hz")


# Deck pieces
def preamble(title, header, netlist, parents=(), extra=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/circuits/{name}.sp" for name in parents]
    lines += [f".include {path}" for path in extra]
    return lines


def level_sources(prefix, value, width, vdd):
    """Static code bits, one DC source a bit, named {prefix}{bit}."""
    return [f"v{prefix}{bit} {prefix}{bit} 0 dc {vdd if (value >> bit) & 1 else 0}" for bit in range(width)]


def pwl(points):
    return " ".join(f"{t:.5e} {v:.5g}" for t, v in points)


def transmit_clock(vdd, cycles=None):
    """tx_clkdiv held in reset, so only its 1 GHz buffers switch, with the lane's ck1g loads; the clock may stop."""
    if cycles is None:
        source = f"pulse(0 {vdd} {UI / 2 - EDGE / 2:.4e} {EDGE} {EDGE} {UI - EDGE:.4e} {PERIOD})"
    else:
        # high from the start, so the muxes' latches are transparent at the operating point and hold known data
        points = [(0.0, vdd)]
        for cycle in range(cycles):
            rise = UI / 2 + cycle * PERIOD
            if cycle:
                points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, vdd)]
            points += [(rise + UI - EDGE / 2, vdd), (rise + UI + EDGE / 2, 0)]
        source = f"pwl({pwl(points)})"
    return [
        f"vclock clock_source 0 {source}",
        f"rclock clock_source clock_in {SOURCE_RESISTANCE}",
        f"vreset reset_source 0 dc {vdd}",
        f"rreset reset_source reset {SOURCE_RESISTANCE}",
        "xclkdiv clock_in reset ck1g ck1gb ck500 ck500b ck250 ck250b ck125 vdd 0 tx_clkdiv",
        "* select pins of the other 15 serializers, as in the lane",
        "cbus_ck1g ck1g 0 105f",
        "cbus_ck1gb ck1gb 0 105f",
    ]


CLOCK_PIN_LOADS = """
* clock pins of rx_slicer: tail and four precharge devices on one swinging node
.subckt slicer_clock ck vdd vss
xtail inner ck vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xprecharge inner ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
cinner inner vss 20f
.ends slicer_clock

* clock input inverter of rx_demux and rx_div
.subckt clock_input ck vdd vss
xn inner ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xp inner ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cinner inner vss 5f
.ends clock_input
"""

# The demux's data input, shared with the offset bench; as text, so that the decks read as before
DEMUX_DATA_INPUT = "\n" + (ROOT / "benches/fixtures/demux_data_input.sp").read_text().split("\n", 1)[1]


# Driver
# d0 of the last mux rises in the ck1g low half before the launching edge, d1 in the high half after it
DRIVER_D0_RISE = 3.38e-9
DRIVER_D1_RISE = 3.88e-9


def driver_deck(header, netlist, vdd):
    lines = preamble("Driver launch, open-circuit step and output impedance", header, netlist, ["tx_clkdiv"])
    lines += [f"vdd vdd 0 {vdd}", ""] + transmit_clock(vdd, DRIVER_CLOCK_CYCLES)
    lines += ["", "* last mux of the serializer and its driver, twice: pad open, and pad held at mid-rail"]
    for name, rise in (("d0", DRIVER_D0_RISE), ("d1", DRIVER_D1_RISE)):
        wave = pwl([(0, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, vdd)])
        for chain in ("open", "short"):
            lines.append(f"v{name}_{chain} {name}_{chain}_source 0 pwl({wave})")
            lines.append(f"r{name}_{chain} {name}_{chain}_source {name}_{chain} {SOURCE_RESISTANCE}")
    for chain in ("open", "short"):
        lines.append(f"xmux_{chain} d0_{chain} d1_{chain} ck1g ck1gb serial_{chain} vdd 0 tx_mux2")
        lines.append(f"xdriver_{chain} serial_{chain} pad_{chain} vdd 0 tx_driver")
    lines.append(f"vprobe pad_short 0 dc {vdd / 2}")
    lines += ["", "* driver alone for its output impedance, input static through the source resistance",
              "vd_ac d_ac_source 0 dc 0",
              f"rd_ac d_ac_source d_ac {SOURCE_RESISTANCE}",
              "xdriver_ac d_ac pad_ac vdd 0 tx_driver",
              f"vprobe_ac pad_ac 0 dc {vdd / 2} ac 1"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {DRIVER_FINE_STOP:.4e} 0 10p",
        "wrdata driver_tran.txt v(ck1g) v(d0_open) v(d1_open) v(serial_open) v(pad_open) i(vprobe)",
        "* the clock has stopped; the open pad settles through the back-termination",
        f"tran 20p {DRIVER_STOP:.4e} 0 200p",
        "wrdata driver_tail.txt v(pad_open)",
        ac_command(),
        "let z_real = real(-1 / i(vprobe_ac))",
        "let z_imag = imag(-1 / i(vprobe_ac))",
        "wrdata driver_ac_low.txt z_real z_imag",
        f"alter @vd_ac[dc] = {vdd}",
        ac_command(),
        "let z_real = real(-1 / i(vprobe_ac))",
        "let z_imag = imag(-1 / i(vprobe_ac))",
        "wrdata driver_ac_high.txt z_real z_imag",
        "echo \"blocks: driver_ac_done = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def launch_edge(time, ck1g, vdd, d0_rise, d1_rise):
    """The ck1g rising edge that launches the step; d0 must change while ck1g is low before it, d1 while high after."""
    rising = waves.crossings(time, ck1g, vdd / 2, +1)
    falling = waves.crossings(time, ck1g, vdd / 2, -1)
    after = rising[rising > d0_rise]
    if not len(after):
        raise BlockError("no ck1g rising edge after d0 changed")
    edge = after[0]
    last_fall = falling[falling < edge]
    if not len(last_fall) or last_fall[-1] > d0_rise:
        raise BlockError("d0 changed while ck1g was high, before the launching edge")
    next_fall = falling[falling > edge]
    if not len(next_fall) or not edge < d1_rise < next_fall[0]:
        raise BlockError("d1 did not change in the ck1g high half after the launching edge")
    return edge


def step_grid(length):
    """Step sampling: 2 ps over the first 3 ns, then 50 ps."""
    fine = np.arange(0, min(3e-9, length), 2e-12)
    coarse = np.arange(3e-9, length, 50e-12)
    return np.concatenate([fine, coarse])


def fifty_percent_time(time, value, start, low, high):
    """First time after start at which value crosses halfway from low to high (either direction)."""
    keep = time >= start
    direction = +1 if high > low else -1
    times = waves.crossings(time[keep], value[keep], (low + high) / 2, direction)
    if not len(times):
        raise BlockError("the step never crossed its 50 % level")
    return times[0]


def analyse_driver(folder, vdd):
    folder = Path(folder)
    tran = read_table(folder / "driver_tran.txt", ["time", "v(ck1g)", "v(pad_open)", "i(vprobe)"])
    tail = read_table(folder / "driver_tail.txt", ["time", "v(pad_open)"])
    time = tran["time"]
    if time[-1] < DRIVER_FINE_STOP * 0.999 or tail["time"][-1] < DRIVER_STOP * 0.999:
        raise BlockError("a driver transient stopped early")
    edge = launch_edge(time, tran["v(ck1g)"], vdd, DRIVER_D0_RISE, DRIVER_D1_RISE)

    # Open-circuit step from the launching edge, the fine run then the coarse one
    grid = step_grid(DRIVER_STOP - edge)
    join = DRIVER_FINE_STOP - 0.5e-9
    fine = edge + grid < join
    step = np.concatenate([waves.sample(time, tran["v(pad_open)"], edge + grid[fine]),
                           waves.sample(tail["time"], tail["v(pad_open)"], edge + grid[~fine])])
    mismatch = abs(waves.sample(time, tran["v(pad_open)"], join) - waves.sample(tail["time"], tail["v(pad_open)"], join))
    if mismatch > 2e-3:
        raise BlockError(f"the fine and coarse driver runs differ by {mismatch * 1e3:.1f} mV where they join")
    if abs(step[0]) > 0.02 * vdd:
        raise BlockError(f"open pad starts at {step[0]:.3f} V, not at 0")
    if step[-1] < 0.97 * vdd:
        raise BlockError(f"open pad reaches only {step[-1]:.3f} V of {vdd} V")

    # Short-circuit current, pad at mid-rail: its 50 % point is the launch
    current = tran["i(vprobe)"]
    low = float(np.mean(current[(time > edge - 300e-12) & (time < edge - 50e-12)]))
    high = float(np.mean(current[(time > edge + 1.0e-9) & (time < edge + 1.4e-9)]))
    if not high - low > 0:
        raise BlockError(f"short-circuit pad current does not rise ({low:.3g} to {high:.3g} A)")
    launch = fifty_percent_time(time, current, edge - 50e-12, low, high) - edge

    # Output impedance, average of both input states
    impedance = [read_complex(folder / f"driver_ac_{state}.txt", "z_real", "z_imag") for state in ("low", "high")]
    average = (impedance[0] + impedance[1]) / 2
    return {
        "launch_s": float(launch),
        "step_time_s": grid.tolist(),
        "step_open_v": step.tolist(),
        "frequency_hz": frequency_grid().tolist(),
        "impedance_real_ohm": average.real.tolist(),
        "impedance_imag_ohm": average.imag.tolist(),
        "impedance_state": "average of the input held low and held high, pad at mid-rail",
        "step_time_origin": "ck1g rising edge (50 %) at the last tx_mux2's select pin",
        "launch_definition": "ck1g rising edge (50 %) to 50 % of the short-circuit pad current step, pad at mid-rail",
        "short_circuit_a": [low, high],
        "impedance_low_input_ohm_at_100mhz": complex_at(impedance[0], 100e6),
        "impedance_high_input_ohm_at_100mhz": complex_at(impedance[1], 100e6),
    }


def complex_at(values, frequency):
    grid = frequency_grid()
    return [float(np.interp(frequency, grid, values.real)), float(np.interp(frequency, grid, values.imag))]


# Receiver
def receiver_deck(header, netlist, vdd):
    lines = preamble("Receiver from the pad to the slicer inputs", header, netlist)
    lines += [f"vdd vdd 0 {vdd}", "vcal cal 0 dc 0"]
    lines += level_sources("ctle", 0, 3, vdd)
    lines += level_sources("trim", LANE_TRIM, 6, vdd)
    lines += [
        "",
        "* current into the pad; the pad biases itself",
        "ipad 0 pad dc 0 ac 1",
        "xesd pad vdd 0 io_esd",
        "xfront pad out tia_out ctle2 ctle1 ctle0 vdd 0 rx_frontend",
        "* the lane crosses rx_s2d's outputs into the slicers",
        "xs2d out cal vdd 0 0 0 0 slicer_n slicer_p vdd 0 rx_s2d",
        "* one slicer evaluating and one precharging, as the two phases load it on average",
        f"vck_even ck_even 0 dc {vdd}",
        "vck_odd ck_odd 0 dc 0",
        "xslicer_even slicer_p slicer_n ck_even trim5 trim4 trim3 trim2 trim1 trim0 q_even qb_even vdd 0 rx_slicer",
        "xslicer_odd slicer_p slicer_n ck_odd trim5 trim4 trim3 trim2 trim1 trim0 q_odd qb_odd vdd 0 rx_slicer",
        "xdemux_even q_even vdd 0 demux_data",
        "xdemux_odd q_odd vdd 0 demux_data",
        DEMUX_DATA_INPUT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in CTLE_CODES:
        for bit in range(3):
            lines.append(f"alter @vctle{bit}[dc] = {vdd if (code >> bit) & 1 else 0}")
        lines += [
            ac_command(),
            "let zt_real = real(v(slicer_p) - v(slicer_n))",
            "let zt_imag = imag(v(slicer_p) - v(slicer_n))",
            "let zin_real = real(v(pad))",
            "let zin_imag = imag(v(pad))",
            "let zc_real = real(v(out))",
            "let zc_imag = imag(v(out))",
            f"wrdata receiver_code{code}.txt zt_real zt_imag zin_real zin_imag zc_real zc_imag",
            "* the CTLE output's level with no pad current, where rx_s2d's transfer is taken",
            "op",
            "let level = v(out)",
            f"echo \"{TAG} ctle_output_code{code}_v = $&level\"",
        ]
    for bit in range(3):
        lines.append(f"alter @vctle{bit}[dc] = {vdd if (LANE_CTLE_CODE >> bit) & 1 else 0}")
    lines += [
        "op",
        "let offset = v(slicer_p) - v(slicer_n)",
        "let common = (v(slicer_p) + v(slicer_n)) / 2",
        "let pad_level = v(pad)",
        "echo \"blocks: offset_v = $&offset\"",
        "echo \"blocks: common_v = $&common\"",
        "echo \"blocks: pad_v = $&pad_level\"",
        f"noise v(slicer_p, slicer_n) ipad dec {POINTS_PER_DECADE} {FREQUENCY_START:g} {FREQUENCY_STOP:g}",
        "setplot previous",
        "wrdata receiver_noise.txt inoise_spectrum onoise_spectrum",
        "* in calibration the low-pass keeps the front end's noise from rx_s2d",
        f"alter vcal dc = {vdd}",
        "op",
        f"noise v(slicer_p, slicer_n) ipad dec {POINTS_PER_DECADE} {FREQUENCY_START:g} {FREQUENCY_STOP:g}",
        "setplot previous",
        "wrdata receiver_calibration_noise.txt inoise_spectrum onoise_spectrum",
        "echo \"blocks: receiver_done = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def integrate_density(frequency, density, stop):
    """RMS of a noise density (per root hertz) from the first frequency up to stop, trapezoid on the power."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if stop <= frequency[0] or stop > frequency[-1]:
        raise BlockError(f"noise band end {stop:g} Hz outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    keep = frequency < stop
    f = np.append(frequency[keep], stop)
    p = np.append(power[keep], np.interp(stop, frequency, power))
    return float(np.sqrt(np.sum((p[1:] + p[:-1]) / 2 * np.diff(f))))


def analyse_receiver(folder, text):
    folder = Path(folder)
    levels = [f"ctle_output_code{code}_v" for code in CTLE_CODES]
    figures = read_figures(text, ["offset_v", "common_v", "pad_v", "receiver_done"] + levels)
    frequency = frequency_grid()
    transimpedance, to_ctle, input_by_code = {}, {}, {}
    for code in CTLE_CODES:
        data = read_table(folder / f"receiver_code{code}.txt",
                          ["frequency", "zt_real", "zt_imag", "zin_real", "zin_imag", "zc_real", "zc_imag"])
        check_grid(data["frequency"], f"receiver code {code}")
        transimpedance[str(code)] = {"real_ohm": data["zt_real"].tolist(), "imag_ohm": data["zt_imag"].tolist()}
        to_ctle[str(code)] = {"real_ohm": data["zc_real"].tolist(), "imag_ohm": data["zc_imag"].tolist()}
        input_by_code[str(code)] = {"real_ohm": data["zin_real"].tolist(), "imag_ohm": data["zin_imag"].tolist()}
    noise = read_table(folder / "receiver_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    check_grid(noise["frequency"], "receiver noise")
    if np.any(noise["inoise_spectrum"] <= 0):
        raise BlockError("input-referred noise density is not positive everywhere")
    calibration = read_table(folder / "receiver_calibration_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    check_grid(calibration["frequency"], "receiver noise in calibration")
    if np.any(calibration["onoise_spectrum"] <= 0):
        raise BlockError("output noise density in calibration is not positive everywhere")
    lane = input_by_code[str(LANE_CTLE_CODE)]
    return {
        "frequency_hz": frequency.tolist(),
        "input_impedance_real_ohm": lane["real_ohm"],
        "input_impedance_imag_ohm": lane["imag_ohm"],
        "input_impedance_code": LANE_CTLE_CODE,
        "input_impedance_by_code": input_by_code,
        "transimpedance": transimpedance,
        "transimpedance_ctle": to_ctle,
        "transimpedance_ctle_definition": ("v(out) of rx_frontend, rx_s2d's input, per ampere into the pad, loaded "
                                           "by rx_s2d and the slicers as the transimpedance is"),
        "ctle_output_v": {str(code): figures[name] for code, name in zip(CTLE_CODES, levels)},
        "ctle_output_definition": "v(out) of rx_frontend with no pad current, from the operating point at each code",
        "offset_v": figures["offset_v"],
        "offset_code": LANE_CTLE_CODE,
        "common_mode_v": figures["common_v"],
        "pad_v": figures["pad_v"],
        "noise_input_a_per_rthz": noise["inoise_spectrum"].tolist(),
        "noise_output_v_per_rthz": noise["onoise_spectrum"].tolist(),
        "noise_code": LANE_CTLE_CODE,
        "noise_input_a_rms_to_1p5ghz": integrate_density(frequency, noise["inoise_spectrum"], NOISE_BAND),
        "noise_output_v_rms_to_1p5ghz": integrate_density(frequency, noise["onoise_spectrum"], NOISE_BAND),
        "calibration_noise_output_v_rms_to_1p5ghz": integrate_density(frequency, calibration["onoise_spectrum"],
                                                                       NOISE_BAND),
    }


# rx_s2d's static transfer
TRANSFER_STEP = 2e-3
# the slope at a level is taken over this much either side of it
TRANSFER_SLOPE_SPAN = link.TRANSFER_SLOPE_SPAN
# The same circuit at the same operating point: the sweep's output at the CTLE output's level is the receiver's
# offset, and its slope there is the ratio of the two transimpedances at the lowest frequency
TRANSFER_OFFSET_TOLERANCE = 1e-3
TRANSFER_GAIN_TOLERANCE = 0.03


def transfer_deck(header, netlist, vdd):
    """rx_s2d in mission mode at coarse 16, its input swept from rail to rail.

    The slicers load rx_s2d with their gates alone, which draw no DC current, so the sweep leaves them off. With both
    slicers on, one evaluating and one precharging as in the receiver deck, it gave the same output to the last digit
    written at ff, 1.89 V, -40 C with high passives, but every point needed gmin stepping: 267 s against 19 s."""
    lines = preamble("rx_s2d's static transfer from its input to the slicer inputs", header, netlist)
    lines += [
        f"vdd vdd 0 {vdd}",
        "vcal cal 0 dc 0",
        "",
        "* the CTLE output's place, driven by a swept source",
        f"vin in 0 dc {vdd / 2}",
        "* the lane crosses rx_s2d's outputs into the slicers",
        "xs2d in cal vdd 0 0 0 0 slicer_n slicer_p vdd 0 rx_s2d",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vin 0 {vdd:g} {TRANSFER_STEP:g}",
        "let differential = v(slicer_p) - v(slicer_n)",
        "wrdata s2d_transfer.txt v(in) differential",
        f"echo \"{TAG} transfer_done = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse_transfer(folder, text, receiver, vdd):
    """The swept transfer, the CTLE output's level at each code, and the small-signal gain there.

    Fails when the sweep does not span the rails, when the transfer is not monotonic, or when it disagrees with the
    receiver deck: its output at code 7's level against the offset, its slope against the transimpedances' ratio."""
    read_figures(text, ["transfer_done"])
    data = read_table(Path(folder) / "s2d_transfer.txt", ["v(in)", "differential"])
    level_in, output = data["v(in)"], data["differential"]
    if len(level_in) < 0.9 * vdd / TRANSFER_STEP or level_in[0] > TRANSFER_STEP / 2 \
            or level_in[-1] < vdd - TRANSFER_STEP / 2:
        raise BlockError(f"the transfer sweep covers {level_in[0]:.3f} to {level_in[-1]:.3f} V in "
                         f"{len(level_in)} points, not 0 to {vdd} V")
    try:
        transfer = link.Transfer(level_in, output, vdd)
    except ValueError as error:
        raise BlockError(str(error)) from None
    levels = {str(code): float(level) for code, level in receiver["ctle_output_v"].items()}
    gains = {}
    frequency = frequency_grid()
    for code, level in levels.items():
        try:
            gains[code] = transfer.slope(level)
        except ValueError as error:
            raise BlockError(f"code {code}: {error}") from None
        slicer = receiver["transimpedance"][code]
        ctle = receiver["transimpedance_ctle"][code]
        ratio = complex(slicer["real_ohm"][0], slicer["imag_ohm"][0]) / complex(ctle["real_ohm"][0], ctle["imag_ohm"][0])
        if abs(ratio / gains[code] - 1) > TRANSFER_GAIN_TOLERANCE:
            raise BlockError(f"code {code}: the transfer's slope {gains[code]:.3f} at {level:.4f} V differs from the "
                             f"transimpedances' ratio {ratio.real:.3f}{ratio.imag:+.3f}j at {frequency[0]:g} Hz")
    lane = str(LANE_CTLE_CODE)
    at_lane = transfer.at(levels[lane])
    if abs(at_lane - receiver["offset_v"]) > TRANSFER_OFFSET_TOLERANCE:
        raise BlockError(f"the transfer gives {at_lane * 1e3:.2f} mV at code {lane}'s level, the receiver's offset "
                         f"is {receiver['offset_v'] * 1e3:.2f} mV")
    return {
        "input_v": level_in.tolist(),
        "output_v": output.tolist(),
        "supply_v": vdd,
        "definition": ("v(slicer_p) - v(slicer_n), the sign the lane's slicers see through the crossed rx_s2d "
                       "outputs, against a DC source in place of the CTLE output; rx_s2d in mission mode (cal 0) at "
                       f"coarse {LANE_COARSE}; the slicers' gates draw no DC current and are left off"),
        "quiescent_input_v": levels,
        "quiescent_definition": "the CTLE output with no pad current at each code, from the receiver deck",
        "small_signal_gain": gains,
        "gain_definition": (f"slope of the transfer over {TRANSFER_SLOPE_SPAN * 1e3:g} mV either side of each "
                            "code's quiescent level"),
        "lane_code": LANE_CTLE_CODE,
        "lane_quiescent_input_v": levels[lane],
        "lane_small_signal_gain": gains[lane],
    }


# Slicer
# The trim bias settles over about 15 clock cycles, so each code runs clocked for a window of cycles. A search
# integrator moves the input against each decision while a PWL source steps it to the code's expected threshold.
# Behind rx_s2d the decisions go round a band of about 4.5 mV, since the chain remembers its last decision, so the
# threshold is the middle of the band that the input spans at the clock edges of the window's last cycles.
SLICER_EDGE = 0.2e-9
TRIM_FIRST_CYCLES = 80
TRIM_CYCLES = 44
TRIM_AVERAGE = 24
# 1 mV a cycle takes the search round the band in about ten cycles, so each half of the average spans it
SEARCH_STEP = 1e-3
# Each window searches coarsely first: at some crossings the threshold sits 25 to 35 mV from its expected value
SEARCH_COARSE_CYCLES = (24, 10)
SEARCH_COARSE_GAIN = 4
# The search reads q late in the period: near its threshold the slicer resolved more than 0.45 ns after the edge
# at ss, -40 C, and a search on q at every instant settled where the decisions came late. It takes q's sign, since
# q overshoots the supply by 30 mV and the steps up and down would differ by 3 %
STROBE_START = 0.75
STROBE_WIDTH = 0.2
SEARCH_CAPACITANCE = 1e-12
EXPECTED_TRIM_STEP = 1.6e-3
EXPECTED_COARSE_STEP = 17.5e-3
# Just over one search step: the band's edges slip by one step now and then, and at ss, -40 C the threshold at
# code 0 still creeps by about 0.04 mV a cycle after 80 cycles
SETTLED = 1.1e-3
# A coarse window's threshold feeds only the coarse step over 30 units, so 3 mV between halves moves the step by
# under 0.1 mV. At coarse code 31, fs, 125 C, 1.89 V, the decisions go round a band twice as wide as at the fine
# codes and the halves' middles differ by 2 mV with no drift
SETTLED_COARSE = 3e-3
# Behind rx_s2d the kickback's share of the threshold builds up over the first cycles, so the decisions are timed
# after DECISION_SETTLE cycles
DECISION_SETTLE = 16
DECISION_CYCLES = 28
DECISION_AVERAGE = 4


def calibration_codes():
    """Fine and coarse code of each window: the fine codes at coarse 16, then the coarse codes at fine 32."""
    return ([(code, LANE_COARSE) for code in TRIM_CODES]
            + [(LANE_TRIM, code) for code in COARSE_CODES])


def long_window(index):
    """The first window, where everything settles, and the coarse codes, whose threshold is known only roughly."""
    return index == 0 or calibration_codes()[index][1] != LANE_COARSE


def settling_limits():
    """Settling check of each window: the fine codes' accuracy, or the coarse step's."""
    return [SETTLED if coarse == LANE_COARSE else SETTLED_COARSE for _, coarse in calibration_codes()]


def trim_windows():
    """Start time of each window, and the end of the last."""
    starts = [0.0]
    for index in range(len(calibration_codes())):
        starts.append(starts[-1] + (TRIM_FIRST_CYCLES if long_window(index) else TRIM_CYCLES) * PERIOD)
    return starts


def step_points(times, values, final=None):
    """PWL points that hold each value from its time, with real edges between."""
    points = [(0.0, values[0])]
    for at, before, after in zip(times[1:], values[:-1], values[1:]):
        if after != before:
            points += [(at - EDGE / 2, before), (at + EDGE / 2, after)]
    return points


def calibration_sources(vdd):
    """Both slicers behind rx_s2d on the front end with no pad current, the configuration the lane calibrates in.

    rx_s2d stays on the CTLE output: in calibration it takes the output's low-passed level, which with no pad
    current is the same level, and the offset bench measures what remains between the two. Alone here, the
    low-pass's 0.5 us took up the kickback's charge too slowly for the windows. A series source adds
    v(differential) to the slicer input, so the slicers still load rx_s2d and kick back into it; each is clocked
    through rx_delay's output stage sizes, the even slicer on ck and the odd on ckb.
    """
    lines = [f"vdd vdd 0 {vdd}", "vcal cal 0 dc 0"]
    lines += level_sources("ctle", LANE_CTLE_CODE, 3, vdd)
    for name, start in (("", 0.0), ("b", UI)):
        lines += [
            "",
            f"* clock{name} through rx_delay's output stage sizes behind the source resistance",
            f"vclock{name} clock{name}_source 0 pulse(0 {vdd} {SLICER_EDGE + start - EDGE / 2 - 60e-12:.4e} "
            f"{EDGE} {EDGE} {UI - EDGE:.4e} {PERIOD})",
            f"rclock{name} clock{name}_source clock{name}_a {SOURCE_RESISTANCE}",
            f"xinv1n{name} clock{name}_b clock{name}_a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            f"xinv1p{name} clock{name}_b clock{name}_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
            f"xinv2n{name} ck{name} clock{name}_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xinv2p{name} ck{name} clock{name}_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58",
        ]
    lines += [
        "",
        "* front end with no pad current into rx_s2d",
        "cpad pad 0 100f",
        "xesd pad vdd 0 io_esd",
        "xfront pad out tia_out ctle2 ctle1 ctle0 vdd 0 rx_frontend",
        "* the lane crosses rx_s2d's outputs into the slicers",
        "xs2d out cal coarse4 coarse3 coarse2 coarse1 coarse0 slicer_n slicer_p vdd 0 rx_s2d",
        "einp inp slicer_p differential 0 0.5",
        "einn inn slicer_n differential 0 -0.5",
        "xslicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 rx_slicer",
        "xslicer_odd inp inn ckb trim5 trim4 trim3 trim2 trim1 trim0 q_odd qb_odd vdd 0 rx_slicer",
        "xdemux q vdd 0 demux_data",
        "xdemux_odd q_odd vdd 0 demux_data",
        DEMUX_DATA_INPUT,
    ]
    return lines


def slicer_deck(header, netlist, vdd):
    lines = preamble("Slicer threshold against trim, calibration configuration", header, netlist)
    lines += calibration_sources(vdd)
    starts = trim_windows()
    codes = calibration_codes()
    for bit in range(6):
        values = [vdd if (fine >> bit) & 1 else 0 for fine, _ in codes]
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({pwl(step_points(starts, values))})")
    for bit in range(5):
        values = [vdd if (coarse >> bit) & 1 else 0 for _, coarse in codes]
        lines.append(f"vcoarse{bit} coarse{bit} 0 pwl({pwl(step_points(starts, values))})")
    expected = [(LANE_TRIM - fine) * EXPECTED_TRIM_STEP - coarse_units(coarse) * EXPECTED_COARSE_STEP
                for fine, coarse in codes]
    rate = SEARCH_STEP * SEARCH_CAPACITANCE / (vdd / 2 * PERIOD * STROBE_WIDTH)
    coarse_times, coarse_gains = [0.0], [SEARCH_COARSE_GAIN]
    for index, start in enumerate(starts[:-1]):
        cycles = SEARCH_COARSE_CYCLES[0] if long_window(index) else SEARCH_COARSE_CYCLES[1]
        coarse_times += [start, start + cycles * PERIOD]
        coarse_gains += [SEARCH_COARSE_GAIN, 1]
    strobe = SLICER_EDGE + STROBE_START * PERIOD
    lines += [
        "",
        "* expected threshold of each code, and the search integrator on q late in each period",
        f"vexpected expected 0 pwl({pwl(step_points(starts, expected))})",
        f"vgain gain 0 pwl({pwl(step_points(coarse_times, coarse_gains))})",
        f"vstrobe strobe 0 pulse(0 1 {strobe:.4e} {EDGE} {EDGE} {STROBE_WIDTH * PERIOD - EDGE:.4e} {PERIOD})",
        f"bsearch search 0 i = {rate * vdd / 2:.6g} * tanh((v(q) - {vdd / 2}) / 0.02) * v(strobe) * v(gain)",
        f"csearch search 0 {SEARCH_CAPACITANCE:g}",
        "rsearch search 0 1e9",
        "bdifferential differential 0 v = v(expected) + v(search)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ck) v(q) v(differential)",
        "* a 20 ps step limit stopped on a time step too small at ss, and gear moved the thresholds by 4 mV at ff",
        f"tran 5p {starts[-1]:.5e} 0 15p",
        "wrdata slicer_trim.txt v(ck) v(q) v(differential)",
        f"echo \"{TAG} trim_done = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decision_deck(header, netlist, vdd, threshold):
    """Fine code 32 and coarse 16 behind rx_s2d, the added input alternating 10 mV either side of the threshold."""
    lines = preamble("Slicer decision time", header, netlist)
    lines += calibration_sources(vdd)
    lines += level_sources("trim", LANE_TRIM, 6, vdd)
    lines += level_sources("coarse", LANE_COARSE, 5, vdd)
    times = [0.0] + [SLICER_EDGE + cycle * PERIOD - UI / 2 for cycle in range(1, DECISION_CYCLES)]
    values = [threshold + (DECISION_INPUT if cycle % 2 == 0 else -DECISION_INPUT) for cycle in range(DECISION_CYCLES)]
    lines += [
        "* input changes in the middle of each precharge half",
        f"vdifferential differential 0 pwl({pwl(step_points(times, values))})",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ck) v(q) v(qb)",
        f"tran 2p {SLICER_EDGE + DECISION_CYCLES * PERIOD:.4e} 0 5p",
        "wrdata slicer_decision.txt v(ck) v(q) v(qb)",
        f"echo \"{TAG} decision_done = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def band_middle(values):
    """Middle of the band that a search goes round."""
    return (float(np.max(values)) + float(np.min(values))) / 2


def trim_thresholds(time, ck, q, differential, vdd, starts, average=TRIM_AVERAGE, limits=None):
    """Middle of the input's band at the clock edges of each window's last cycles, with checks that the search
    changed its decisions and settled within each window's limit (SETTLED for all when none are given)."""
    if limits is None:
        limits = [SETTLED] * (len(starts) - 1)
    if len(limits) != len(starts) - 1:
        raise BlockError(f"{len(limits)} settling limits for {len(starts) - 1} trim windows")
    edges = waves.crossings(time, ck, vdd / 2, +1)
    thresholds = []
    for index in range(len(starts) - 1):
        inside = edges[(edges > starts[index]) & (edges < starts[index + 1])]
        if len(inside) < average + 4:
            raise BlockError(f"trim window {index}: only {len(inside)} clock edges")
        last = inside[-average:]
        level = waves.sample(time, differential, last)
        decisions = waves.sample(time, q, np.minimum(last + (STROBE_START + STROBE_WIDTH / 2) * PERIOD, time[-1])) > vdd / 2
        if decisions.all() or not decisions.any():
            raise BlockError(f"trim window {index}: decisions never changed, the search did not reach the threshold")
        drift = abs(band_middle(level[: average // 2]) - band_middle(level[average // 2:]))
        if drift > limits[index]:
            raise BlockError(f"trim window {index}: threshold still moving by {drift * 1e3:.2f} mV "
                             f"against {limits[index] * 1e3:.1f} mV")
        thresholds.append(band_middle(level))
    return thresholds


def fit_trim_step(codes, offsets):
    """Least-squares step of the offset against the code, positive when a higher code lowers the offset."""
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if len(codes) != len(offsets) or len(codes) < 2 or np.ptp(codes) == 0:
        raise BlockError("the trim fit needs at least two distinct codes")
    slope, _ = np.polyfit(codes, offsets, 1)
    return float(-slope)


def decision_times(time, ck, q, qb, vdd, inputs, first_edge=1):
    """Clock rising edge to the later of q and qb crossing mid-rail, for each decision whose q must change, from
    clock edge first_edge on."""
    edges = waves.crossings(time, ck, vdd / 2, +1)
    q_up, q_down = waves.crossings(time, q, vdd / 2, +1), waves.crossings(time, q, vdd / 2, -1)
    qb_up, qb_down = waves.crossings(time, qb, vdd / 2, +1), waves.crossings(time, qb, vdd / 2, -1)
    results = {"rise": [], "fall": []}
    for index, edge in enumerate(edges):
        if index < max(first_edge, 1) or index >= len(inputs) or inputs[index] == inputs[index - 1]:
            continue
        limit = edge + PERIOD / 2
        if inputs[index] > 0:
            first, second, kind = q_up, qb_down, "rise"
        else:
            first, second, kind = q_down, qb_up, "fall"
        a = first[(first > edge) & (first < limit)]
        b = second[(second > edge) & (second < limit)]
        if not len(a) or not len(b):
            raise BlockError(f"q did not follow the input at the clock edge at {edge * 1e9:.2f} ns")
        results[kind].append(max(a[0], b[0]) - edge)
    if not results["rise"] or not results["fall"]:
        raise BlockError("the decision run held no rising and falling decision")
    return results


def coarse_units(code):
    """Units of rx_s2d's coarse trim at a code, as the training model counts them."""
    try:
        return int(training.coarse_units(code))
    except ValueError as error:
        raise BlockError(str(error)) from None


def fit_coarse_step(codes, offsets):
    """Step of the threshold per coarse unit, positive when a higher code lowers it; a step that isn't fails."""
    if len(codes) != 2 or len(offsets) != 2 or coarse_units(codes[1]) <= coarse_units(codes[0]):
        raise BlockError("the coarse step needs two codes of rising units")
    step = (offsets[0] - offsets[1]) / (coarse_units(codes[1]) - coarse_units(codes[0]))
    if not step > 0:
        raise BlockError(f"the coarse trim moved the threshold by {step * 1e3:.2f} mV a unit, not down")
    return float(step)


def analyse_slicer(folder, vdd, chain_offset):
    """Thresholds in the lane's terms: the added input at which the decisions split, plus the chain's offset.

    The lane's replay adds the chain's offset at the slicer (the receiver deck's operating point) to its waveform,
    which near the threshold is the linear waveform, so the threshold that the model compares with is the added input
    plus that offset.
    """
    folder = Path(folder)
    starts = trim_windows()
    data = read_table(folder / "slicer_trim.txt", ["time", "v(ck)", "v(q)", "v(differential)"])
    if data["time"][-1] < starts[-1] * 0.999:
        raise BlockError(f"trim transient stopped at {data['time'][-1] * 1e9:.1f} ns")
    added = trim_thresholds(data["time"], data["v(ck)"], data["v(q)"], data["v(differential)"], vdd, starts,
                            limits=settling_limits())
    thresholds = [value + chain_offset for value in added]
    fine = thresholds[:len(TRIM_CODES)]
    coarse = thresholds[len(TRIM_CODES):]
    step = fit_trim_step(TRIM_CODES, fine)
    decision = read_table(folder / "slicer_decision.txt", ["time", "v(ck)", "v(q)", "v(qb)"])
    inputs = [1 if cycle % 2 == 0 else -1 for cycle in range(DECISION_CYCLES)]
    times = decision_times(decision["time"], decision["v(ck)"], decision["v(q)"], decision["v(qb)"], vdd, inputs,
                           DECISION_SETTLE)
    rise = float(np.mean(times["rise"][-DECISION_AVERAGE // 2:]))
    fall = float(np.mean(times["fall"][-DECISION_AVERAGE // 2:]))
    carry = fine[TRIM_CODES.index(31)] - fine[TRIM_CODES.index(32)]
    return {
        "trim_codes": TRIM_CODES,
        "offset_v": fine,
        "trim_step_v": step,
        "carry_step_v": float(carry),
        "coarse_codes": COARSE_CODES,
        "coarse_offset_v": coarse,
        "coarse_step_v": fit_coarse_step(COARSE_CODES, coarse),
        "coarse_code": LANE_COARSE,
        "decision_s": worst(rise, fall),
        "decision_q_rise_s": rise,
        "decision_q_fall_s": fall,
        "decision_input_v": DECISION_INPUT,
        "offset_definition": ("slicer input, as the lane's replay gives it (the linear waveform plus the chain's "
                              "offset), at which the decisions split evenly; both slicers clocked at 1 GHz behind "
                              "rx_s2d on the front end with no pad current, fine codes at coarse "
                              f"{LANE_COARSE}, coarse codes at fine {LANE_TRIM}"),
    }


def worst(*values):
    return float(max(values))


# Clock path
# Full-swing probes from the transmit clock to ck_d, each stage but the first shorter than a clock period;
# the sign says which edge of that probe leads to ck_d rising. The front end inverts.
CLOCK_PROBES = [("v(ck1g)", -1), ("v(xclock_s2d.lim1)", -1), ("v(rx_ck)", +1), ("v(ck_tree)", +1),
                ("v(xdelay.a4)", +1), ("v(xdelay.a8)", +1), ("v(xdelay.a12)", +1), ("v(xdelay.a16)", +1),
                ("v(ck_d)", +1)]
# The forwarded clock's mux, driver, line and front end take at least 0.3 ns, and more than a period at ss
CLOCK_FRONT_MINIMUM = 0.3e-9
# rx_clk_s2d's input, whose swing the narrow first stage sets
CLOCK_INPUT = "v(clock_out)"


def clock_code_times():
    """Start of each delay code's window; the code steps while the front of the path still settles."""
    return [0.0] + [CLOCK_FIRST_WINDOW + k * CLOCK_WINDOW for k in range(len(DELAY_CODES) - 1)]


def clock_deck(header, netlist, channel, vdd, ctle_code=LANE_CTLE_CODE):
    lines = preamble("Forwarded clock from ck1g to ck_d", header, netlist, ["tx_clkdiv"],
                     [channel, ROOT / "benches/fixtures/rx_delay_input.sp"])
    lines += [f"vdd vdd 0 {vdd}", ""] + transmit_clock(vdd)
    lines += level_sources("ctle", ctle_code, 3, vdd)
    # Code bits step at each window start
    starts = clock_code_times()
    for bit in range(7):
        points, level = [], None
        for start, code in zip(starts, DELAY_CODES):
            value = vdd if (code >> bit) & 1 else 0
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(start - EDGE / 2, level), (start + EDGE / 2, value)]
            level = value
        lines.append(f"vcode{bit} code{bit} 0 pwl({pwl(points)})")
    code = " ".join(f"code{bit}" for bit in reversed(range(7)))
    lines += [
        "",
        "* victim serializer's last mux and the forwarded clock's mux and driver",
        "xserial_mux 0 0 ck1g ck1gb serial vdd 0 tx_mux2",
        "xclock_mux vdd 0 ck1g ck1gb clock_serial vdd 0 tx_mux2",
        "xclock_driver clock_serial clock_tx_pad vdd 0 tx_driver",
        "xclock_channel clock_tx_pad clock_rx_pad 0 channel1",
        "xesd clock_rx_pad vdd 0 io_esd",
        "xfront clock_rx_pad clock_out clock_tia ctle2 ctle1 ctle0 vdd 0 rx_frontend",
        "xclock_s2d clock_out rx_ck rx_ckb vdd 0 rx_clk_s2d",
        "xbuffer rx_ck rx_ckb ck_tree ckb_tree vdd 0 rx_clkbuf",
        "* rx_div and the other 15 delay lines on the buffer",
        "xdivider ck_tree vdd 0 clock_input",
        "xother_lines ck_tree ckb_tree vdd 0 rx_delay_inputs",
        f"xdelay ck_tree ckb_tree {code} ck_d ckb_d vdd 0 rx_delay",
        "* even slicer and demux on ck_d, odd slicer on ckb_d",
        "xslicer_even ck_d vdd 0 slicer_clock",
        "xdemux ck_d vdd 0 clock_input",
        "xslicer_odd ckb_d vdd 0 slicer_clock",
        CLOCK_PIN_LOADS,
        "* start the pads at mid-rail",
        "* At ff, 125 C, 1.71 V the operating point otherwise put the clock transmitter's pad at -4.3 V with 0.41 A",
        "* from the supply, where tx_driver's res_xhigh_po series resistor misbehaves.",
        f".nodeset v(clock_tx_pad)={vdd / 2} v(clock_rx_pad)={vdd / 2} v(xclock_driver.out)={vdd / 2}",
        "* device bypass and a 25 ps step limit both left about 3 ps of noise on the analog crossings;",
        "* reltol 2e-3 moved every delay by less than 0.5 ps at ff and saved 14 % of the time",
        "* At sf, 125 C and at ff with high passives the operating point again put the clock transmitter's pad",
        "* near -4 V; a 1 Gohm shunt at every node (1 nA a volt) keeps the solver on the real one. It also ended a",
        "* stall at fs, -40 C, 1.71 V and code 5, where gmin and source stepping had failed; reltol 1e-3 or gear",
        "* finished there too, but moved the clock timing at the locked corners.",
        ".options klu reltol=2e-3 rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join([name for name, _ in CLOCK_PROBES] + [CLOCK_INPUT]),
        f"tran 5p {clock_stop():.4e} 0 10p",
        "wrdata clock.txt " + " ".join([name for name, _ in CLOCK_PROBES] + [CLOCK_INPUT]),
        f"echo \"{TAG} clock_done = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_stop():
    return clock_code_times()[-1] + CLOCK_LAST_WINDOW


def chain_delays(time, probes, vdd, window, first_minimum=0.0):
    """For each ck_d rising edge in the window, walk back through the probes to the launching ck1g rising edge.

    The stage after the first probe takes between first_minimum and first_minimum plus a period; every other stage
    takes less than a period. Returns (edge times along the chain, from the ck1g rising edge to ck_d) for each
    ck_d edge."""
    edges = []
    for values, sign in probes:
        edges.append((waves.crossings(time, values, vdd / 2, +1), waves.crossings(time, values, vdd / 2, -1), sign))
    rising_out = edges[-1][0]
    start, stop = window
    chains = []
    for out in rising_out[(rising_out > start) & (rising_out < stop)]:
        chain = [out]
        for index, (up, down, sign) in reversed(list(enumerate(edges[:-1]))):
            candidates = up if sign > 0 else down
            least = first_minimum if index == 0 else 0.0
            before = candidates[candidates < chain[0] - least]
            if not len(before) or chain[0] - before[-1] >= PERIOD + least:
                raise BlockError(f"no preceding edge within a period for the ck_d edge at {out * 1e9:.2f} ns")
            chain.insert(0, before[-1])
        # the first probe is ck1g; the launching edge is its rising edge at or before the edge found
        up = edges[0][0]
        launch = up[up <= chain[0]]
        if not len(launch) or chain[0] - launch[-1] >= PERIOD:
            raise BlockError("no ck1g rising edge before the chain's first edge")
        chains.append([launch[-1]] + chain)
    return chains


def swing(time, values, start, stop):
    """Peak-to-peak of a waveform between two times, over at least one clock period of samples."""
    inside = (time >= start) & (time <= stop)
    if stop - start < PERIOD or np.count_nonzero(inside) < 20:
        raise BlockError(f"too few samples for a swing between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.ptp(values[inside]))


def analyse_clock(folder, vdd, ctle_code=LANE_CTLE_CODE):
    """ck1g to ck_tree once the front has settled, plus ck_tree to ck_d in each code's window."""
    names = [name for name, _ in CLOCK_PROBES]
    data = read_table(Path(folder) / "clock.txt", ["time"] + names + [CLOCK_INPUT])
    time = data["time"]
    if time[-1] < clock_stop() * 0.999:
        raise BlockError(f"clock transient stopped at {time[-1] * 1e9:.2f} ns")
    probes = [(data[name], sign) for name, sign in CLOCK_PROBES]
    entry = 1 + names.index("v(ck_tree)")
    starts = clock_code_times() + [clock_stop()]
    lines, spreads = [], []
    for index, code in enumerate(DELAY_CODES):
        begin, end = starts[index], starts[index + 1]
        chains = chain_delays(time, probes, vdd, (max(begin, CLOCK_FIRST_EDGE), end), CLOCK_FRONT_MINIMUM)
        found = [chain[-1] - chain[entry] for chain in chains if chain[entry] > begin + CLOCK_ENTRY_MARGIN]
        if not found:
            raise BlockError(f"delay code {code}: no edge went through the line in its window")
        spread = max(found[-2:]) - min(found[-2:])
        if spread > 2e-12:
            raise BlockError(f"delay code {code}: ck_tree to ck_d differs by {spread * 1e12:.1f} ps between edges")
        lines.append(float(found[-1]))
        spreads.append(spread)

    # The front at the end of the run
    fronts = [chain[entry] - chain[0]
              for chain in chain_delays(time, probes, vdd, (starts[-2], starts[-1]), CLOCK_FRONT_MINIMUM)][-3:]
    if len(fronts) < 3 or max(fronts) - min(fronts) > 3e-12:
        raise BlockError(f"ck1g to ck_tree has not settled: {[round(f * 1e12, 1) for f in fronts]} ps")
    front = float(np.mean(fronts))
    rises = [front + line for line in lines]
    step = float(np.polyfit(DELAY_CODES, rises, 1)[0])
    if step <= 0:
        raise BlockError(f"delay step {step * 1e12:.2f} ps is not positive")

    # Clock swing at rx_clk_s2d's input over the last window
    amplitude = swing(time, data[CLOCK_INPUT], starts[-2], starts[-1])
    return {"delay_codes": DELAY_CODES, "ck_d_rise_s": rises, "delay_step_s": step, "ctle_code": ctle_code,
            "front_s": front, "line_s": lines, "input_swing_v": amplitude, "line_spread_s": [float(s) for s in spreads],
            "ck_d_rise_definition": "ck1g rising edge (50 %) at the clock mux's select pin to the ck_d rising edge "
                                    "(50 %) that it leads to; the front end inverts, so that edge comes from the "
                                    "ck1g falling edge half a period later. The sum of ck1g to ck_tree, settled, "
                                    "and ck_tree to ck_d at each code.",
            "input_swing_definition": "peak-to-peak of rx_clk_s2d's input over the last delay code's window"}


# Whole set
def temperature_of(header):
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if len(found) != 1:
        raise BlockError(f"{header}: expected one .temp line, found {len(found)}")
    return float(found[0])


def channel_path(channel=None):
    """The channel netlist that make channel writes."""
    path = Path(channel or ROOT / "build/channel/channel.sp")
    if not path.is_file():
        raise BlockError(f"{path} is missing; make channel first")
    return path


def measure_clock(header, netlist, folder, vdd, corner, ctle_code, channel=None):
    """The clock deck at one CTLE code; returns the clock section and its CPU seconds."""
    print(f"blocks: {corner}: clock deck at CTLE code {ctle_code}", flush=True)
    started = clock.time()
    deck = clock_deck(Path(header).resolve(), Path(netlist).resolve(), channel_path(channel), vdd, ctle_code)
    _, seconds = run_deck(Path(folder), "clock", deck)
    print(f"blocks: {corner}: clock done, {seconds:.1f} s CPU, {clock.time() - started:.1f} s", flush=True)
    return analyse_clock(folder, vdd, ctle_code), seconds


def subcircuit_lines(text, name):
    """Element lines of one subcircuit, continuations joined; None where the netlist lacks it."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if not starts:
        return None
    if len(starts) > 1:
        raise BlockError(f"the netlist defines {name} {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return body
        if line.strip() and line.lstrip()[0] not in "*$":
            body.append(line.split())
    raise BlockError(f"{name} has no .ends")


def front_end_view(text):
    """'extracted' where rx_frontend is one flat subcircuit of kit devices with wiring capacitance, 'schematic' where
    it instantiates rx_tia and rx_ctle; anything else fails."""
    body = subcircuit_lines(text, "rx_frontend")
    if body is None:
        raise BlockError("the netlist has no rx_frontend")
    models = [[word for word in words if "=" not in word][-1].lower() for words in body if words[0][0] in "xXmM"]
    if "rx_tia" in models and "rx_ctle" in models:
        return "schematic"
    wiring = [words for words in body if words[0][0] in "cC" and len(words) >= 4]
    transistors = [model for model in models if re.match(r"sky130_fd_pr__[np]fet_", model)]
    own = [model for model in models if not model.startswith("sky130_fd_pr__")]
    if own or not transistors or not wiring:
        raise BlockError(f"rx_frontend is neither its schematic nor a flat extraction ({len(transistors)} transistors, "
                         f"{len(wiring)} wiring capacitors, subcircuits {sorted(set(own)) or 'none'})")
    return "extracted"


def measure(header, netlist, folder, vdd, corner, channel=None, front_end="extracted"):
    """Run every block deck at one corner and return the parameters of the link model.

    front_end names the view of rx_frontend that the netlist must hold."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channel = channel_path(channel)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = netlist.read_text()
    missing = [cell for cell in LEAVES if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
    if missing:
        raise BlockError(f"{netlist} lacks {', '.join(missing)}")
    view = front_end_view(text)
    if view != front_end:
        raise BlockError(f"{netlist} holds the {view} rx_frontend where the {front_end} one is wanted")
    cpu = {}

    def deck(name, builder, *arguments):
        print(f"blocks: {corner}: {name} deck", flush=True)
        started = clock.time()
        output, seconds = run_deck(folder, name, builder(*arguments))
        cpu[name] = seconds
        print(f"blocks: {corner}: {name} done, {seconds:.1f} s CPU, {clock.time() - started:.1f} s", flush=True)
        return output

    output = deck("receiver", receiver_deck, header, netlist, vdd)
    receiver = analyse_receiver(folder, output)
    output = deck("s2d_transfer", transfer_deck, header, netlist, vdd)
    transfer = analyse_transfer(folder, output, receiver, vdd)

    deck("slicer", slicer_deck, header, netlist, vdd)
    data = read_table(folder / "slicer_trim.txt", ["time", "v(ck)", "v(q)", "v(differential)"])
    threshold = trim_thresholds(data["time"], data["v(ck)"], data["v(q)"], data["v(differential)"],
                                vdd, trim_windows(), limits=settling_limits())[TRIM_CODES.index(LANE_TRIM)]
    deck("slicer_decision", decision_deck, header, netlist, vdd, threshold)
    slicer = analyse_slicer(folder, vdd, receiver["offset_v"])
    slicer["noise_v"] = receiver["calibration_noise_output_v_rms_to_1p5ghz"]
    slicer["noise_definition"] = ("rms to 1.5 GHz at the slicer input with rx_s2d in calibration, from .noise; "
                                  "the slicers' own sampling noise is not in it")

    deck("driver", driver_deck, header, netlist, vdd)
    driver = analyse_driver(folder, vdd)

    clock_path, cpu["clock"] = measure_clock(header, netlist, folder, vdd, corner, LANE_CTLE_CODE, channel)

    circuits = ("tx_clkdiv, tx_mux2, tx_driver, io_esd, rx_frontend (rx_tia, rx_ctle), rx_s2d, rx_slicer, "
                "channel1, rx_clk_s2d, rx_clkbuf, rx_delay")
    source = "rx_frontend extracted, the rest schematic" if view == "extracted" else "schematic"
    return {
        "generated": f"generated by model/blocks.py at {corner} from the {source}; do not edit",
        "corner": corner,
        "vdd": vdd,
        "temp": temperature_of(header),
        "made_by": f"model/blocks.py: block simulations of {circuits} at {corner}, {source}",
        "ui_s": UI,
        "driver": driver,
        "receiver": receiver,
        "s2d": transfer,
        "slicer": slicer,
        "clock": clock_path,
        "cpu_s": {**cpu, "total": sum(cpu.values())},
    }


def summary(parameters):
    """The figures that the block record lists, in readable units."""
    receiver, slicer, clock_path = parameters["receiver"], parameters["slicer"], parameters["clock"]
    frequency = np.array(receiver["frequency_hz"])

    def at(values, f):
        return float(np.interp(f, frequency, values))

    lines = [f"corner {parameters['corner']}, {parameters['vdd']} V, {parameters['temp']:g} C"]
    lines.append(f"driver launch {parameters['driver']['launch_s'] * 1e12:.1f} ps, output impedance at 100 MHz "
                 f"{at(parameters['driver']['impedance_real_ohm'], 100e6):.0f} "
                 f"{at(parameters['driver']['impedance_imag_ohm'], 100e6):+.0f}j ohm")
    lines.append(f"receiver input resistance at 100 MHz {at(receiver['input_impedance_real_ohm'], 100e6):.1f} ohm")
    for code in ("0", "7"):
        zt = receiver["transimpedance"][code]
        dc = abs(complex(zt["real_ohm"][0], zt["imag_ohm"][0]))
        high = abs(complex(at(zt["real_ohm"], 1e9), at(zt["imag_ohm"], 1e9)))
        lines.append(f"transimpedance code {code}: {dc:.0f} ohm at {frequency[0] / 1e6:g} MHz, {high:.0f} ohm at 1 GHz")
    lines.append(f"offset at the slicer input, code 7: {receiver['offset_v'] * 1e3:.2f} mV")
    transfer = parameters["s2d"]
    output = np.array(transfer["output_v"])
    lines.append(f"rx_s2d transfer: gain {transfer['lane_small_signal_gain']:.2f} at "
                 f"{transfer['lane_quiescent_input_v'] * 1e3:.1f} mV (code {transfer['lane_code']}), output "
                 f"{output.min():.3f} to {output.max():.3f} V over the rails")
    lines.append(f"input noise to 1.5 GHz {receiver['noise_input_a_rms_to_1p5ghz'] * 1e6:.3f} uA rms, "
                 f"output {receiver['noise_output_v_rms_to_1p5ghz'] * 1e3:.3f} mV rms, in calibration "
                 f"{receiver['calibration_noise_output_v_rms_to_1p5ghz'] * 1e3:.3f} mV rms")
    lines.append(f"trim step {slicer['trim_step_v'] * 1e3:.3f} mV, carry 31 to 32 {slicer['carry_step_v'] * 1e3:.3f} mV, "
                 f"offset at 32 {slicer['offset_v'][slicer['trim_codes'].index(32)] * 1e3:.2f} mV")
    lines.append(f"coarse step {slicer['coarse_step_v'] * 1e3:.2f} mV, offsets at coarse "
                 + ", ".join(f"{code} {value * 1e3:.1f} mV" for code, value in
                             zip(slicer['coarse_codes'], slicer['coarse_offset_v'])))
    lines.append(f"decision {slicer['decision_s'] * 1e12:.0f} ps")
    lines.append(f"clock ck_d rise at code 0 {clock_path['ck_d_rise_s'][0] * 1e12:.0f} ps, "
                 f"step {clock_path['delay_step_s'] * 1e12:.2f} ps")
    lines.append("CPU " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in parameters["cpu_s"].items()))
    return lines


def rounded(value, digits=7):
    """Floats to a number of significant digits, for a compact parameters file."""
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner for a header from benches/corner.py, when not run under signoff")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/blocks/CORNER)")
    parser.add_argument("--out", help="parameters file (default FOLDER/parameters.json)")
    parser.add_argument("--channel", default=str(ROOT / "build/channel/channel.sp"))
    args = parser.parse_args()

    if args.corner:
        sys.path.insert(0, str(ROOT / "benches"))
        import corner as corners
        corner = args.corner
        folder = Path(args.folder or ROOT / f"build/blocks/{corner}")
        folder.mkdir(parents=True, exist_ok=True)
        header = corners.write_header(folder, corner)
        netlist = folder / "cells.spice"
        files = [name for cell in LEAVES + ["rx_demux", "rx_div"] for name in SCHEMATICS.get(cell, [cell])]
        netlist.write_text("".join((ROOT / f"circuits/{name}.sp").read_text() for name in files))
        vdd = corners.CORNERS[corner]["vdd"]
        print(f"blocks: header from benches/corner.py and the leaf cells of circuits/ at {corner}")
    else:
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            sys.exit(f"blocks: {missing} is not set; run under signoff or give --corner")
    try:
        parameters = measure(header, netlist, folder, vdd, corner, args.channel,
                             "schematic" if args.corner else "extracted")
    except (BlockError, ValueError, OSError) as error:
        sys.exit(f"blocks: {corner}: failed: {error}")
    out = Path(args.out or Path(folder) / "parameters.json")
    out.write_text(json.dumps(rounded(parameters), indent=1) + "\n")
    for line in summary(parameters):
        print(f"blocks: {line}")
    print(f"blocks: wrote {out}")


if __name__ == "__main__":
    main()
