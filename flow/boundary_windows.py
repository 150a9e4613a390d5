#!/usr/bin/env python3
"""Boundary windows for the flow's constraints.

Measures on transistors, at the slow (ss) and fast (ff) corners, where the logic meets the transistor blocks:
- the serializer's input window after ck250 (benches/tx.sp, its launch swept until bits fail),
- ck125 after ck250 at the transmit logic's pins (benches/tx_clocks.sp, written for this table),
- rx_demux's q after ck4 rising, captured on ck4 falling, worst of four divider start states (tests/test_demux.py),
- the skew between rx_div's ck250 and ck125 (tests/test_demux.py),
and writes flow/boundary_windows.tcl, which the flow's constraints read.
"""
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

CORNERS = ["ss", "ff"]
LIMITS = "signoff/armorlane.limits.toml"
TABLE = ROOT / "flow/boundary_windows.tcl"
WORK = ROOT / "build/flow/windows"

# Launch search: a coarse grid over one ck250 period, then two refinements of each edge
COARSE_LAUNCH_NS = [0.5 * step for step in range(9)]
REFINE_POINTS = 4
REFINE_ROUNDS = 2

# what the measurements read
MEASURED_SOURCES = ["circuits", "benches/tx.sp", "benches/tx_clocks.sp", "benches/corner.py", "tests/test_demux.py",
                    "measure", "flow/boundary_windows.py", LIMITS]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$")


class MeasureError(Exception):
    """A run that failed, printed nothing readable, or left a window unbracketed."""


def log(text):
    print(f"boundary_windows: {text}", flush=True)


