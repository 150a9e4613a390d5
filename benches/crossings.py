#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges."""
import argparse
import concurrent.futures
import datetime
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/armorlane.toml"

# name, process, supply (V), temperature (C), res and cap, what it crosses
CROSSINGS = [
    ("ss_cold", "ss", 1.71, -40, "high", "slow and cold at low supply"),
    ("ff_hot", "ff", 1.71, 125, "low", "fast and hot at low supply"),
    ("ss_passives_low", "ss", 1.71, 125, "low", "slow transistors, low resistors and capacitors"),
    ("ff_passives_high", "ff", 1.89, -40, "high", "fast transistors, high resistors and capacitors"),
    ("sf_cold", "sf", 1.71, -40, None, "slow nfet, fast pfet, cold at low supply"),
    ("sf_hot", "sf", 1.89, 125, None, "slow nfet, fast pfet, hot at high supply"),
    ("fs_cold", "fs", 1.71, -40, None, "fast nfet, slow pfet, cold at low supply"),
    ("fs_hot", "fs", 1.89, 125, None, "fast nfet, slow pfet, hot at high supply"),
]

# The far transmitter at the other end of the supply range, where a crossing sets it
FAR_SUPPLY = {"ss_cold": 1.89}

# each block's shortest bench in the configuration, and the lane
BENCHES = {
    "match": "rx_frontend (rx_tia) and io_esd: input match with pad and ESD, and the first stage's bandwidth and loss",
    "tia": "rx_frontend's rx_tia: feedback resistance, gain at the gate, input capacitance, core pole and input-referred noise",
    "ctle": "rx_frontend (rx_tia and rx_ctle): boost at the lowest and highest code",
    "model": "tx_driver, rx_frontend, rx_s2d, rx_slicer and the clock path: the block simulations and the link model",
    "deskew": "rx_clkbuf and rx_delay: every code in one ramp",
    "clock": "rx_clk_s2d, rx_clkbuf and rx_delay: duty cycle and sampling interval at the slicers, smallest clock, no mismatch",
    "tx": "tx_clkdiv, tx_serializer and tx_driver: 128 PRBS7 bits into a 55 ohm load",
    "chain": "io_esd, rx_frontend and rx_s2d: offset at the slicer input with no pad current, and the shift that the far transmitter's swing adds",
    "lane": "The whole lane on the codes that the RTL trained on the model, neighbours toggling",
}

# the transmitter's bench is not in the project's configuration, so the crossings' copy adds it
EXTRA_BENCHES = """
[[bench]]
name = "tx"
deck = "benches/tx.sp"
"""

# signoff's summary line of a run's figures: "bench corner: name=value, name=value"
FIGURES_LINE = re.compile(r"^[a-z][a-z0-9_]* [a-z][a-z0-9_]*: [a-z][a-z0-9_]*=")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$")


def log(text):
    print(f"crossings: {text}", flush=True)


def corner_block(name, process, vdd, temp, passives):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"']
    if name in FAR_SUPPLY:
        lines.append(f"params = {{vdd_tx = {FAR_SUPPLY[name]}}}")
    return "\n".join(lines) + "\n"


def write_config(folder):
    """The project's configuration with the crossings added as corners."""
    text = CONFIG.read_text()
    text += "\n# The transmitter bench and the crossings, added by benches/crossings.py\n" + EXTRA_BENCHES + "\n"
    text += "\n".join(corner_block(*crossing[:5]) for crossing in CROSSINGS)
    path = folder / "crossings.toml"
    path.write_text(text)
    return path


def run(config, bench, corner, folder):
    out = folder / f"{bench}_{corner}"
    # One core a run, and each bench once without mismatch: the clock bench's 30 samples on signoff's default cores
    # put over 50 ngspice runs on 8 cores and timed out the model and tx benches beside them
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", "1",
               "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    return bench, corner, result.returncode, out


def printed_figures(out, bench, corner):
    """Every 'name = number' line of the run's log (a deck's run.log or a command's command.log), in order."""
    folder = out / "spec" / bench / corner
    path = next((folder / name for name in ("run.log", "command.log") if (folder / name).is_file()), None)
    if path is None:
        return None
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def row_status(out):
    """Row, worst and status from signoff's table of the run."""
    path = out / "spec" / "table.md"
    rows = []
    if not path.is_file():
        return rows
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) >= 8:
            rows.append((cells[0], cells[1], cells[2], cells[3], cells[7]))
    return rows


def failure_reason(folder, bench, corner):
    """The line of the signoff sim output that says why a run failed."""
    path = folder / f"{bench}_{corner}.log"
    if not path.is_file():
        return "no output"
    lines = path.read_text(errors="replace").splitlines()
    # a missed row first, then a failed command; a line of figures may hold the word error in a name
    for words in (("missed", "not measured"), ("exited with", "not finished", "found nothing"), ("error",)):
        for line in lines:
            if any(word in line.lower() for word in words) and not FIGURES_LINE.match(line.strip()):
                return line.strip()
    return "no reason printed"


def grid(heading, rows, names):
    """A table: the heading cells, then a line a key with a cell a crossing, 'none' where a run gave nothing."""
    lines = ["| " + " | ".join(heading + names) + " |", "|" + "---|" * (len(heading) + len(names))]
    for key, cells in rows.items():
        lines.append("| " + " | ".join(list(key) + [cells.get(name, "none") for name in names]) + " |")
    return lines


