# Model and training stages of the lane bench
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import eye  # noqa: E402
from model import blocks  # noqa: E402
from model.link import SAMPLES_PER_UI, Link, worst_case_eye  # noqa: E402

CTLE_CODES = range(8)
BER = 1e-12


class StageError(RuntimeError):
    """A stage that could not give a trustworthy result."""


def block_parameters(run, header, netlist, vdd, corner):
    """Block simulations at the corner, written to run/parameters.json."""
    parameters = blocks.measure(header, netlist, Path(run) / "blocks", vdd, corner)
    path = Path(run) / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    return path, parameters


def clock_at_code(run, header, netlist, vdd, corner, parameters, code):
    """The clock path again at the lane's CTLE code, which the forwarded clock's front end shares with the data.

    The block simulations measure it at code 7; a lower code moves the clock's edges."""
    clock, seconds = blocks.measure_clock(header, netlist, Path(run) / "blocks", vdd, corner, code)
    parameters = dict(parameters, clock=clock)
    parameters["cpu_s"] = dict(parameters["cpu_s"], clock_again=seconds)
    path = Path(run) / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    return path, parameters


def choose_ctle(link):
    """CTLE code of the largest toggling eye at an estimated 1e-12; ties go to the lower code."""
    heights = {code: link.statistical_eye(code, toggling=True, ber=BER)["height_v"] for code in CTLE_CODES}
    best = max(CTLE_CODES, key=lambda code: (round(heights[code] * 1e4), -code))
    listed = ", ".join(f"{code}: {heights[code] * 1e3:.0f}" for code in CTLE_CODES)
    reason = (f"largest model eye at an estimated 1e-12 with both neighbours toggling, in mV by code ({listed}); "
              f"the model's noise and 5 ps rms jitter")
    return best, reason, heights


def model_figures(link, code):
    """The model's rows and eye figures at one CTLE code."""
    quiet = link.statistical_eye(code, toggling=False, ber=BER)
    toggling = link.statistical_eye(code, toggling=True, ber=BER)
    return {
        "xtalk_penalty_pct": link.xtalk_penalty_pct(code, BER),
        "model_eye_height_mv": toggling["height_v"] * 1e3,
        "model_eye_width_ui": toggling["width_ui"],
        "model_quiet_eye_height_mv": quiet["height_v"] * 1e3,
        "model_quiet_eye_width_ui": quiet["width_ui"],
        "model_noise_mv": link.noise_rms(code) * 1e3,
        "model_offset_mv": link.parameters.receiver_offset * 1e3,
        "trim_step_mv": link.parameters.trim_step * 1e3,
    }


def train(parameters_path, ctle, run):
    """The RTL trained in Icarus around the model; returns wire 0's codes with their reasons."""
    out = Path(run) / "codes.json"
    command = [sys.executable, str(ROOT / "benches/logic.py"), "--build", str(Path(run) / "logic"),
               "--train", str(parameters_path), "--out", str(out), "--ctle", str(ctle)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(run) / "training.log").write_text(result.stdout + result.stderr)
    if not out.is_file():
        raise StageError(f"training wrote no codes (exit {result.returncode}); see {Path(run) / 'training.log'}")
    codes = json.loads(out.read_text())
    if result.returncode != 0 or not codes.get("trained") or codes.get("source") != "model":
        raise StageError(f"training did not finish on the model: {codes.get('flags')}")
    flags = codes.get("flags")
    try:
        flagged = int(flags["offset"], 16) or int(flags["coarse"], 16) or int(flags["window"], 16)
        timed_out = flags["timed_out"]
        if not isinstance(timed_out, bool):
            raise TypeError("timed_out is not true or false")
    except (KeyError, TypeError, ValueError) as error:
        raise StageError(f"training wrote garbled flags: {flags!r}") from error
    if flagged or timed_out:
        raise StageError(f"training flagged a failure: {flags}")
    return codes


def wrap(phase, ui):
    """A phase wrapped into [-ui/2, ui/2)."""
    return (phase + ui / 2) % ui - ui / 2


def agreement(link, code, delay_code, sent, transistor, ui, t_first):
    """The model replaying the lane's own sequences against the transistor eye.

    sent holds the victim's and both neighbours' bits as the transistor drivers sent them, on one bit grid from the
    start of the run; the level before the first bit is the first bit's, as at the operating point. transistor holds
    the lane's eye_height_mv, eye_width_ui and sampling_offset_ps, measured from t_first. Heights and widths compare
    as a share of the transistor figure; the phase compares the even slicer's clock against each eye's centre.
    The replay forms the waveform at the CTLE output and takes it through rx_s2d's static transfer, so the largest
    swings compress as in the chain; the statistical eye that chose the CTLE code stays linear.
    """
    names = ("victim", "left", "right")
    length = min(len(sent[name]) for name in names)
    sequences = [np.asarray(sent[name][:length], dtype=np.uint8) for name in names]
    history = {name: np.full(1024, bits[0], dtype=np.uint8) for name, bits in zip(names, sequences)}
    time, wave = link.replay(code, *sequences, start_s=0.0, history=history)
    # the window's first bit was launched up to the channel and front end's delay before t_first
    count = int((time[-1] - t_first) / ui) - 16
    height, width, centre, _ = eye.eye_opening(time, wave, sequences[0], ui, t_first, count,
                                               (0, length - count - 1))
    if height <= 0:
        raise StageError(f"the model's replay has a closed eye ({height * 1e3:.1f} mV)")

    # clock_rise and the replay both count from the ck1g edge that launches bit 0
    model_phase = wrap(link.clock_rise(delay_code) - centre, ui)
    transistor_phase = transistor["sampling_offset_ps"] * 1e-12
    # the linear PRBS7 eye beside the worst pattern's, both noiseless (design review Z1)
    _, linear = link.replay(code, *sequences, start_s=0.0, history=history, linear=True)
    linear_height, _, _, _ = eye.eye_opening(time, linear, sequences[0], ui, t_first, count,
                                             (0, length - count - 1))
    _, victim, _, _ = link.pulse(code)
    worst, _ = worst_case_eye(victim, SAMPLES_PER_UI)
    return {
        "model_prbs7_linear_height_mv": linear_height * 1e3,
        "model_worst_case_height_mv": worst * 1e3,
        "model_replay_height_mv": height * 1e3,
        "model_replay_width_ui": width,
        "model_height_error_pct": abs(height * 1e3 - transistor["eye_height_mv"]) / transistor["eye_height_mv"] * 100,
        "model_width_error_pct": abs(width - transistor["eye_width_ui"]) / transistor["eye_width_ui"] * 100,
        "model_sampling_offset_ps": model_phase * 1e12,
        "model_phase_error_ps": abs(wrap(model_phase - transistor_phase, ui)) * 1e12,
    }