# Working configuration
def write_config(folder):
    """The locked corners, the transmit cells and the two transmit benches."""
    text = "\n".join([
        "# Working configuration of flow/boundary_windows.py; written at each run",
        f'include = "{LIMITS}"',
        "[library]",
        'cells = ["tx_div2", "tx_mux2", "tx_driver"]',
        'schematic = "circuits/{cell}.sp"',
        "[spice]",
        'init = ["set num_threads=1"]',
        "[[bench]]",
        'name = "tx"',
        'deck = "benches/tx.sp"',
        "[[bench]]",
        'name = "tx_clocks"',
        'deck = "benches/tx_clocks.sp"',
    ]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "windows.toml"
    path.write_text(text)
    return path


def printed_figures(path):
    """Every 'name = number' line of a run log."""
    if not path.is_file():
        raise MeasureError(f"no run log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def signoff_sim(config, bench, corners, out, jobs, sweep=None):
    """One signoff sim call; the runs' folders under out/spec/BENCH."""
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "--out", str(out),
               "-j", str(jobs)]
    if sweep:
        command += ["--at", sweep]
    log(" ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(str(out) + ".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim {bench} exited {result.returncode}: {result.stdout[-1500:]}{result.stderr[-1500:]}")
    return out / "spec" / bench


# Serializer window
def launch_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "n"


def run_launches(config, corner, launches, out, jobs):
    """Pass or fail of 128 PRBS7 bits, and the ck250 pin's delay, at each launch (ns after the nominal ck250 edge)."""
    texts = [launch_text(value) for value in launches]
    runs = signoff_sim(config, "tx", [corner], out, jobs, sweep="launch=" + ",".join(texts))
    passed, delays = {}, {}
    for value, text in zip(launches, texts):
        path = runs / f"{corner}_launch_{text}" / "run.log"
        compared, errors, delay = need(printed_figures(path), ["bits_compared", "bit_errors", "ck250_delay_ps"],
                                       str(path))
        if compared < 127:
            raise MeasureError(f"{path}: {compared:.0f} bits compared")
        passed[value] = errors == 0
        delays[value] = delay / 1000
    return passed, delays


def edges(passed):
    """(last fail, first pass) and (last pass, first fail) of a contiguous pass region inside failing ends."""
    values = sorted(passed)
    flags = [passed[value] for value in values]
    if not any(flags):
        raise MeasureError("no launch passed")
    if flags[0] or flags[-1]:
        raise MeasureError("the pass region reaches the end of the searched launches")
    first = flags.index(True)
    last = len(flags) - 1 - flags[::-1].index(True)
    if not all(flags[first:last + 1]):
        raise MeasureError("the pass region has a hole: " + ", ".join(f"{v:g} {'pass' if passed[v] else 'fail'}"
                                                                       for v in values))
    return (values[first - 1], values[first]), (values[last], values[last + 1])


def serializer_window(config, corner, jobs):
    """Earliest and latest data change after the ck250 pin edge that still sends every bit, with the failing ends.

    Data switching near the clock moves the ck250 pin by a picosecond or two, so each launch counts from its own
    run's pin edge."""
    folder = WORK / f"tx_{corner}"
    log(f"serializer window at {corner}: coarse grid of {len(COARSE_LAUNCH_NS)} launches")
    passed, delays = run_launches(config, corner, COARSE_LAUNCH_NS, folder / "round0", jobs)
    early, late = edges(passed)
    for round_number in range(1, REFINE_ROUNDS + 1):
        points = []
        for low, high in (early, late):
            step = (high - low) / (REFINE_POINTS + 1)
            points += [low + step * (k + 1) for k in range(REFINE_POINTS)]
        more, more_delays = run_launches(config, corner, points, folder / f"round{round_number}", jobs)
        passed.update(more)
        delays.update(more_delays)
        early, late = edges(passed)
        log(f"  {corner} round {round_number}: earliest launch between {early[0]:.3f} and {early[1]:.3f} ns, "
            f"latest between {late[0]:.3f} and {late[1]:.3f} ns")
    spread = max(delays.values()) - min(delays.values())
    if spread > 0.01:
        raise MeasureError(f"the ck250 pin moves by {spread * 1000:.1f} ps with the launch at {corner}")
    return {"earliest": early[1] - delays[early[1]], "earliest_fails": early[0] - delays[early[0]],
            "latest": late[0] - delays[late[0]], "latest_fails": late[1] - delays[late[1]],
            "ck250_pin": sum(delays.values()) / len(delays), "ck250_spread": spread, "runs": len(passed)}


# Transmit clocks
def transmit_clocks(config, jobs):
    runs = signoff_sim(config, "tx_clocks", CORNERS, WORK / "tx_clocks", jobs)
    found = {}
    for corner in CORNERS:
        path = runs / corner / "run.log"
        rise, fall, period = need(printed_figures(path), ["ck125_rise_lag_ps", "ck125_fall_lag_ps",
                                                          "ck250_period_ps"], str(path))
        if abs(period - 4000) > 5:
            raise MeasureError(f"{path}: ck250 period {period} ps")
        found[corner] = {"rise": rise / 1000, "fall": fall / 1000}
    return found


# Receive demux and divider
def demux_window(corner):
    import test_demux
    folder = WORK / f"demux_{corner}"
    plan, tables = test_demux.simulate_demux(folder, corner)
    figures = test_demux.judge_demux(plan, tables)
    windows = [figures[state] for state in range(1, len(test_demux.START_STATES) + 1)]
    divider = WORK / f"divider_{corner}"
    divider.mkdir(parents=True, exist_ok=True)
    div_plan = test_demux.write_div_deck(divider, corner)
    test_demux.run_ngspice(divider, "div.sp")
    div = test_demux.judge_div(div_plan, test_demux.read_table(divider / "div.txt", div_plan["columns"],
                                                               div_plan["stop"]))
    return {"start": min(w["start_ps"] for w in windows) / 1000,
            "settled": max(w["delay_ps"] for w in windows) / 1000,
            "setup": min(w["setup_ps"] for w in windows) / 1000,
            "hold": min(w["hold_ps"] for w in windows) / 1000,
            "divider_skew": div["skew_ps"] / 1000}


# Table
def source_state():
    """The commit, and whether the measured sources differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise MeasureError("no git commit to name")
    changed = subprocess.run(["git", "status", "--porcelain", "--", *MEASURED_SOURCES], cwd=ROOT, capture_output=True,
                             text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return commit, changed


def write_table(path, commit, changed, serializer, clocks, demux, command):
    lines = [
        "# Boundary windows of the logic against the transistor blocks, slow (ss) and fast (ff) corners",
        f"# Generated by `{command}` from commit {commit}; do not edit.",
    ]
    if changed:
        lines.append("# Measured with uncommitted changes to: " + ", ".join(changed))
    lines += [
        "# Times in ns. The flow's constraints read this file.",
        "",
        "# Serializer data window after the ck250 pin's rising edge (benches/tx.sp, 128 PRBS7 bits, the words'",
        "# launch swept; each value passed, the one beside it in the comment failed)",
    ]
    for corner in CORNERS:
        window = serializer[corner]
        lines += [
            f"set boundary(serializer_earliest_{corner}) {window['earliest']:.3f}"
            f" ;# {window['earliest_fails']:.3f} failed",
            f"set boundary(serializer_latest_{corner}) {window['latest']:.3f}"
            f" ;# {window['latest_fails']:.3f} failed; ck250 pin {window['ck250_pin']:.3f} after its nominal edge"
            f" (within {window['ck250_spread'] * 1000:.1f} ps), {window['runs']} runs",
        ]
    lines += ["", "# Transmit ck125 rising after ck250 rising at the logic's pins (benches/tx_clocks.sp)"]
    lines += [f"set boundary(tx_ck125_lag_{corner}) {clocks[corner]['rise']:.3f}"
              f" ;# falling edge {clocks[corner]['fall']:.3f}" for corner in CORNERS]
    lines += ["", "# rx_demux q after ck4 rising, worst of the four divider start states (tests/test_demux.py): first",
              "# move and last settled, with the setup and hold around ck4 falling that the bench saw"]
    for corner in CORNERS:
        window = demux[corner]
        lines += [f"set boundary(demux_q_start_{corner}) {window['start']:.3f}",
                  f"set boundary(demux_q_settled_{corner}) {window['settled']:.3f}"
                  f" ;# setup {window['setup']:.3f}, hold {window['hold']:.3f} around ck4 falling"]
    lines += ["", "# rx_div ck250 to ck125 rising-edge skew (tests/test_demux.py)"]
    lines += [f"set boundary(rx_divider_skew_{corner}) {demux[corner]['divider_skew']:.3f}" for corner in CORNERS]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--table", default=str(TABLE.relative_to(ROOT)), help="the table to write")
    arguments = parser.parse_args()
    commit, changed = source_state()
    if changed:
        log("the measured sources differ from the commit; the table will say so: " + ", ".join(changed))
    config = write_config(WORK)
    log(f"working configuration {config.relative_to(ROOT)}")

    # the serializer searches of both corners side by side, the short runs after them
    share = max(1, arguments.jobs // len(CORNERS))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        searches = {corner: pool.submit(serializer_window, config, corner, share) for corner in CORNERS}
        serializer = {corner: future.result() for corner, future in searches.items()}
    clocks = transmit_clocks(config, arguments.jobs)
    demux = {}
    for corner in CORNERS:
        log(f"demux and divider at {corner}")
        demux[corner] = demux_window(corner)

    for corner in CORNERS:
        log(f"{corner}: serializer {serializer[corner]['earliest']:.3f} to {serializer[corner]['latest']:.3f} ns "
            f"after ck250, tx ck125 lag {clocks[corner]['rise']:.3f} ns, demux q {demux[corner]['start']:.3f} to "
            f"{demux[corner]['settled']:.3f} ns after ck4, rx_div skew {demux[corner]['divider_skew']:.3f} ns")
    command = ".venv/bin/python flow/boundary_windows.py" + (f" --jobs {arguments.jobs}" if arguments.jobs != 4 else "")
    table = ROOT / arguments.table
    write_table(table, commit, changed, serializer, clocks, demux, command)
    log(f"wrote {table.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        log(f"failed: {error}")
        sys.exit(1)
