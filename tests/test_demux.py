"""Receive demux and divider checks on transistors."""
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import corner as kit  # noqa: E402
from measure import prbs  # noqa: E402
from measure.waves import crossings  # noqa: E402

SUPPLY = {name: settings["vdd"] for name, settings in kit.CORNERS.items()}

# bench timing (s)
PERIOD = 1e-9
EDGE = 50e-12
STEP = 10e-12
MAX_STEP = 50e-12
FIRST_RISE = 1e-9
SLICER_DELAY = {"tt": 200e-12, "ss": 300e-12, "ff": 100e-12}
FREE_CYCLES = 5
RESET_CYCLES = 3
WORDS_AFTER_RELEASE = 2

# divider start states (div4, div4_late) in counting order
START_STATES = [(0, 0), (1, 0), (1, 1), (0, 1)]
Q_LOAD = "5f"
CK4_LOAD = "20f"


def log(text):
    print(text, flush=True)


def prbs7(count):
    """PRBS7 bits as a list, for word compares."""
    return prbs.prbs7(count, seed=0x5A).tolist()


def rise_time(k):
    """Mid-swing time of the k-th ck rising edge."""
    return FIRST_RISE + k * PERIOD + EDGE / 2


def pwl(changes, level, start=0):
    """PWL text for a 0/level signal that takes value v from time t on."""
    points = [(0.0, start * level)]
    value = start
    for t, v in changes:
        if v == value:
            continue
        points.append((t - EDGE / 2, value * level))
        points.append((t + EDGE / 2, v * level))
        value = v
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def demux_schedule():
    """Cycle counts of the demux bench.

    rst moves half a period before ck rising edge k, which samples it, so
    release_edge is the first rising edge that samples rst low."""
    reset_start = FREE_CYCLES
    release_edge = reset_start + RESET_CYCLES
    stop_cycle = release_edge + 4 * WORDS_AFTER_RELEASE + 3
    return reset_start, release_edge, stop_cycle


def write_spiceinit(folder):
    # hsa as in the kit's own spinit; it cuts the subcircuit expansion time fourfold
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def write_demux_deck(folder, corner, slicer_delay, instance):
    """One rx_demux started from divider state START_STATES[instance - 1], fed PRBS7."""
    vdd = SUPPLY[corner]
    reset_start, release_edge, stop_cycle = demux_schedule()
    bits = prbs7(2 * stop_cycle)
    even = [(rise_time(k) + slicer_delay, bits[2 * k]) for k in range(stop_cycle)]
    odd = [(rise_time(k) + PERIOD / 2 + slicer_delay, bits[2 * k + 1]) for k in range(stop_cycle)]
    reset = [(rise_time(reset_start) - PERIOD / 2, 1), (rise_time(release_edge) - PERIOD / 2, 0)]
    stop = rise_time(stop_cycle)
    lines = [
        "* demux bench",
        f".include {kit.write_header(folder, corner)}",
        f".include {ROOT}/circuits/rx_demux.sp",
        "vsupply vdd 0 {vdd}",
        f"vck ck_source 0 pulse(0 {vdd} {FIRST_RISE:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        f"veven even_source 0 pwl({pwl(even, vdd)})",
        f"vodd odd_source 0 pwl({pwl(odd, vdd)})",
        f"vrst rst_source 0 pwl({pwl(reset, vdd)})",
    ]
    i = instance
    div4, late = START_STATES[i - 1]
    saves = ["time", f"v(ck{i})"]
    ics = []
    lines += [
        f"rck{i} ck_source ck{i} 100",
        f"reven{i} even_source d_even{i} 1k",
        f"rodd{i} odd_source d_odd{i} 1k",
        f"rrst{i} rst_source rst{i} 1k",
        f"x{i} d_even{i} d_odd{i} ck{i} rst{i} " + " ".join(f"q{k}_{i}" for k in range(7, -1, -1))
        + f" ck4_{i} vdd 0 rx_demux",
        f"cck4_{i} ck4_{i} 0 {CK4_LOAD}",
    ]
    lines += [f"cq{k}_{i} q{k}_{i} 0 {Q_LOAD}" for k in range(8)]
    # ck starts low, so the slaves of these rising-edge flops hold the state
    for node, state in (("div4", div4), ("div4_late", late), ("reset_sync", 0)):
        ics += [f"v(x{i}.{node}_slaveb)={(1 - state) * vdd}", f"v(x{i}.{node})={state * vdd}"]
    saves += [f"v(ck4_{i})"] + [f"v(q{k}_{i})" for k in range(8)]
    saves.append("i(vsupply)")
    lines += [f".ic {' '.join(ics)}",
              f".save {' '.join(saves[1:])}",
              f".tran {STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              f"wrdata demux{i}.txt {' '.join(saves[1:])}",
              "quit",
              ".endc",
              ".end"]
    (folder / f"demux{i}.sp").write_text("\n".join(lines) + "\n")
    return {"bits": bits, "release_edge": release_edge, "reset_start": reset_start,
            "stop": stop, "vdd": vdd, "columns": saves}


