#!/usr/bin/env python3
"""Logic bench."""
import argparse
import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
TOP = "tb_armorlane"
SEED = 1

CASES = [
    "test_training_converges",
    "test_flag_offset_beyond_range",
    "test_flag_coarse_beyond_range",
    "test_flag_transmitter_idle_in_calibration",
    "test_offset_carry_step",
    "test_flag_closed_eye",
    "test_flag_stuck_wires",
    "test_count_window",
    "test_flag_no_clock",
    "test_ck4_phase_sweep",
    "test_bus_words_skewed",
    "test_framing_late",
    "test_code_steps",
    "test_tx_order",
]
FLAG_CASES = [case for case in CASES if case.startswith("test_flag_")]
RESET_CASES = ["test_reset_outputs_known"]


class ResultsError(Exception):
    """A results file that is missing, garbled or empty."""


def read_results(path, expected):
    """Pass or fail of each expected case from a cocotb results file; a missing or skipped case fails."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"results file {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"results file {path} does not parse: {error}") from error
    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"results file {path} holds a test case without a name")
        bad = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        found[name] = not bad
    if not found:
        raise ResultsError(f"results file {path} holds no test cases")
    return {name: found.get(name, False) for name in expected}, sorted(set(expected) - set(found))


def read_reset_count(path):
    """Unknown output bits after reset, summed over both clock conditions."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"reset record {path} not found")
    try:
        record = json.loads(path.read_text())
        counts = [int(record[label]["unknown_after_reset"]) for label in ("forwarded_clock", "no_forwarded_clock")]
    except (ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"reset record {path} is garbled: {error}") from error
    return sum(counts)


def summarise(cases, reset_cases, reset_unknown):
    """The bench's three figures."""
    failures = sum(not passed for passed in cases.values()) + sum(not passed for passed in reset_cases.values())
    flagged = sum(bool(cases.get(name)) for name in FLAG_CASES)
    return {"failures": failures, "failed_calibrations_flagged": flagged, "reset_unknown_outputs": reset_unknown}


def runner_for(build):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [BENCH / f"{TOP}.sv"]
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=build / "build.log")
    return runner


def run_module(runner, build, module, cases, results, extra_env):
    """Run some cases of one test module; the results file, not the exit code, says how they went."""
    if results.exists():
        results.unlink()
    # The runner hands the simulator this process's module path
    for folder in (str(ROOT), str(BENCH)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    environment = dict(extra_env)
    # Under pytest the runner judges the results itself and exits; this bench reads them instead
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=cases, seed=SEED, build_dir=build,
                    test_dir=build, results_xml=str(results), extra_env=environment,
                    log_file=build / f"{module}.log")
    except SystemExit as error:
        raise ResultsError(f"the simulator of {module} exited with {error.code}") from error


def plot_trace(trace, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    data = np.load(trace)
    time_us = data["time_ns"] / 1000
    figure, axes = plt.subplots(4, 1, figsize=(9, 10), sharex=True)
    for wire in range(data["codes"].shape[1]):
        axes[0].plot(time_us, data["codes"][:, wire], linewidth=0.8)
        axes[1].plot(time_us, data["coarse"][:, wire], linewidth=0.8)
        axes[2].plot(time_us, data["trims"][:, wire, 0], linewidth=0.8)
        axes[3].plot(time_us, data["errors"][:, wire], linewidth=0.6)
    axes[0].set_ylabel("delay code")
    axes[1].set_ylabel("rx_s2d coarse code")
    axes[2].set_ylabel("even slicer trim")
    axes[3].set_ylabel("checker errors of the\nlast window (128 bits)")
    axes[3].set_xlabel("time (us)")
    source = str(data["source"])
    axes[0].set_title(f"Training of the 16 wires, RTL in Icarus around the "
                      f"{'model' if source == 'model' else 'bench stand-in model'} (case training_converges)")
    calibrating = time_us[data["calibration"] == 1]
    for axis in axes:
        axis.grid(alpha=0.3)
        if len(calibrating):
            axis.axvspan(calibrating[0], calibrating[-1], color="grey", alpha=0.15)
    if len(calibrating):
        axes[2].text(calibrating[0], axes[2].get_ylim()[1], " offset calibration", va="top", fontsize=8)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=110)
    print(f"trace: {png}")