def record(folder, results, commit, started, path, reruns=()):
    lines = ["# Crossings", "",
             "Generated by `benches/crossings.py` (`make crossings`); do not edit. Each block's shortest bench ran",
             "once, through `signoff sim` on the project's configuration with the crossings added as corners:",
             "rx_frontend extracted from its layout, every other block schematic with estimated wire loads. Run",
             f"started {started} on commit {commit}."]
    lines += [f"{bench} at {corner} ran again on its own, started {when} on commit {again} (exit {code}); the "
              "table holds that run." for bench, corner, code, again, when in reruns]
    lines += ["",
             "| Crossing | Process | Supply | Far transmitter | Temperature | Resistors and capacitors | What it crosses |",
             "|---|---|---|---|---|---|---|"]
    for name, process, vdd, temp, passives, about in CROSSINGS:
        lines.append(f"| {name} | {process} | {vdd} V | {FAR_SUPPLY.get(name, vdd)} V | {temp} C | "
                     f"{passives or 'typical'} | {about} |")
    lines += ["", "rx_demux and rx_div have no bench here: their checks (tests/test_demux.py) run at the locked corners only.",
              "", "## What failed", ""]
    failures = [f"- {bench} at {corner}: {failure_reason(folder, bench, corner)}"
                for bench in BENCHES for corner, *_ in CROSSINGS if results[(bench, corner)][0] != 0]
    lines += failures or ["Nothing: every run exited 0."]
    names = [crossing[0] for crossing in CROSSINGS]
    for bench, about in BENCHES.items():
        rows, printed = {}, {}
        for corner in names:
            _, out = results[(bench, corner)]
            for row, limit, worst, unit, status in row_status(out):
                judged = " ".join(status.replace("on the schematic", "").split())
                rows.setdefault((f"{row} ({unit})", limit), {})[corner] = f"{worst} ({judged})"
            for key, value in (printed_figures(out, bench, corner) or {}).items():
                printed.setdefault((key,), {})[corner] = f"{value:.4g}"
        lines += ["", f"## {bench}", "", about + ".", ""]
        lines += grid(["Row", "Limit"], rows, names) if rows else ["No row of the configuration takes this bench's figures."]
        lines += [""] + grid(["Printed figure"], printed, names)
        failed = [f"{corner} (exit {results[(bench, corner)][0]})" for corner in names if results[(bench, corner)][0] != 0]
        lines += ["", "Runs that exited non-zero: " + (", ".join(failed) or "none") + "."]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=8, help="signoff sim runs at once, one ngspice thread each")
    parser.add_argument("--record", default="doc/crossings.md", help="the record to write")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    parser.add_argument("--again", action="store_true", help="write the record again from the last run's folders")
    parser.add_argument("--rerun", nargs=2, metavar=("BENCH", "CROSSING"),
                        help="run one case of the last run again in its folder, then write the record again")
    arguments = parser.parse_args()

    folder = ROOT / "build/crossings"
    exits = folder / "exits.json"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if arguments.again or arguments.rerun:
        saved = json.loads(exits.read_text())
        if arguments.rerun:
            bench, corner = arguments.rerun
            if [bench, corner] not in [run[:2] for run in saved["runs"]]:
                parser.error(f"the last run has no case {bench} at {corner}")
            shutil.rmtree(folder / f"{bench}_{corner}", ignore_errors=True)
            log(f"{bench} at {corner} again on commit {commit}")
            *_, code, _ = run(write_config(folder), bench, corner, folder)
            log(f"{bench} at {corner}: exit {code}")
            saved["runs"] = [[b, c, code if [b, c] == [bench, corner] else e] for b, c, e in saved["runs"]]
            saved["reruns"] = [r for r in saved.get("reruns", []) if r[:2] != [bench, corner]]
            saved["reruns"].append([bench, corner, code, commit, started])
            exits.write_text(json.dumps(saved))
        results = {(bench, corner): (code, folder / f"{bench}_{corner}") for bench, corner, code in saved["runs"]}
        record(folder, results, saved["commit"], saved["started"], ROOT / arguments.record, saved.get("reruns", []))
        log(f"wrote {arguments.record} again from the run of {saved['started']}")
        return 0
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder)
    log(f"{len(CROSSINGS)} crossings, benches {', '.join(arguments.benches)}, {arguments.jobs} at a time")
    # the longest benches first, so that the short ones fill the cores at the end
    longest_first = ["lane", "deskew", "model", "tx", "clock", "ctle", "match", "tia", "chain"]
    longest_first += [bench for bench in BENCHES if bench not in longest_first]
    jobs = [(bench, crossing[0]) for bench in longest_first if bench in arguments.benches for crossing in CROSSINGS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(run, config, bench, corner, folder) for bench, corner in jobs]
        for future in concurrent.futures.as_completed(futures):
            bench, corner, code, out = future.result()
            results[(bench, corner)] = (code, out)
            log(f"{bench} at {corner}: exit {code} ({len(results)} of {len(jobs)})")
    exits.write_text(json.dumps({"commit": commit, "started": started,
                                 "runs": [[bench, corner, code] for (bench, corner), (code, _) in results.items()]}))
    if set(arguments.benches) != set(BENCHES):
        log("not every bench ran, so no record is written")
        return 0
    record(folder, results, commit, started, ROOT / arguments.record)
    log(f"wrote {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