def run_ngspice(folder, deck):
    write_spiceinit(folder)
    log(f"  ngspice {deck} in {folder}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / (Path(deck).stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: {result.stderr[-2000:]}")


def read_table(path, columns, stop):
    """Read a wrdata table; fail on a missing, empty, garbled or truncated file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no simulation output {path}")
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) != len(columns):
            raise ValueError(f"{path}: {len(header)} columns, expected {len(columns)}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(columns):
        raise ValueError(f"{path}: garbled table of shape {data.shape}")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: ends at {data[-1, 0]:.4e} s, expected {stop:.4e} s")
    return {name: data[:, k] for k, name in enumerate(columns)}


def value_at(t, v, when):
    return np.interp(when, t, v)


def decode_words(table, instance, vdd):
    """Words q7..q0 (as bit lists q0 first) sampled at each ck4 falling edge."""
    t = table["time"]
    falls = crossings(t, table[f"v(ck4_{instance})"], vdd / 2, -1)
    words = []
    for when in falls:
        word = []
        for k in range(8):
            v = value_at(t, table[f"v(q{k}_{instance})"], when)
            if 0.2 * vdd < v < 0.8 * vdd:
                raise ValueError(f"q{k} of demux {instance} at {v:.2f} V on ck4 falling at {when:.4e} s")
            word.append(int(v > vdd / 2))
        words.append((when, word))
    return words


def check_words(words, bits, first_index):
    """Every word holds the next eight bits of the stream, from first_index on."""
    for n, (when, word) in enumerate(words):
        expected = bits[first_index + 8 * n:first_index + 8 * n + 8]
        if word != expected:
            raise AssertionError(f"word {n} at {when:.4e} s is {word}, sent {expected}")


def capture_window(table, instance, vdd, after):
    """Delay from ck4 rising to the last q settling, and q margins around ck4 falling."""
    t = table["time"]
    ck4 = table[f"v(ck4_{instance})"]
    rises = crossings(t, ck4, vdd / 2, +1)
    falls = crossings(t, ck4, vdd / 2, -1)
    rises, falls = rises[rises > after], falls[falls > after]
    settles, starts = [], []
    for k in range(8):
        q = table[f"v(q{k}_{instance})"]
        settles += list(crossings(t, q, 0.9 * vdd, +1)) + list(crossings(t, q, 0.1 * vdd, -1))
        starts += list(crossings(t, q, 0.1 * vdd, +1)) + list(crossings(t, q, 0.9 * vdd, -1))
    settles, starts = np.array(sorted(settles)), np.array(sorted(starts))
    delays, leads, setups, holds = [], [], [], []
    for rise in rises:
        following = [f for f in falls if f > rise]
        if not following:
            break
        fall = following[0]
        settled = settles[(settles > rise) & (settles < fall)]
        if settled.size:
            delays.append(settled.max() - rise)
        moving = starts[(starts > rise - 0.5 * PERIOD) & (starts < fall)]
        if moving.size:
            leads.append(moving.min() - rise)
        before = settles[settles < fall]
        after_fall = starts[starts > fall]
        if before.size and after_fall.size:
            setups.append(fall - before.max())
            holds.append(after_fall.min() - fall)
    if not delays or not setups:
        raise ValueError(f"no q transitions around ck4 of demux {instance}")
    return {"delay_ps": max(delays) * 1e12, "start_ps": min(leads) * 1e12, "setup_ps": min(setups) * 1e12,
            "hold_ps": min(holds) * 1e12, "edges": len(setups)}


def supply_current(table, start, stop):
    t = table["time"]
    current = -table["i(vsupply)"]
    keep = (t >= start) & (t <= stop)
    return np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def simulate_demux(folder, corner, slicer_delay=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    delay = SLICER_DELAY[corner] if slicer_delay is None else slicer_delay
    log(f"demux at {corner}, slicer delay {delay * 1e12:.0f} ps")
    tables = {}
    for i in range(1, len(START_STATES) + 1):
        plan = write_demux_deck(folder, corner, delay, i)
        run_ngspice(folder, f"demux{i}.sp")
        tables[i] = read_table(folder / f"demux{i}.txt", plan["columns"], plan["stop"])
    return plan, tables


def first_count_edges(tables, vdd):
    """Index of the ck rising edge that first raises each demux's ck4."""
    edges = []
    for i, table in tables.items():
        t = table["time"]
        ck_rises = crossings(t, table[f"v(ck{i})"], vdd / 2, +1)
        rises = crossings(t, table[f"v(ck4_{i})"], vdd / 2, +1)
        if not rises.size:
            raise AssertionError(f"demux {i}: ck4 never rises")
        edges.append(int(np.sum(ck_rises < rises[0])) - 1)
    return edges