def train(parameters, out, build, ctle=None, calibration="prbs"):
    """Train the RTL at one corner and write wire 0's codes with their reasons; calibration names what the far
    transmitter sends through offset calibration (PRBS7 from then on)."""
    runner = runner_for(build)
    results = build / "train.xml"
    out = Path(out).resolve()
    if out.exists():
        out.unlink()
    run_module(runner, build, "test_armorlane", ["train_corner"], results,
               {"ARMORLANE_TRAIN_PARAMETERS": str(Path(parameters).resolve()), "ARMORLANE_TRAIN_OUT": str(out),
                "ARMORLANE_TRAIN_CALIBRATION": calibration,
                **({} if ctle is None else {"ARMORLANE_TRAIN_CTLE": str(ctle)})})
    cases, missing = read_results(results, ["train_corner"])
    if not out.is_file():
        raise ResultsError(f"training wrote no codes to {out}")
    print(out.read_text())
    return cases["train_corner"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--cases", nargs="*", default=CASES, help="a subset of the cases")
    parser.add_argument("--parameters", help="a corner's parameters JSON for model/training.py; "
                                             "without it the cases run on the bench's stand-in")
    parser.add_argument("--corners", nargs="*", default=[], metavar="PARAMETERS",
                        help="corner parameters JSON files at which training_converges also runs around the model")
    parser.add_argument("--plot", help="draw the training trace of training_converges to this PNG")
    parser.add_argument("--train", metavar="PARAMETERS", help="train at one corner's parameters")
    parser.add_argument("--out", help="codes JSON written by --train")
    parser.add_argument("--ctle", type=int, choices=range(8), help="CTLE code written before --train")
    parser.add_argument("--calibration", choices=("prbs", "framing"), default="prbs",
                        help="what the far transmitter sends through offset calibration in --train: PRBS7, or the "
                             "framing word, whose mean is the quiescent level, as with no pad current")
    args = parser.parse_args()
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)

    try:
        if args.train:
            if not args.out:
                parser.error("--train needs --out")
            print("logic: training at one corner")
            return 0 if train(args.train, args.out, build, args.ctle, args.calibration) else 1

        started = time.time()
        print("logic: building both ends and the bench top")
        runner = runner_for(build)
        output = build / "records"
        output.mkdir(exist_ok=True)
        for old in output.glob("*.json"):
            old.unlink()
        environment = {"ARMORLANE_OUTPUT": str(output)}
        if args.parameters:
            environment["ARMORLANE_PARAMETERS"] = str(Path(args.parameters).resolve())
        print(f"logic: receiver model {'at ' + args.parameters if args.parameters else 'stand-in'}")
        if args.plot:
            environment["ARMORLANE_TRACE"] = str(build / "trace.npz")

        print(f"logic: running {len(args.cases)} cases")
        run_module(runner, build, "test_armorlane", args.cases, build / "cases.xml", environment)
        cases, missing = read_results(build / "cases.xml", args.cases)
        for name, passed in cases.items():
            print(f"  {name}: {'pass' if passed else 'FAIL'}{' (did not run)' if name in missing else ''}")

        # Training around the model at each corner's committed parameters
        for corner_file in args.corners:
            corner = json.loads(Path(corner_file).read_text()).get("corner", Path(corner_file).stem)
            print(f"logic: training_converges around the model at {corner} ({corner_file})")
            results = build / f"converges_{corner}.xml"
            run_module(runner, build, "test_armorlane", ["test_training_converges"], results,
                       {**environment, "ARMORLANE_PARAMETERS": str(Path(corner_file).resolve())})
            converged, missing = read_results(results, ["test_training_converges"])
            passed = converged["test_training_converges"]
            # Two sets of one corner name keep a result each
            label = f"test_training_converges at {corner}"
            if label in cases:
                label += f" ({Path(corner_file).name})"
            cases[label] = passed
            print(f"  {label}: {'pass' if passed else 'FAIL'}{' (did not run)' if missing else ''}")

        print("logic: reset test")
        run_module(runner, build, "test_reset", RESET_CASES, build / "reset.xml", environment)
        reset_cases, _ = read_results(build / "reset.xml", RESET_CASES)
        reset_unknown = read_reset_count(output / "reset.json")

        if args.plot:
            plot_trace(build / "trace.npz", args.plot)

        figures = summarise(cases, reset_cases, reset_unknown)
        print(f"logic: {time.time() - started:.0f} s")
        for name, value in figures.items():
            print(f"{name} = {value}")
        return 0
    except ResultsError as error:
        print(f"logic: the simulation did not run: {error}")
        return 2
    except Exception as error:  # a build or runner failure is not a pass
        print(f"logic: the simulation did not run: {type(error).__name__}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
