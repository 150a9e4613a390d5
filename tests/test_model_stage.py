# Model stage of the lane bench
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_stage  # noqa: E402

UI = 500e-12
STEP = UI / 50


class PulseLink:
    """A link whose replay is the victim's bits as a square wave of known height, and a known clock."""

    def __init__(self, height=0.4, clock_at=0.0, eye_heights=None, post_cursor=0.0):
        self.height = height
        self.clock_at = clock_at
        self.eye_heights = eye_heights or {}
        self.post_cursor = post_cursor

    def replay(self, code, victim, left, right, start_s=0.0, history=None, linear=False):
        time = start_s + np.arange(len(victim) * 50) * STEP
        level = np.repeat(np.asarray(victim, dtype=float) - 0.5, 50) * self.height
        return time, level

    def pulse(self, code):
        """One UI of the height, then a post-cursor of the given share, on the model's own samples a UI."""
        per_ui = model_stage.SAMPLES_PER_UI
        victim = np.concatenate([np.zeros(per_ui), np.full(per_ui, self.height),
                                 np.full(per_ui, self.post_cursor * self.height), np.zeros(2 * per_ui)])
        return np.arange(len(victim)) * UI / per_ui, victim, 0 * victim, 0 * victim

    def clock_rise(self, delay_code):
        return self.clock_at

    def statistical_eye(self, code, toggling=True, ber=1e-12):
        return {"height_v": self.eye_heights[code]}


def sequences(length=200):
    random = np.random.default_rng(3)
    return {name: random.integers(0, 2, length).astype(np.uint8) for name in ("victim", "left", "right")}


def transistor(height_mv, width_ui, offset_ps):
    return {"eye_height_mv": height_mv, "eye_width_ui": width_ui, "sampling_offset_ps": offset_ps}


def test_agreement_known_answer():
    print("square replay of 400 mV against transistor figures of 400 mV, 1 UI")
    result = model_stage.agreement(PulseLink(0.4), 7, 80, sequences(), transistor(400, 1.0, 0.0), UI, 10e-9)
    assert result["model_replay_height_mv"] == pytest.approx(400, rel=1e-3)
    assert result["model_height_error_pct"] == pytest.approx(0, abs=0.2)
    assert result["model_width_error_pct"] == pytest.approx(0, abs=2)


def test_worst_case_eye_beside_the_prbs7_eye():
    """A post-cursor of a quarter of the main: the worst pattern leaves 300 of 400 mV; the square replay's linear
    PRBS7 eye stays 400."""
    result = model_stage.agreement(PulseLink(0.4, post_cursor=-0.25), 7, 80, sequences(), transistor(400, 1.0, 0.0),
                                   UI, 10e-9)
    assert result["model_worst_case_height_mv"] == pytest.approx(300, rel=1e-6)
    assert result["model_prbs7_linear_height_mv"] == pytest.approx(400, rel=1e-3)


def test_agreement_catches_a_factor_of_two_in_both_orders():
    print("model at half and at twice the transistor height")
    low = model_stage.agreement(PulseLink(0.2), 7, 80, sequences(), transistor(400, 1.0, 0.0), UI, 10e-9)
    high = model_stage.agreement(PulseLink(0.8), 7, 80, sequences(), transistor(400, 1.0, 0.0), UI, 10e-9)
    assert low["model_height_error_pct"] == pytest.approx(50, abs=0.5)
    assert high["model_height_error_pct"] == pytest.approx(100, abs=0.5)


def test_agreement_phase_error_and_its_sign():
    print("clock 100 ps after the model's eye centre against a transistor clock 100 ps before")
    # the square replay's eye centre sits half a UI into each bit
    link = PulseLink(0.4, clock_at=UI / 2 + 100e-12)
    same = model_stage.agreement(link, 7, 80, sequences(), transistor(400, 1.0, 100.0), UI, 10e-9)
    opposite = model_stage.agreement(link, 7, 80, sequences(), transistor(400, 1.0, -100.0), UI, 10e-9)
    assert same["model_sampling_offset_ps"] == pytest.approx(100, abs=10)
    assert same["model_phase_error_ps"] == pytest.approx(0, abs=10)
    assert opposite["model_phase_error_ps"] == pytest.approx(200, abs=10)


def test_agreement_fails_on_missing_or_closed_input():
    bits = sequences()
    del bits["left"]
    with pytest.raises(KeyError):
        model_stage.agreement(PulseLink(0.4), 7, 80, bits, transistor(400, 1.0, 0.0), UI, 10e-9)
    with pytest.raises((model_stage.StageError, ValueError)):
        model_stage.agreement(PulseLink(-0.4), 7, 80, sequences(), transistor(400, 1.0, 0.0), UI, 10e-9)


def test_wrap_into_half_ui():
    assert model_stage.wrap(0.6 * UI, UI) == pytest.approx(-0.4 * UI)
    assert model_stage.wrap(-0.6 * UI, UI) == pytest.approx(0.4 * UI)
    assert model_stage.wrap(0.2 * UI, UI) == pytest.approx(0.2 * UI)


def test_ctle_choice_takes_the_largest_eye_in_both_orders():
    rising = {code: 0.1 * code for code in range(8)}
    falling = {code: 0.1 * (7 - code) for code in range(8)}
    assert model_stage.choose_ctle(PulseLink(eye_heights=rising))[0] == 7
    assert model_stage.choose_ctle(PulseLink(eye_heights=falling))[0] == 0
    flat = {code: 0.3 for code in range(8)}
    assert model_stage.choose_ctle(PulseLink(eye_heights=flat))[0] == 0


def test_training_without_parameters_fails(tmp_path):
    with pytest.raises(model_stage.StageError):
        model_stage.train(tmp_path / "missing.json", 7, tmp_path)


def fake_training(monkeypatch, flags):
    """Logic runs replaced by one that writes codes with the given flags."""
    def run(command, **_):
        out = Path(command[command.index("--out") + 1])
        out.write_text(json.dumps({"trained": True, "source": "model", "flags": flags}))
        return subprocess.CompletedProcess(command, 0, "trained\n", "")
    monkeypatch.setattr(model_stage.subprocess, "run", run)


CLEAN = {"offset": "0x0", "coarse": "0x0", "window": "0x0", "align": "0x0", "timed_out": False}


@pytest.mark.parametrize("flag", ["offset", "coarse", "window"])
def test_training_with_a_flag_is_refused(tmp_path, monkeypatch, flag):
    fake_training(monkeypatch, CLEAN)
    assert model_stage.train(tmp_path / "parameters.json", 7, tmp_path)["flags"] == CLEAN
    for value in ("0x1", "0x8000"):
        fake_training(monkeypatch, {**CLEAN, flag: value})
        print(f"training with {flag} flags {value}")
        with pytest.raises(model_stage.StageError, match="flagged"):
            model_stage.train(tmp_path / "parameters.json", 7, tmp_path)


def test_training_timed_out_or_with_garbled_flags_is_refused(tmp_path, monkeypatch):
    fake_training(monkeypatch, {**CLEAN, "timed_out": True})
    with pytest.raises(model_stage.StageError, match="flagged"):
        model_stage.train(tmp_path / "parameters.json", 7, tmp_path)
    without_coarse = {key: value for key, value in CLEAN.items() if key != "coarse"}
    for garbled in (without_coarse, {**CLEAN, "coarse": "many"}, {**CLEAN, "timed_out": "no"}, None):
        fake_training(monkeypatch, garbled)
        print(f"training with flags {garbled!r}")
        with pytest.raises(model_stage.StageError, match="garbled"):
            model_stage.train(tmp_path / "parameters.json", 7, tmp_path)
