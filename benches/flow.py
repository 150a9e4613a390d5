#!/usr/bin/env python3
"""Flow bench.

Runs the kit's OpenROAD flow (flow/run.sh) on three designs, or reads their finished runs with --read: the
receive wire slice armorlane_rx_wire, hardened once and placed sixteen times in the receive top armorlane_rx, then
that top and the transmit top armorlane_tx. It prints the worst of the three runs: setup slack (the slow corner
binds), hold slack (the fast corner binds), detailed-route violations and the derate of the constraints that the run
used; then each run's own figures. An item whose report is missing, garbled or without its key prints nothing and
fails the bench.

The slice's run must leave the abstract that the receive top links: its LEF and its slow and fast Liberty views,
each Liberty view with the slice's cell. A missing, empty or wrong file fails the bench.

Each top's run writes top_checks.txt among its reports, one item a line. A missing report or a line that the bench
cannot read fails the bench, and so do an unlinked instance, an unconstrained endpoint and a power net that the grid
check finds unconnected; the receive top must give both VDD and VSS. Each top gives the count of slices that it
places. A receive top that places all sixteen also gives its skew budget and the clock latency at each slice's ck250
and ck125 pins at both corners. The skew at a slice is ck125's latency less ck250's; the bench prints the largest
in size and fails if it exceeds the budget. The receive top is still routed flat, with its slices flattened
(wire_slice_flow in signoff/pending): it places none, gives no latencies, and the bench says that the skew is not
judged. The transmit top places no slice and gives none of these.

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
SLICE = "armorlane_rx_wire"
RECEIVE = "armorlane_rx"
TRANSMIT = "armorlane_tx"
# the slice runs first, since the receive top places it
TOPS = [SLICE, RECEIVE, TRANSMIT]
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

# The slice's abstract
SLICE_VIEWS = [f"{SLICE}.lef", f"{SLICE}_slow.lib", f"{SLICE}_fast.lib"]
LIBERTY_CELL = re.compile(r'\bcell\s*\(\s*"?' + SLICE + r'"?\s*\)')

# The tops' checks: each item and the words after it
TOP_CHECKS = "top_checks.txt"
CHECK_WORDS = {"unlinked_instances": 1, "unconstrained_endpoints": 1, "power_grid": 2, "slices": 1,
               "skew_budget_ns": 1, "slice_latency": 4}
ZERO_COUNTS = ["unlinked_instances", "unconstrained_endpoints"]
POWER_NETS = ["VDD", "VSS"]
GRID_STATES = ["connected", "unconnected"]
CORNERS = ["slow", "fast"]
SLICES = 16
# a skew equal to the budget passes, whatever the rounding of the report's decimals
ROUNDING_NS = 1e-9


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


def run_figures(work, run):
    """Each item of one run: its value, or the error that stopped it."""
    paths = run_paths(work, run)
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


def slice_view_errors(work):
    """What is wrong with the slice's abstract, a line a file."""
    results = run_paths(work, SLICE)["results"]
    errors = []
    for name in SLICE_VIEWS:
        path = results / name
        if not path.is_file():
            errors.append(f"{path} not found")
            continue
        text = path.read_text(errors="replace")
        if not text.strip():
            errors.append(f"{path} is empty")
        elif name.endswith(".lib") and not LIBERTY_CELL.search(text):
            errors.append(f"{path} holds no cell ({SLICE})")
    return errors


def finite(word, what):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{what} '{word}' is not a number")
    return value


def count(word, what):
    try:
        return int(word)
    except ValueError:
        raise ValueError(f"{what} '{word}' is not a whole number") from None


def choice(word, what, choices):
    if word not in choices:
        raise ValueError(f"{what} '{word}' is not {' or '.join(choices)}")
    return word


def read_check_line(key, words):
    """The values of one line of a top's checks."""
    if key in ZERO_COUNTS or key == "slices":
        return count(words[0], key)
    if key == "power_grid":
        return words[0], choice(words[1], "power grid state", GRID_STATES)
    if key == "skew_budget_ns":
        return finite(words[0], key)
    corner = choice(words[0], "corner", CORNERS)
    return corner, words[1], finite(words[2], "ck250 latency"), finite(words[3], "ck125 latency")