def judge_demux(plan, tables):
    """Words after reset for every start state; returns the figures."""
    bits, vdd = plan["bits"], plan["vdd"]
    release = rise_time(plan["release_edge"])
    figures = {"first_count_edges": first_count_edges(tables, vdd)}
    for i, state in enumerate(START_STATES, start=1):
        words = [w for w in decode_words(tables[i], i, vdd) if w[0] > release]
        if len(words) < WORDS_AFTER_RELEASE:
            raise AssertionError(f"demux {i}: {len(words)} words after release")
        # the first word after release ends with the bits sampled in the release edge's cycle
        check_words(words, bits, 2 * (plan["release_edge"] - 3))
        log(f"  start state {state}: first count on ck rising edge "
            f"{figures['first_count_edges'][i - 1]}, {len(words)} words after release in order")
        figures[i] = capture_window(tables[i], i, vdd, release)
    figures["current_ua"] = np.mean([supply_current(tables[i], release + 2 * PERIOD, release + 10 * PERIOD)
                                     for i in tables]) * 1e6
    return figures


@pytest.fixture(scope="module")
def demux_tt():
    with tempfile.TemporaryDirectory(prefix="demux_") as folder:
        yield simulate_demux(folder, "tt")


def test_words_in_order_from_every_start_state(demux_tt):
    plan, tables = demux_tt
    figures = judge_demux(plan, tables)
    # a Johnson counter from 00, 10, 11, 01 first raises ck4 on ck rising edge 0, 3, 2, 1
    assert figures["first_count_edges"] == [0, 3, 2, 1], "the start states did not take"
    log(f"  supply current per demux {figures['current_ua']:.0f} uA")
    assert figures["current_ua"] < 400


