#!/usr/bin/env python3
"""Flow bench.

Runs the kit's OpenROAD flow on both logic tops (flow/run.sh), or reads their finished runs with --read, and prints
the worst of both tops: setup slack (the slow corner binds), hold slack (the fast corner binds), detailed-route
violations and the derate of the constraints that the run used; then each top's own figures. An item whose report
is missing, garbled or without its key prints nothing and fails the bench.

Under make signoff the flow is already running: make starts flow/run.sh beside the configurations, since signoff
queues this bench after the simulations, and names the run's folder in ARMORLANE_FLOW_RUN. The bench then waits for
that run's exit status instead of starting another; a run that ended without one fails the bench.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOPS = ["armorlane_tx", "armorlane_rx"]
PLATFORM = "sky130hd"

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
ROUTE_KEY = "detailedroute__route__drc_errors"
CELLS_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"
UTILISATION_KEY = "finish__design__instance__utilization"

# write_sdc's line for a derate: set_timing_derate [-cell_delay|-net_delay ...] -early|-late VALUE [objects]
DERATE_LINE = re.compile(r"^\s*set_timing_derate\b(.*)$")
# the flow's time command at the end of every step's log
CPU_LINE = re.compile(r"CPU time: user ([0-9.]+) sys ([0-9.]+)")
# Yosys's count of the synthesised netlist: "   30830 3.03E+05 cells"
SYNTH_CELLS_LINE = re.compile(r"^\s*([0-9]+)\s+\S+\s+cells\s*$", re.MULTILINE)


class ReportError(Exception):
    """A report that is missing, garbled, or lacks what the bench reads."""


def log(text):
    print(f"flow: {text}", flush=True)


# Where a run keeps its reports
def run_paths(work, top):
    tail = Path(PLATFORM) / top / "base"
    folder = Path(work) / top
    return {"logs": folder / "logs" / tail, "results": folder / "results" / tail,
            "reports": folder / "reports" / tail}


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found")
    try:
        report = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} does not parse: {error}") from error
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no table of metrics")
    return report


def number(report, key, path):
    """A finite number under key; a missing key, text or NaN fails."""
    if key not in report:
        raise ReportError(f"{path} has no {key}")
    value = report[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def read_derate(path):
    """Percent of the smallest derate of the SDC, which must derate cells and nets, early and late."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = DERATE_LINE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words]
        # write_sdc leaves the kind out where one derate covers cells and nets alike
        if "-cell_check" in words and not kinds:
            continue
        kinds = kinds or ["cell", "net"]
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        values = []
        for word in words:
            try:
                values.append(float(word))
            except ValueError:
                pass
        if len(sides) != 1 or len(values) != 1:
            raise ReportError(f"{path}: cannot read the derate in '{line.strip()}'")
        for kind in kinds:
            found.setdefault((kind, sides[0]), []).append(values[0])
    missing = [f"{side} {kind}" for kind in ("cell", "net") for side in ("early", "late")
               if (kind, side) not in found]
    if missing:
        raise ReportError(f"{path} sets no {', '.join(missing)} derate")
    margins = [1 - value for value in found[("cell", "early")] + found[("net", "early")]]
    margins += [value - 1 for value in found[("cell", "late")] + found[("net", "late")]]
    return 100 * min(margins)


def read_synthesis_cells(path):
    """Cells of the synthesised netlist, before buffering and taps."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found")
    counts = SYNTH_CELLS_LINE.findall(path.read_text(errors="replace"))
    if len(counts) != 1:
        raise ReportError(f"{path} holds {len(counts)} cell counts, not one")
    return float(counts[0])


def read_cpu_minutes(logs):
    """CPU minutes of every step, from the flow's time lines."""
    logs = Path(logs)
    if not logs.is_dir():
        raise ReportError(f"{logs} not found")
    seconds, steps = 0.0, 0
    for path in sorted(logs.glob("*.log")):
        for match in CPU_LINE.finditer(path.read_text(errors="replace")):
            seconds += float(match.group(1)) + float(match.group(2))
            steps += 1
    if not steps:
        raise ReportError(f"{logs} holds no step's CPU time")
    return seconds / 60


