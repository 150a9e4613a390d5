"""Flow bench's reading of finished runs."""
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

TOPS = ["armorlane_tx", "armorlane_rx"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# case files of each side, and what they hold
SIDE_A = {"report": "report_a.json", "route": "route_a.json", "sdc": "final_a.sdc", "log": "step_a.log",
          "stat": "synth_stat_a.txt"}
SIDE_B = {"report": "report_b.json", "route": "route_b.json", "sdc": "final_b.sdc", "log": "step_b.log",
          "stat": "synth_stat_b.txt"}
KNOWN_A = {"setup_slack_ns": 0.213, "hold_slack_ns": 0.061, "route_violations": 0, "derate_pct": 5.0,
           "cells": 3172, "synthesis_cells": 1978, "area_um2": 30341.6, "utilisation_pct": 53.4,
           "cpu_minutes": 16.0 / 60}
KNOWN_B = {"setup_slack_ns": -0.152, "hold_slack_ns": 0.118, "route_violations": 3, "derate_pct": 3.0,
           "cells": 21040, "synthesis_cells": 21012, "area_um2": 251000.5, "utilisation_pct": 41.2,
           "cpu_minutes": 104.0 / 60}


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
    return files


def run_bench(work):
    result = subprocess.run([sys.executable, str(BENCH), "--read", "--work", str(work)], capture_output=True,
                            text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout


def test_known_values(tmp_path):
    make_run(tmp_path, "armorlane_tx", SIDE_A)
    make_run(tmp_path, "armorlane_rx", SIDE_B)
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    for name, value in KNOWN_A.items():
        assert figures[f"armorlane_tx_{name}"] == pytest.approx(value, abs=1e-3), name
    for name, value in KNOWN_B.items():
        assert figures[f"armorlane_rx_{name}"] == pytest.approx(value, abs=1e-3), name
    assert figures["setup_slack_ns"] == pytest.approx(-0.152)
    assert figures["hold_slack_ns"] == pytest.approx(0.061)
    assert figures["route_violations"] == 3
    assert figures["derate_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("tx_side, rx_side", [(SIDE_A, SIDE_B), (SIDE_B, SIDE_A)])
def test_worst_in_either_order(tmp_path, tx_side, rx_side):
    make_run(tmp_path, "armorlane_tx", tx_side)
    make_run(tmp_path, "armorlane_rx", rx_side)
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    assert figures["setup_slack_ns"] == pytest.approx(min(KNOWN_A["setup_slack_ns"], KNOWN_B["setup_slack_ns"]))
    assert figures["hold_slack_ns"] == pytest.approx(min(KNOWN_A["hold_slack_ns"], KNOWN_B["hold_slack_ns"]))
    assert figures["route_violations"] == max(KNOWN_A["route_violations"], KNOWN_B["route_violations"])
    assert figures["derate_pct"] == pytest.approx(min(KNOWN_A["derate_pct"], KNOWN_B["derate_pct"]))


def test_missing_report_fails(tmp_path):
    make_run(tmp_path, "armorlane_tx", SIDE_A)
    make_run(tmp_path, "armorlane_rx", dict(SIDE_B, report=None))
    code, figures, output = run_bench(tmp_path)
    assert code != 0
    for name in ("setup_slack_ns", "hold_slack_ns", "armorlane_rx_cells", "armorlane_rx_setup_slack_ns"):
        assert name not in figures, name
    assert "6_report.json not found" in output
    # what could be read is still printed
    assert figures["route_violations"] == 3


def test_missing_run_fails(tmp_path):
    make_run(tmp_path, "armorlane_tx", SIDE_A)
    code, figures, _ = run_bench(tmp_path)
    assert code != 0
    assert not {"setup_slack_ns", "hold_slack_ns", "route_violations", "derate_pct"} & set(figures)


def test_missing_key_fails(tmp_path):
    make_run(tmp_path, "armorlane_tx", dict(SIDE_A, report="report_no_hold.json"))
    make_run(tmp_path, "armorlane_rx", SIDE_B)
    code, figures, output = run_bench(tmp_path)
    assert code != 0
    assert "hold_slack_ns" not in figures and "armorlane_tx_hold_slack_ns" not in figures
    assert "has no finish__timing__hold__ws" in output
    assert figures["setup_slack_ns"] == pytest.approx(-0.152)


def test_text_value_fails(tmp_path):
    make_run(tmp_path, "armorlane_tx", dict(SIDE_A, report="report_text_setup.json"))
    make_run(tmp_path, "armorlane_rx", SIDE_B)
    code, figures, output = run_bench(tmp_path)
    assert code != 0
    assert "setup_slack_ns" not in figures
    assert "not a number" in output


def test_garbled_route_fails(tmp_path):
    make_run(tmp_path, "armorlane_tx", SIDE_A)
    make_run(tmp_path, "armorlane_rx", dict(SIDE_B, route="route_garbled.json"))
    code, figures, output = run_bench(tmp_path)
    assert code != 0
    assert "route_violations" not in figures and "armorlane_rx_route_violations" not in figures
    assert "does not parse" in output


def test_derate_without_nets_fails(tmp_path):
    make_run(tmp_path, "armorlane_tx", dict(SIDE_A, sdc="final_cells_only.sdc"))
    make_run(tmp_path, "armorlane_rx", SIDE_B)
    code, figures, output = run_bench(tmp_path)
    assert code != 0
    assert "derate_pct" not in figures
    assert "sets no early net, late net derate" in output


def test_missing_step_times_fail(tmp_path):
    make_run(tmp_path, "armorlane_tx", dict(SIDE_A, log=None))
    make_run(tmp_path, "armorlane_rx", SIDE_B)
    code, figures, output = run_bench(tmp_path)
    assert code != 0
    assert "armorlane_tx_cpu_minutes" not in figures
    assert "CPU time" in output


def test_missing_synthesis_count_fails(tmp_path):
    make_run(tmp_path, "armorlane_tx", SIDE_A)
    make_run(tmp_path, "armorlane_rx", dict(SIDE_B, stat=None))
    code, figures, output = run_bench(tmp_path)
    assert code != 0
    assert "armorlane_rx_synthesis_cells" not in figures
    assert "synth_stat.txt not found" in output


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