def test_capture_window_tt(demux_tt):
    plan, tables = demux_tt
    release = rise_time(plan["release_edge"])
    for i, table in tables.items():
        window = capture_window(table, i, plan["vdd"], release)
        log(f"  demux {i}: q starts {window['start_ps']:.0f} ps and has settled "
            f"{window['delay_ps']:.0f} ps after ck4 rising, "
            f"setup {window['setup_ps']:.0f} ps, hold {window['hold_ps']:.0f} ps "
            f"over {window['edges']} ck4 edges")
        assert window["start_ps"] > 0, "q moves before ck4 rises"
        assert window["setup_ps"] > 300 and window["hold_ps"] > 300
        assert window["delay_ps"] < 600


def test_decoder_fails_on_bad_output(tmp_path):
    columns = ["time", "v(x)"]
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "missing.txt", columns, 1e-9)
    short = tmp_path / "short.txt"
    short.write_text("time v(x)\n" + "".join(f"{k * 1e-11:.3e} 0.0\n" for k in range(20)))
    with pytest.raises(ValueError, match="ends at"):
        read_table(short, columns, 1e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time\n" + "".join(f"{k * 1e-10:.3e}\n" for k in range(20)))
    with pytest.raises(ValueError):
        read_table(garbled, columns, 1e-9)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_table(empty, columns, 1e-9)


def test_decoder_catches_swapped_and_shifted_words():
    bits = prbs7(64)
    words = [(n * 1e-9, bits[8 * n + 4:8 * n + 12]) for n in range(4)]
    check_words(words, bits, 4)
    with pytest.raises(AssertionError):
        check_words(words, bits, 2)
    swapped = [(when, [w[1], w[0]] + w[2:]) for when, w in words]
    with pytest.raises(AssertionError):
        check_words(swapped, bits, 4)


def test_crossings_known_signal():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 0.5e9 * (t - 0.3e-9))
    up = crossings(t, v, 0.9, +1)
    down = crossings(t, v, 0.9, -1)
    assert np.allclose(up, [0.3e-9, 2.3e-9], atol=2e-12)
    assert np.allclose(down, [1.3e-9, 3.3e-9], atol=2e-12)


def write_div_deck(folder, corner):
    vdd = SUPPLY[corner]
    release = 4
    stop_cycle = release + 11
    # rx_div samples rst on ck falling
    reset = [(rise_time(1), 1), (rise_time(release), 0)]
    # start the divide-by-eight counter in an unused state, which only reset leaves
    unused = (1, 0, 1, 0)
    ics = []
    for k, state in enumerate(unused):
        ics += [f"v(x1.div8_{k}_master)={state * vdd}", f"v(x1.div8_{k}_masterb)={(1 - state) * vdd}",
                f"v(x1.div8_{k}_slaveb)={(1 - state) * vdd}", f"v(x1.div8_{k})={state * vdd}"]
    stop = rise_time(stop_cycle)
    lines = [
        "* divider bench",
        f".include {kit.write_header(folder, corner)}",
        f".include {ROOT}/circuits/rx_div.sp",
        "vsupply vdd 0 {vdd}",
        f"vck ck_source 0 pulse(0 {vdd} {FIRST_RISE:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "rck ck_source ck 100",
        f"vrst rst_source 0 pwl({pwl(reset, vdd)})",
        "rrst rst_source rst 1k",
        "x1 ck rst ck250 ck125 vdd 0 rx_div",
        "cck250 ck250 0 20f",
        "cck125 ck125 0 20f",
        f".ic {' '.join(ics)}",
        ".save v(ck) v(ck250) v(ck125)",
        f".tran {STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "wrdata div.txt v(ck) v(ck250) v(ck125)",
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "div.sp").write_text("\n".join(lines) + "\n")
    return {"vdd": vdd, "release": rise_time(release) + PERIOD / 2, "stop": stop,
            "columns": ["time", "v(ck)", "v(ck250)", "v(ck125)"]}