def top_figures(work, top):
    """Each item of one top: its value, or the error that stopped it."""
    paths = run_paths(work, top)
    report_path = paths["logs"] / "6_report.json"
    route_path = paths["logs"] / "5_2_route.json"
    items = {}

    def item(name, read):
        try:
            items[name] = read()
        except ReportError as error:
            items[name] = error

    def from_json(path, key):
        return lambda: number(read_json(path), key, path)

    item("setup_slack_ns", from_json(report_path, SETUP_KEY))
    item("hold_slack_ns", from_json(report_path, HOLD_KEY))
    item("route_violations", from_json(route_path, ROUTE_KEY))
    item("derate_pct", lambda: read_derate(paths["results"] / "6_final.sdc"))
    item("synthesis_cells", lambda: read_synthesis_cells(paths["reports"] / "synth_stat.txt"))
    item("cells", from_json(report_path, CELLS_KEY))
    item("area_um2", from_json(report_path, AREA_KEY))
    item("utilisation_pct", lambda: 100 * number(read_json(report_path), UTILISATION_KEY, report_path))
    item("cpu_minutes", lambda: read_cpu_minutes(paths["logs"]))
    return items


# A run that make signoff started: its process, its exit status once it ends, and its log
RUN_PID = "run.pid"
RUN_STATUS = "run.status"
RUN_LOG = "run.log"
POLL_SECONDS = 20


def process_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def read_integer(path, what):
    try:
        return int(Path(path).read_text().strip())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} holds no {what}: {error}") from error


def wait_for_run(folder, poll_seconds=POLL_SECONDS, alive=process_alive):
    """Exit status of the flow run in folder, once it has one, with the run's log printed as it grows."""
    folder = Path(folder)
    status_path, log_path = folder / RUN_STATUS, folder / RUN_LOG
    pid_path = folder / RUN_PID
    if not pid_path.is_file():
        raise ReportError(f"{pid_path} not found: no flow run was started there")
    pid = read_integer(pid_path, "process number")
    printed = 0
    while True:
        # the status comes before the check of the process, which writes it just before it ends
        finished = status_path.is_file()
        if log_path.is_file():
            lines = log_path.read_text(errors="replace").splitlines()
            for line in lines[printed:]:
                print(f"  {line}", flush=True)
            printed = len(lines)
        if finished:
            return read_integer(status_path, "exit status")
        if not alive(pid):
            if status_path.is_file():
                return read_integer(status_path, "exit status")
            raise ReportError(f"the flow run (process {pid}) ended without writing {status_path}")
        time.sleep(poll_seconds)


# The worst of the tops for each judged figure
WORST = {"setup_slack_ns": min, "hold_slack_ns": min, "route_violations": max, "derate_pct": min}


def summarise(per_top):
    """Printed figures and the errors; a judged figure needs every top's value."""
    figures, errors = {}, []
    for name, worst in WORST.items():
        values = [items[name] for items in per_top.values()]
        failed = [f"{top}: {items[name]}" for top, items in per_top.items() if isinstance(items[name], Exception)]
        if failed:
            errors += failed
        else:
            figures[name] = worst(values)
    for top, items in per_top.items():
        for name, value in items.items():
            if isinstance(value, Exception):
                if name not in WORST:
                    errors.append(f"{top}: {value}")
            else:
                figures[f"{top}_{name}"] = value
    return figures, errors


def format_value(name, value):
    if name.endswith(("route_violations", "cells")):
        return f"{value:.0f}"
    if name.endswith("area_um2"):
        return f"{value:.1f}"
    return f"{value:.4f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--read", action="store_true", help="read the finished runs; run no flow")
    parser.add_argument("--work", default=str(ROOT / "build/flow"), help="the runs' folder, one a top")
    parser.add_argument("--tops", nargs="+", default=TOPS, choices=TOPS)
    arguments = parser.parse_args()

    flow_failed = False
    if not arguments.read:
        if Path(arguments.work).resolve() != (ROOT / "build/flow").resolve():
            parser.error("--work names another folder only with --read; flow/run.sh writes build/flow")
        started = os.environ.get("ARMORLANE_FLOW_RUN")
        # a copy of the project, as a fault's rerun makes, runs its own flow
        if started and Path(started).resolve() == (ROOT / "build/flow").resolve():
            if arguments.tops != TOPS:
                parser.error("the run that make signoff started holds both tops")
            log(f"waiting for the flow run that make signoff started ({started}/{RUN_LOG})")
            try:
                code = wait_for_run(started)
            except ReportError as error:
                log(f"failed: {error}")
                return 1
        else:
            log("running flow/run.sh " + " ".join(arguments.tops))
            code = subprocess.run([str(ROOT / "flow/run.sh"), *arguments.tops], cwd=ROOT).returncode
        flow_failed = code != 0
        if flow_failed:
            log(f"flow/run.sh exited {code}")

    per_top = {top: top_figures(arguments.work, top) for top in arguments.tops}
    figures, errors = summarise(per_top)
    for name, value in figures.items():
        print(f"{name} = {format_value(name, value)}")
    for error in errors:
        log(f"failed: {error}")
    return 1 if errors or flow_failed else 0


if __name__ == "__main__":
    sys.exit(main())
