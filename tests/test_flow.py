"""Flow bench's reading of finished runs."""
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
BENCH = ROOT / "benches/flow.py"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

RUNS = ["armorlane_rx_wire", "armorlane_rx", "armorlane_tx"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
LARGEST_SKEW = re.compile(r"largest slice skew: (\S+) at (slow|fast), ck125 less ck250 = ([+-][0-9.]+) ns")

# case files of each side, and what they hold
SIDE_A = {"report": "report_a.json", "route": "route_a.json", "sdc": "final_a.sdc", "log": "step_a.log",
          "stat": "synth_stat_a.txt"}
SIDE_B = {"report": "report_b.json", "route": "route_b.json", "sdc": "final_b.sdc", "log": "step_b.log",
          "stat": "synth_stat_b.txt"}
SIDE_C = {"report": "report_c.json", "route": "route_c.json", "sdc": "final_c.sdc", "log": "step_c.log",
          "stat": "synth_stat_c.txt"}
KNOWN_A = {"setup_slack_ns": 0.213, "hold_slack_ns": 0.061, "route_violations": 0, "derate_pct": 5.0,
           "cells": 3172, "synthesis_cells": 1978, "area_um2": 30341.6, "utilisation_pct": 53.4,
           "cpu_minutes": 16.0 / 60}
KNOWN_B = {"setup_slack_ns": -0.152, "hold_slack_ns": 0.118, "route_violations": 3, "derate_pct": 3.0,
           "cells": 21040, "synthesis_cells": 21012, "area_um2": 251000.5, "utilisation_pct": 41.2,
           "cpu_minutes": 104.0 / 60}
KNOWN_C = {"setup_slack_ns": -0.305, "hold_slack_ns": 0.034, "route_violations": 5, "derate_pct": 4.0,
           "cells": 1532, "synthesis_cells": 1290, "area_um2": 13870.2, "utilisation_pct": 47.8,
           "cpu_minutes": 1530.0 / 60}
# the worst of sides A, B and C: C's slacks and violations, B's derate
WORST = {"setup_slack_ns": -0.305, "hold_slack_ns": 0.034, "route_violations": 5, "derate_pct": 3.0}

# the slice's abstract, and each top's checks
VIEW = {"armorlane_rx_wire.lef": "slice.lef", "armorlane_rx_wire_slow.lib": "slice_slow.lib",
        "armorlane_rx_wire_fast.lib": "slice_fast.lib"}
CHECKS = {"armorlane_rx": "top_checks_rx.txt", "armorlane_tx": "top_checks_tx.txt"}
# top_checks_rx.txt: budget 0.75 ns; wires[9] at fast 0.8810 to 0.6680, wires[4] at slow 1.2520 to 1.4390
SKEW_BUDGET = 0.75
LARGEST = ("wires[9].slice", "fast", -0.213)
SECOND = ("wires[4].slice", "slow", 0.187)


def make_run(work, top, side):
    """A finished run's folders for one top, from the case files."""
    paths = flow.run_paths(work, top)
    paths["logs"].mkdir(parents=True)
    paths["results"].mkdir(parents=True)
    paths["reports"].mkdir(parents=True)
    files = {"report": paths["logs"] / "6_report.json", "route": paths["logs"] / "5_2_route.json",
             "sdc": paths["results"] / "6_final.sdc", "log": paths["logs"] / "4_1_cts.log",
             "stat": paths["reports"] / "synth_stat.txt"}
    for key, name in side.items():
        if name is not None:
            shutil.copy(CASES / name, files[key])
    # the slice's abstract, or a top's checks
    if top == flow.SLICE:
        for name, case in VIEW.items():
            shutil.copy(CASES / case, paths["results"] / name)
    else:
        shutil.copy(CASES / CHECKS[top], paths["reports"] / flow.TOP_CHECKS)
    return files


def make_runs(work, slice_side=SIDE_C, receive_side=SIDE_B, transmit_side=SIDE_A):
    make_run(work, "armorlane_rx_wire", slice_side)
    make_run(work, "armorlane_rx", receive_side)
    make_run(work, "armorlane_tx", transmit_side)


def view_path(work, name):
    return flow.run_paths(work, flow.SLICE)["results"] / name


def checks_path(work, top):
    return flow.run_paths(work, top)["reports"] / flow.TOP_CHECKS


def edit_checks(work, top, old, new):
    """Replace text that a top's checks hold once."""
    path = checks_path(work, top)
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def run_bench(work):
    result = subprocess.run([sys.executable, str(BENCH), "--read", "--work", str(work)], capture_output=True,
                            text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout


def largest_skew(output):
    """Slice, corner and signed skew of the bench's log line."""
    found = LARGEST_SKEW.findall(output)
    assert len(found) == 1, output
    instance, corner, skew = found[0]
    return instance, corner, float(skew)


def test_known_values(tmp_path):
    make_runs(tmp_path)
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    for top, known in (("armorlane_rx_wire", KNOWN_C), ("armorlane_rx", KNOWN_B), ("armorlane_tx", KNOWN_A)):
        for name, value in known.items():
            assert figures[f"{top}_{name}"] == pytest.approx(value, abs=1e-3), (top, name)
    for name, value in WORST.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert figures["slice_skew_ns"] == pytest.approx(0.213, abs=1e-6)
    assert figures["slice_skew_budget_ns"] == pytest.approx(SKEW_BUDGET, abs=1e-6)
    assert largest_skew(output) == (LARGEST[0], LARGEST[1], pytest.approx(LARGEST[2], abs=1e-6))
    for top in ("armorlane_rx", "armorlane_tx"):
        assert figures[f"{top}_unlinked_instances"] == 0
        assert figures[f"{top}_unconstrained_endpoints"] == 0
    assert "failed" not in output


@pytest.mark.parametrize("order", ["".join(order) for order in itertools.permutations("ABC")])
def test_worst_of_three_in_any_order(tmp_path, order):
    # order names the sides of the slice, the receive top and the transmit top
    sides = {"A": (SIDE_A, KNOWN_A), "B": (SIDE_B, KNOWN_B), "C": (SIDE_C, KNOWN_C)}
    make_runs(tmp_path, *(sides[letter][0] for letter in order))
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    for name, value in WORST.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    # each run's own figures under its name
    for run, letter in zip(RUNS, order):
        for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "derate_pct"):
            assert figures[f"{run}_{name}"] == pytest.approx(sides[letter][1][name], abs=1e-6), (run, name)


@pytest.mark.parametrize("slice_side, receive_side, transmit_side, setup, hold",
                         [(SIDE_B, SIDE_A, SIDE_A, -0.152, 0.061),  # the slice worst in setup
                          (SIDE_A, SIDE_A, SIDE_B, -0.152, 0.061),  # the transmit top worst in setup
                          (SIDE_A, SIDE_B, SIDE_A, -0.152, 0.061)])
def test_worst_of_two_sides(tmp_path, slice_side, receive_side, transmit_side, setup, hold):
    make_runs(tmp_path, slice_side, receive_side, transmit_side)
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    assert figures["setup_slack_ns"] == pytest.approx(setup, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(hold, abs=1e-6)
    assert figures["route_violations"] == 3
    assert figures["derate_pct"] == pytest.approx(3.0, abs=1e-6)


def test_missing_report_fails(tmp_path):
    make_runs(tmp_path, receive_side=dict(SIDE_B, report=None))
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    for name in ("setup_slack_ns", "hold_slack_ns", "armorlane_rx_cells", "armorlane_rx_setup_slack_ns"):
        assert name not in figures, name
    assert "6_report.json not found" in output
    # what could be read is still printed
    assert figures["route_violations"] == 5
    assert figures["armorlane_rx_route_violations"] == 3


@pytest.mark.parametrize("present", [["armorlane_tx"], ["armorlane_tx", "armorlane_rx"],
                                     ["armorlane_rx_wire", "armorlane_tx"]])
def test_missing_run_fails(tmp_path, present):
    for run, side in zip(RUNS, [SIDE_C, SIDE_B, SIDE_A]):
        if run in present:
            make_run(tmp_path, run, side)
    code, figures, _ = run_bench(tmp_path)
    assert code == 1
    assert not {"setup_slack_ns", "hold_slack_ns", "route_violations", "derate_pct"} & set(figures)


def test_missing_slice_run_names_its_view(tmp_path):
    make_run(tmp_path, "armorlane_rx", SIDE_B)
    make_run(tmp_path, "armorlane_tx", SIDE_A)
    code, _, output = run_bench(tmp_path)
    assert code == 1
    for name in VIEW:
        assert f"{name} not found" in output, name


def test_missing_key_fails(tmp_path):
    make_runs(tmp_path, transmit_side=dict(SIDE_A, report="report_no_hold.json"))
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "hold_slack_ns" not in figures and "armorlane_tx_hold_slack_ns" not in figures
    assert "has no finish__timing__hold__ws" in output
    assert figures["setup_slack_ns"] == pytest.approx(-0.305)


def test_text_value_fails(tmp_path):
    make_runs(tmp_path, transmit_side=dict(SIDE_A, report="report_text_setup.json"))
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "setup_slack_ns" not in figures
    assert "not a number" in output


def test_garbled_route_fails(tmp_path):
    make_runs(tmp_path, receive_side=dict(SIDE_B, route="route_garbled.json"))
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "route_violations" not in figures and "armorlane_rx_route_violations" not in figures
    assert "does not parse" in output


def test_derate_without_nets_fails(tmp_path):
    make_runs(tmp_path, slice_side=dict(SIDE_C, sdc="final_cells_only.sdc"))
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "derate_pct" not in figures and "armorlane_rx_wire_derate_pct" not in figures
    assert "sets no early net, late net derate" in output


def test_missing_step_times_fail(tmp_path):
    make_runs(tmp_path, transmit_side=dict(SIDE_A, log=None))
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "armorlane_tx_cpu_minutes" not in figures
    assert "CPU time" in output


def test_missing_synthesis_count_fails(tmp_path):
    make_runs(tmp_path, receive_side=dict(SIDE_B, stat=None))
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "armorlane_rx_synthesis_cells" not in figures
    assert "synth_stat.txt not found" in output


# The slice's abstract
@pytest.mark.parametrize("name", list(VIEW))
def test_missing_slice_view_fails(tmp_path, name):
    make_runs(tmp_path)
    view_path(tmp_path, name).unlink()
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert f"failed: armorlane_rx_wire: {view_path(tmp_path, name)} not found" in output
    # the figures still print
    assert figures["setup_slack_ns"] == pytest.approx(-0.305)


@pytest.mark.parametrize("name, text, message", [
    ("armorlane_rx_wire.lef", "", "is empty"),
    ("armorlane_rx_wire_slow.lib", "  \n", "is empty"),
    ("armorlane_rx_wire_fast.lib", (CASES / "slice_other_cell.lib").read_text(), "holds no cell (armorlane_rx_wire)"),
    ("armorlane_rx_wire_slow.lib", (CASES / "slice.lef").read_text(), "holds no cell (armorlane_rx_wire)")])
def test_wrong_slice_view_fails(tmp_path, name, text, message):
    make_runs(tmp_path)
    view_path(tmp_path, name).write_text(text)
    code, _, output = run_bench(tmp_path)
    assert code == 1
    assert f"{view_path(tmp_path, name)} {message}" in output


# The receive top's slice skew
@pytest.mark.parametrize("budget, passes", [("0.2", False), ("0.2129", False), ("0.2130", True), ("0.25", True)])
def test_skew_against_the_budget(tmp_path, budget, passes):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", "skew_budget_ns 0.75\n", f"skew_budget_ns {budget}\n")
    code, figures, output = run_bench(tmp_path)
    assert code == (0 if passes else 1), output
    assert figures["slice_skew_ns"] == pytest.approx(0.213, abs=1e-6)
    assert figures["slice_skew_budget_ns"] == pytest.approx(float(budget), abs=1e-6)
    assert ("is beyond the budget" in output) != passes


@pytest.mark.parametrize("budget", ["0", "-0.75"])
def test_skew_budget_not_above_zero_fails(tmp_path, budget):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", "skew_budget_ns 0.75\n", f"skew_budget_ns {budget}\n")
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "not above 0" in output
    assert "slice_skew_budget_ns" not in figures


def test_missing_skew_budget_fails(tmp_path):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", "skew_budget_ns 0.75\n", "")
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "skew_budget_ns given 0 times, not once" in output


def test_largest_skew_is_negative(tmp_path):
    # wires[9] at fast, -0.2130, outweighs wires[4] at slow, +0.1870
    make_runs(tmp_path)
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    assert figures["slice_skew_ns"] == pytest.approx(0.213, abs=1e-6)
    assert largest_skew(output) == ("wires[9].slice", "fast", pytest.approx(-0.213, abs=1e-6))


def test_largest_skew_is_positive(tmp_path):
    # wires[4] at slow raised to +0.3010, which now outweighs wires[9] at fast, -0.2130
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", "slice_latency slow wires[4].slice 1.2520 1.4390",
                "slice_latency slow wires[4].slice 1.2520 1.5530")
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    assert figures["slice_skew_ns"] == pytest.approx(0.301, abs=1e-6)
    assert largest_skew(output) == ("wires[4].slice", "slow", pytest.approx(0.301, abs=1e-6))


def test_swapped_pins_change_the_sign(tmp_path):
    make_runs(tmp_path)
    path = checks_path(tmp_path, "armorlane_rx")
    swapped = re.sub(r"^(slice_latency \S+ \S+) (\S+) (\S+)$", r"\1 \3 \2", path.read_text(), flags=re.MULTILINE)
    assert swapped.count("slice_latency fast wires[9].slice 0.6680 0.8810") == 1
    path.write_text(swapped)
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    assert figures["slice_skew_ns"] == pytest.approx(0.213, abs=1e-6)
    assert largest_skew(output) == ("wires[9].slice", "fast", pytest.approx(0.213, abs=1e-6))


# The tops' checks
@pytest.mark.parametrize("top", ["armorlane_rx", "armorlane_tx"])
def test_unlinked_instance_fails(tmp_path, top):
    make_runs(tmp_path)
    edit_checks(tmp_path, top, "unlinked_instances 0\n", "unlinked_instances 1\n")
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert figures[f"{top}_unlinked_instances"] == 1
    assert "unlinked_instances is 1, not 0" in output


@pytest.mark.parametrize("top", ["armorlane_rx", "armorlane_tx"])
def test_unconstrained_endpoints_fail(tmp_path, top):
    make_runs(tmp_path)
    edit_checks(tmp_path, top, "unconstrained_endpoints 0\n", "unconstrained_endpoints 2\n")
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert figures[f"{top}_unconstrained_endpoints"] == 2
    assert "unconstrained_endpoints is 2, not 0" in output


@pytest.mark.parametrize("top, net", [("armorlane_rx", "VSS"), ("armorlane_rx", "VDD"), ("armorlane_tx", "VSS")])
def test_unconnected_power_grid_fails(tmp_path, top, net):
    make_runs(tmp_path)
    edit_checks(tmp_path, top, f"power_grid {net} connected", f"power_grid {net} unconnected")
    code, _, output = run_bench(tmp_path)
    assert code == 1
    assert f"{top}: {checks_path(tmp_path, top)}: power grid {net} is unconnected" in output


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_missing_power_grid_line_fails_in_the_receive_top(tmp_path, net):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", f"power_grid {net} connected\n", "")
    code, _, output = run_bench(tmp_path)
    assert code == 1
    assert f"no power_grid {net} line" in output


def test_transmit_top_without_power_grid_lines_passes(tmp_path):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_tx", "power_grid VDD connected\npower_grid VSS connected\n", "")
    code, _, output = run_bench(tmp_path)
    assert code == 0, output


@pytest.mark.parametrize("line", ["skew_budget_ns 0.75", "slice_latency slow wires[0].slice 1.2000 1.1800"])
def test_skew_lines_in_the_transmit_top_fail(tmp_path, line):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_tx", "unconstrained_endpoints 0\n", f"unconstrained_endpoints 0\n{line}\n")
    code, _, output = run_bench(tmp_path)
    assert code == 1
    assert "armorlane_tx places no slice" in output


def flat_receive_top(work):
    """The receive top's checks as a flat run writes them: no slice, no skew lines."""
    path = checks_path(work, "armorlane_rx")
    lines = [line for line in path.read_text().splitlines(keepends=True)
             if not line.startswith(("skew_budget_ns", "slice_latency"))]
    path.write_text("".join(lines).replace("slices 16", "slices 0"))


def test_flat_receive_top_passes_without_a_skew(tmp_path):
    make_runs(tmp_path)
    flat_receive_top(tmp_path)
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    assert "slice skew not judged: armorlane_rx is routed flat" in output
    assert "slice_skew_ns" not in figures


@pytest.mark.parametrize("line", ["skew_budget_ns 0.75", "slice_latency slow wires[0].slice 1.2000 1.1800"])
def test_skew_lines_in_a_flat_receive_top_fail(tmp_path, line):
    make_runs(tmp_path)
    flat_receive_top(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", "slices 0\n", f"slices 0\n{line}\n")
    code, _, output = run_bench(tmp_path)
    assert code == 1
    assert "armorlane_rx places no slice" in output


@pytest.mark.parametrize("top, old, new, message", [
    ("armorlane_rx", "slices 16\n", "", "slices given 0 times, not once"),
    ("armorlane_tx", "slices 0\n", "", "slices given 0 times, not once"),
    ("armorlane_rx", "slices 16\n", "slices 16\nslices 16\n", "slices given 2 times, not once"),
    ("armorlane_rx", "slices 16", "slices 15", "15 slices placed, not 16 or none"),
    ("armorlane_tx", "slices 0", "slices 2", "2 slices placed, but armorlane_tx places none"),
    ("armorlane_rx", "slices 16", "slices some", "slices 'some' is not a whole number")])
def test_slice_count_fails(tmp_path, top, old, new, message):
    make_runs(tmp_path)
    edit_checks(tmp_path, top, old, new)
    code, _, output = run_bench(tmp_path)
    assert code == 1
    assert message in output


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_fifteen_slices_fail(tmp_path, corner):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", f"slice_latency {corner} wires[15].slice", f"# wires[15] {corner}")
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert f"slice_latency given for 15 slices at {corner}, not 16" in output
    assert "slice_skew_ns" not in figures


def test_other_slices_at_the_two_corners_fail(tmp_path):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", "slice_latency fast wires[15].slice", "slice_latency fast wires[16].slice")
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert "names other slices at slow than at fast" in output
    assert "slice_skew_ns" not in figures


@pytest.mark.parametrize("line, message", [
    ("slice_latency slow wires[3].slice 1.2390 1.2490\n", "slice_latency slow wires[3].slice given twice"),
    ("unlinked_instances 0\n", "unlinked_instances given 2 times, not once"),
    ("power_grid VSS connected\n", "power_grid VSS given twice"),
    ("skew_budget_ns 0.75\n", "skew_budget_ns given 2 times, not once")])
def test_duplicate_line_fails(tmp_path, line, message):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", line, line + line)
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert message in output


@pytest.mark.parametrize("old, new, message", [
    ("slice_latency slow wires[0].slice 1.2000 1.1800", "slice_latency slow wires[0].slice 1.2",
     "slice_latency takes 5 words in all, not 4"),
    ("slice_latency slow wires[0].slice 1.2000 1.1800", "slice_latency slow wires[0].slice 1.2000 1.1800 ns",
     "slice_latency takes 5 words in all, not 6"),
    ("unlinked_instances 0", "unlinked_instances", "unlinked_instances takes 2 words in all, not 1"),
    ("slice_latency slow wires[0].slice 1.2000 1.1800", "slice_latency typical wires[0].slice 1.2000 1.1800",
     "corner 'typical'"),
    ("slice_latency slow wires[0].slice 1.2000 1.1800", "slice_latency slow wires[0].slice 1.2000 nan",
     "ck125 latency 'nan' is not a number"),
    ("slice_latency slow wires[0].slice 1.2000 1.1800", "slice_latency slow wires[0].slice 1,2000 1.1800",
     "ck250 latency '1,2000' is not a number"),
    ("unlinked_instances 0", "unlinked_instances none", "'none' is not a whole number"),
    ("unconstrained_endpoints 0", "unconstrained_endpoints 0.5", "'0.5' is not a whole number"),
    ("power_grid VSS connected", "power_grid VSS open", "power grid state 'open'"),
    ("skew_budget_ns 0.75", "skew_budget_ns inf", "'inf' is not a number"),
    ("skew_budget_ns 0.75", "skew_budget 0.75", "unknown item")])
def test_garbled_line_fails(tmp_path, old, new, message):
    make_runs(tmp_path)
    edit_checks(tmp_path, "armorlane_rx", old, new)
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert f"{checks_path(tmp_path, 'armorlane_rx')} line " in output and message in output
    # a report that cannot be read gives none of its figures
    for name in ("slice_skew_ns", "slice_skew_budget_ns", "armorlane_rx_unlinked_instances"):
        assert name not in figures, name
    assert figures["armorlane_tx_unlinked_instances"] == 0


@pytest.mark.parametrize("top", ["armorlane_rx", "armorlane_tx"])
def test_missing_top_checks_fail(tmp_path, top):
    make_runs(tmp_path)
    checks_path(tmp_path, top).unlink()
    code, figures, output = run_bench(tmp_path)
    assert code == 1
    assert f"failed: {top}: {checks_path(tmp_path, top)} not found" in output
    assert f"{top}_unlinked_instances" not in figures


def test_derate_forms():
    assert flow.read_derate(CASES / "final_a.sdc") == pytest.approx(5.0)
    assert flow.read_derate(CASES / "final_b.sdc") == pytest.approx(3.0)
    with pytest.raises(flow.ReportError):
        flow.read_derate(CASES / "final_cells_only.sdc")
    with pytest.raises(flow.ReportError):
        flow.read_derate(CASES / "missing.sdc")


# Waiting for the flow run that make signoff started
def started_run(folder, status=None, log_lines=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / flow.RUN_PID).write_text("4242\n")
    if status is not None:
        (folder / flow.RUN_STATUS).write_text(status)
    (folder / flow.RUN_LOG).write_text("".join(f"{line}\n" for line in log_lines))
    return folder


def test_wait_returns_the_status(tmp_path):
    assert flow.wait_for_run(started_run(tmp_path / "a", "0\n"), 0, alive=lambda pid: False) == 0
    assert flow.wait_for_run(started_run(tmp_path / "b", "3\n"), 0, alive=lambda pid: False) == 3


def test_wait_polls_until_the_status(tmp_path, capsys):
    folder = started_run(tmp_path, log_lines=["flow: armorlane_tx to finish"])
    calls = []

    def alive(pid):
        # the run writes its status and a last line while the bench sleeps
        calls.append(pid)
        (folder / flow.RUN_LOG).write_text("flow: armorlane_tx to finish\nflow: armorlane_rx reached finish\n")
        (folder / flow.RUN_STATUS).write_text("1\n")
        return True

    assert flow.wait_for_run(folder, 0, alive=alive) == 1
    assert calls == [4242]
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["  flow: armorlane_tx to finish", "  flow: armorlane_rx reached finish"]


def test_wait_fails_when_the_run_ended_without_a_status(tmp_path):
    with pytest.raises(flow.ReportError, match="without writing"):
        flow.wait_for_run(started_run(tmp_path), 0, alive=lambda pid: False)


def test_wait_fails_on_a_garbled_status(tmp_path):
    with pytest.raises(flow.ReportError, match="exit status"):
        flow.wait_for_run(started_run(tmp_path, "finished\n"), 0, alive=lambda pid: False)


def test_wait_fails_without_a_started_run(tmp_path):
    with pytest.raises(flow.ReportError, match="no flow run"):
        flow.wait_for_run(tmp_path, 0, alive=lambda pid: True)