def judge_div(plan, table):
    """Edges of ck250 and ck125 after release: periods, duty, alignment and delay."""
    t, vdd = table["time"], plan["vdd"]
    release = plan["release"]
    figures = {}
    for name, period in (("ck250", 4e-9), ("ck125", 8e-9)):
        v = table[f"v({name})"]
        if value_at(t, v, release) > 0.1 * vdd:
            raise AssertionError(f"{name} is not held low by reset")
        rises = crossings(t, v, vdd / 2, +1)
        falls = crossings(t, v, vdd / 2, -1)
        rises, falls = rises[rises > release], falls[falls > release]
        edges = np.sort(np.concatenate([rises, falls]))
        if rises.size < 2 or edges.size < 3:
            raise AssertionError(f"{name}: {rises.size} rising and {falls.size} falling edges after release")
        if edges[0] not in rises:
            raise AssertionError(f"{name}: first edge after release is falling")
        if np.max(np.abs(np.diff(rises) - period)) > 5e-12:
            raise AssertionError(f"{name}: periods {np.diff(rises) * 1e9} ns, expected {period * 1e9} ns")
        halves = np.diff(edges)
        if np.max(np.abs(halves - period / 2)) > 0.02 * period:
            raise AssertionError(f"{name}: half periods {halves * 1e9} ns, expected {period * 5e8} ns")
        figures[name] = rises
        figures[f"{name}_duty_pct"] = 100 * np.mean(halves[0::2]) / period
    ck_falls = crossings(t, table["v(ck)"], vdd / 2, -1)
    first = figures["ck250"][0]
    launch = ck_falls[ck_falls < first]
    # the first count falls on the ck falling edge one period after the release edge
    if launch.size < 2 or abs(launch[-1] - release - PERIOD) > 50e-12:
        raise AssertionError(f"ck250 first rises at {first * 1e9:.3f} ns, not one period after release")
    skew = np.min(np.abs(figures["ck125"][:, None] - figures["ck250"][None, :]))
    return {"delay_ps": (first - launch[-1]) * 1e12, "skew_ps": skew * 1e12,
            "duty_pct": (figures["ck250_duty_pct"], figures["ck125_duty_pct"])}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_div_frequencies(corner, tmp_path):
    log(f"rx_div at {corner}")
    plan = write_div_deck(tmp_path, corner)
    run_ngspice(tmp_path, "div.sp")
    table = read_table(tmp_path / "div.txt", plan["columns"], plan["stop"])
    figures = judge_div(plan, table)
    log(f"  ck falling to ck250 rising {figures['delay_ps']:.0f} ps, "
        f"ck125 to ck250 skew {figures['skew_ps']:.1f} ps, duty %.1f %% and %.1f %%" % figures["duty_pct"])
    assert figures["skew_ps"] < 20


def main():
    parser = argparse.ArgumentParser(description="run the demux bench at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(SUPPLY))
    parser.add_argument("--folder", required=True)
    parser.add_argument("--slicer-delay-ps", type=float)
    args = parser.parse_args()
    delay = None if args.slicer_delay_ps is None else args.slicer_delay_ps * 1e-12
    plan, tables = simulate_demux(args.folder, args.corner, delay)
    figures = judge_demux(plan, tables)
    for i in range(1, 5):
        window = figures[i]
        log(f"demux {i}: q starts {window['start_ps']:.0f} ps and has settled {window['delay_ps']:.0f} ps "
            f"after ck4 rising, setup "
            f"{window['setup_ps']:.0f} ps, hold {window['hold_ps']:.0f} ps")
    log(f"supply current per demux {figures['current_ua']:.0f} uA")
    div_folder = Path(args.folder) / "div"
    div_folder.mkdir(exist_ok=True)
    div_plan = write_div_deck(div_folder, args.corner)
    run_ngspice(div_folder, "div.sp")
    div = judge_div(div_plan, read_table(div_folder / "div.txt", div_plan["columns"], div_plan["stop"]))
    log(f"rx_div: ck falling to ck250 rising {div['delay_ps']:.0f} ps, skew {div['skew_ps']:.1f} ps, "
        "duty %.1f %% and %.1f %%" % div["duty_pct"])


if __name__ == "__main__":
    sys.exit(main())
