"""Logic bench tests."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

PYTHON = str(ROOT / ".venv" / "bin" / "python") if (ROOT / ".venv" / "bin" / "python").exists() else sys.executable
NAMES = ["test_training_converges", "test_flag_offset_beyond_range", "test_flag_no_clock"]


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name.strip()] = int(value)
    return found


def test_reader_good_file():
    cases, missing = logic.read_results(CASES / "logic_results_good.xml", NAMES)
    assert cases == {name: True for name in NAMES}
    assert missing == []


def test_reader_failing_file():
    cases, _ = logic.read_results(CASES / "logic_results_failing.xml", NAMES)
    assert cases == {"test_training_converges": False, "test_flag_offset_beyond_range": True,
                     "test_flag_no_clock": False}


def test_reader_garbled_file():
    with pytest.raises(logic.ResultsError):
        logic.read_results(CASES / "logic_results_garbled.xml", NAMES)


def test_reader_missing_file(tmp_path):
    with pytest.raises(logic.ResultsError):
        logic.read_results(tmp_path / "none.xml", NAMES)


def test_reader_case_that_did_not_run_fails():
    cases, missing = logic.read_results(CASES / "logic_results_good.xml", NAMES + ["test_flag_stuck_wires"])
    assert cases["test_flag_stuck_wires"] is False
    assert missing == ["test_flag_stuck_wires"]


def test_reset_record():
    assert logic.read_reset_count(CASES / "logic_reset_good.json") == 3
    with pytest.raises(logic.ResultsError):
        logic.read_reset_count(CASES / "logic_reset_garbled.json")
    with pytest.raises(logic.ResultsError):
        logic.read_reset_count(CASES / "none.json")


def test_summary_counts_failures_and_flagged_cases():
    cases = {name: True for name in logic.CASES}
    cases["test_flag_closed_eye"] = False
    cases["test_ck4_phase_sweep"] = False
    result = logic.summarise(cases, {"test_reset_outputs_known": False}, 2)
    assert result == {"failures": 3, "failed_calibrations_flagged": len(logic.FLAG_CASES) - 1,
                      "reset_unknown_outputs": 2}


def test_short_run(tmp_path):
    """The no-clock case and the reset test in Icarus, read back through the results files."""
    print("logic: short run of the no-clock case and the reset test")
    run = subprocess.run([PYTHON, str(ROOT / "benches" / "logic.py"), "--build", str(tmp_path),
                          "--cases", "test_flag_no_clock"], capture_output=True, text=True, timeout=600)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout) == {"failures": 0, "failed_calibrations_flagged": 1, "reset_unknown_outputs": 0}


def test_fault_applies():
    patch = ROOT / "tests" / "faults" / "rx_checker_no_runs.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "fuzz" not in run.stdout and "offset" not in run.stdout, run.stdout


def test_fault_is_caught(tmp_path):
    """Under the planted checker fault the stuck-wire case fails."""
    print("logic: stuck-wire case on a copy with the checker fault")
    copy = tmp_path / "copy"
    for folder in ("rtl", "benches", "measure", "model", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "rx_checker_no_runs.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = subprocess.run([PYTHON, str(copy / "benches" / "logic.py"), "--build", str(tmp_path / "build"),
                          "--cases", "test_flag_stuck_wires"], capture_output=True, text=True, timeout=900,
                         env={**os.environ, "ARMORLANE_STANDIN": "1"})
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout)["failures"] > 0


def test_train_writes_codes(tmp_path):
    """--train on typed stand-in values writes wire 0's codes, each with a reason, inside the stand-in's eye."""
    import json

    import numpy as np

    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import standin_training

    print("logic: training around the stand-in at typed values")
    parameters = CASES / "logic_train_standin.json"
    out = tmp_path / "codes.json"
    run = subprocess.run([PYTHON, str(ROOT / "benches" / "logic.py"), "--build", str(tmp_path / "build"),
                          "--train", str(parameters), "--out", str(out)],
                         capture_output=True, text=True, timeout=900, env={**os.environ, "ARMORLANE_STANDIN": "1"})
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    codes = json.loads(out.read_text())
    assert codes["source"] == "standin" and codes["trained"]
    for key in ("delay_code", "trim_even", "trim_odd", "ctle"):
        value, reason = codes[key]
        assert isinstance(value, int) and len(reason) > 20
    assert "stand-in" in codes["delay_code"][1]
    assert isinstance(codes["coarse"][0], int) and 0 <= codes["coarse"][0] <= 31 and len(codes["coarse"][1]) > 20
    assert int(codes["flags"]["coarse"], 16) == 0
    typed = json.loads(parameters.read_text())["standin"]
    link = standin_training.StandinLink(**{k: np.array(v) if isinstance(v, list) else v for k, v in typed.items()})
    first, last = standin_training.Receiver(link).eye_codes(0)
    assert first <= codes["delay_code"][0] <= last


def test_standin_inside_eye_matches_its_widest_run_and_every_ui():
    import json

    import numpy as np

    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import standin_training

    typed = json.loads((CASES / "logic_train_standin.json").read_text())["standin"]
    link = standin_training.StandinLink(**{k: np.array(v) if isinstance(v, list) else v for k, v in typed.items()})
    receiver = standin_training.Receiver(link)
    first, last = receiver.eye_codes(0)
    inside = [code for code in range(128) if receiver.inside_eye(0, code)]
    print(f"stand-in wire 0: widest run {first} to {last}, inside codes {inside[0]} to {inside[-1]}")
    assert all(code in inside for code in range(first, last + 1))
    assert first - 1 not in inside and last + 1 not in inside
    with pytest.raises(ValueError):
        receiver.inside_eye(0, -1)