def read_top_checks(path):
    """Each item of a top's checks with the values of its lines; any line that cannot be read fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found")
    checks = {key: [] for key in CHECK_WORDS}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        if key not in CHECK_WORDS:
            raise ReportError(f"{path} line {index}: unknown item in '{line.strip()}'")
        if len(values) != CHECK_WORDS[key]:
            raise ReportError(f"{path} line {index}: {key} takes {CHECK_WORDS[key] + 1} words in all, not "
                              f"{len(words)}: '{line.strip()}'")
        try:
            checks[key].append(read_check_line(key, values))
        except ValueError as error:
            raise ReportError(f"{path} line {index}: {error}") from error
    return checks


def judge_skew(checks, figures, fail):
    """The largest skew between a slice's two clock pins, held within the budget."""
    budgets = checks["skew_budget_ns"]
    budget = None
    if len(budgets) != 1:
        fail(f"skew_budget_ns given {len(budgets)} times, not once")
    elif budgets[0] <= 0:
        fail(f"skew_budget_ns is {budgets[0]}, not above 0")
    else:
        budget = budgets[0]
    # each slice's skew at each corner
    skews, complete = {}, True
    for corner, instance, ck250, ck125 in checks["slice_latency"]:
        if (corner, instance) in skews:
            fail(f"slice_latency {corner} {instance} given twice")
            complete = False
        skews[(corner, instance)] = ck125 - ck250
    slices = {corner: {instance for at, instance in skews if at == corner} for corner in CORNERS}
    for corner in CORNERS:
        if len(slices[corner]) != SLICES:
            fail(f"slice_latency given for {len(slices[corner])} slices at {corner}, not {SLICES}")
            complete = False
    if slices["slow"] != slices["fast"]:
        fail("slice_latency names other slices at slow than at fast")
        complete = False
    if not complete:
        return
    (corner, instance), skew = max(skews.items(), key=lambda item: abs(item[1]))
    figures["slice_skew_ns"] = abs(skew)
    log(f"largest slice skew: {instance} at {corner}, ck125 less ck250 = {skew:+.4f} ns")
    if budget is None:
        return
    figures["slice_skew_budget_ns"] = budget
    if abs(skew) > budget + ROUNDING_NS:
        fail(f"skew {skew:+.4f} ns at {instance} ({corner}) is beyond the budget of {budget:.4f} ns")


def check_top(work, top):
    """Figures and errors of one top's checks."""
    path = run_paths(work, top)["reports"] / TOP_CHECKS
    figures, errors = {}, []

    def fail(text):
        errors.append(f"{top}: {path}: {text}")

    try:
        checks = read_top_checks(path)
    except ReportError as error:
        return figures, [f"{top}: {error}"]
    # counts that must be zero
    for key in ZERO_COUNTS:
        values = checks[key]
        if len(values) != 1:
            fail(f"{key} given {len(values)} times, not once")
            continue
        figures[f"{top}_{key}"] = values[0]
        if values[0] != 0:
            fail(f"{key} is {values[0]}, not 0")
    # the power grid
    states = {}
    for net, state in checks["power_grid"]:
        if net in states:
            fail(f"power_grid {net} given twice")
        states.setdefault(net, []).append(state)
    for net in POWER_NETS if top == RECEIVE else []:
        if net not in states:
            fail(f"no power_grid {net} line")
    for net, given in states.items():
        if any(state != "connected" for state in given):
            fail(f"power grid {net} is unconnected")
    # the slices' clock skew, where the top places them
    placed = checks["slices"]
    if len(placed) != 1:
        fail(f"slices given {len(placed)} times, not once")
    elif top == RECEIVE and placed[0] == SLICES:
        judge_skew(checks, figures, fail)
    elif top == RECEIVE and placed[0] != 0:
        fail(f"{placed[0]} slices placed, not {SLICES} or none")
    elif top != RECEIVE and placed[0] != 0:
        fail(f"{placed[0]} slices placed, but {top} places none")
    elif checks["skew_budget_ns"] or checks["slice_latency"]:
        fail(f"skew_budget_ns or slice_latency given, but {top} places no slice")
    elif top == RECEIVE:
        log(f"slice skew not judged: {top} is routed flat, its slices flattened (wire_slice_flow in "
            "signoff/pending)")
    return figures, errors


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


# The worst of the runs for each judged figure
WORST = {"setup_slack_ns": min, "hold_slack_ns": min, "route_violations": max, "derate_pct": min}


def summarise(per_top):
    """Printed figures and the errors; a judged figure needs every run's value."""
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
    if name.endswith(("route_violations", "cells", "instances", "endpoints")):
        return f"{value:.0f}"
    if name.endswith("area_um2"):
        return f"{value:.1f}"
    return f"{value:.4f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--read", action="store_true", help="read the finished runs; run no flow")
    parser.add_argument("--work", default=str(ROOT / "build/flow"), help="the runs' folder, one a run")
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
                parser.error("the run that make signoff started holds all three runs")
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

    per_top = {top: run_figures(arguments.work, top) for top in arguments.tops}
    figures, errors = summarise(per_top)
    # the slice's abstract
    if SLICE in arguments.tops:
        errors += [f"{SLICE}: {error}" for error in slice_view_errors(arguments.work)]
    # the tops' checks
    for top in arguments.tops:
        if top != SLICE:
            checked, failed = check_top(arguments.work, top)
            figures.update(checked)
            errors += failed
    # the judged figures first
    for name in sorted(figures, key=lambda name: name not in WORST and not name.startswith("slice_skew")):
        print(f"{name} = {format_value(name, figures[name])}")
    for error in errors:
        log(f"failed: {error}")
    return 1 if errors or flow_failed else 0


if __name__ == "__main__":
    sys.exit(main())
