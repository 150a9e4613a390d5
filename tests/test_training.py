# Training receiver tests
import time as clock

import numpy as np
import pytest

import handwritten_parameters
from model.link import SAMPLES_PER_UI, Link
from model.training import LATENCY_CYCLES, Receiver

HANDWRITTEN = handwritten_parameters.CASES / "parameters_handwritten_tt.json"


@pytest.fixture(scope="module")
def link():
    print(f"\nbuilding the link from {HANDWRITTEN.name}")
    return Link.from_parameters(HANDWRITTEN)


def run(receiver, cycles, codes, seed=3, trims=None):
    random = np.random.default_rng(seed)
    trims = np.full((receiver.wires, 2), 32) if trims is None else trims
    sent, received = [], []
    for _ in range(cycles):
        bits = random.integers(0, 2, (receiver.wires, 8), dtype=np.uint8)
        sent.append(bits)
        received.append(receiver.step(bits, codes, trims))
    return np.concatenate(sent, axis=1), np.concatenate(received, axis=1)


def errors_at(sent, received, shift):
    return int((sent[:, :sent.shape[1] - shift] != received[:, shift:]).sum())


def test_centred_code_returns_the_sent_bits(link):
    receiver = Receiver(link, seed=1)
    started = clock.perf_counter()
    sent, received = run(receiver, 3000, np.full(16, 80))
    spent = clock.perf_counter() - started
    latency = 8 * LATENCY_CYCLES
    errors = errors_at(sent, received, latency)
    print(f"code 80: {errors} errors in {sent[:, :-latency].size} bits at a latency of {latency} bits; "
          f"{spent / 3000 * 1e3:.3f} ms a cycle for 16 wires")
    assert errors == 0
    assert errors_at(sent, received, latency + 1) > 1000


def test_whole_ui_move_shifts_the_stream(link):
    phase = link.sampling_phase(0)
    print(f"code 0 samples {phase * 1e12:.0f} ps from the eye centre")
    assert phase < -0.75 * link.ui
    sent, received = run(Receiver(link, seed=2), 200, np.full(16, 0))
    latency = 8 * LATENCY_CYCLES
    print(f"code 0: {errors_at(sent, received, latency)} errors at the fixed latency, "
          f"{errors_at(sent, received, latency + 1)} one bit later")
    assert errors_at(sent, received, latency + 1) == 0
    assert errors_at(sent, received, latency) > 100


def test_samples_match_the_replay(link):
    receiver = Receiver(link, wires=3, seed=4)
    random = np.random.default_rng(5)
    codes = np.array([70, 80, 90])
    samples, bits = [], []
    for _ in range(30):
        word = random.integers(0, 2, (3, 8), dtype=np.uint8)
        bits.append(word)
        receiver.history = np.concatenate([receiver.history[:, 8:], word - 0.5], axis=1)
        samples.append(receiver._samples(codes))
    samples = np.concatenate(samples, axis=1)
    bits = np.concatenate(bits, axis=1)
    history = {name: np.zeros(receiver.span, np.uint8) for name in ("victim", "left", "right")}
    stamps, wave = link.replay(7, bits[1], bits[0], bits[2], start_s=0.0, history=history, offset=False)
    count = samples.shape[1] - 8 * LATENCY_CYCLES
    moments = np.arange(count) * link.ui + link.eye_centre() + link.sampling_phase(80)
    expected = np.interp(moments, stamps, wave)
    error = np.abs(samples[1, 8 * LATENCY_CYCLES:] - expected).max()
    print(f"middle wire against the replay over {count} bits: worst difference {error * 1e3:.3f} mV")
    assert error < 2e-3


def test_edge_wires_have_one_neighbour(link):
    receiver = Receiver(link, seed=6)
    receiver.history[:] = -0.5
    base = receiver._samples(np.full(16, 80)).copy()
    receiver.history[15, -(8 * LATENCY_CYCLES + 4)] = 0.5
    after = receiver._samples(np.full(16, 80))
    print(f"one high bit on wire 15 moves wire 14 by {np.abs(after[14] - base[14]).max() * 1e3:.2f} mV "
          f"and wire 0 by {np.abs(after[0] - base[0]).max() * 1e3:.2f} mV")
    assert np.abs(after[0] - base[0]).max() == 0
    assert np.abs(after[14] - base[14]).max() > 1e-3


def test_calibration_search_cancels_each_offset(link):
    random = np.random.default_rng(7)
    offsets = random.normal(0, 10e-3, (16, 2))
    receiver = Receiver(link, seed=8, offsets_v=offsets)
    trims = np.full((16, 2), 0)
    for bit in range(5, -1, -1):
        trial = trims | (1 << bit)
        ones = np.zeros((16, 2))
        for _ in range(8):
            word = receiver.step(np.zeros((16, 8), np.uint8), np.full(16, 80), trial, calibration=True)
            ones += np.stack([word[:, 0::2].sum(axis=1), word[:, 1::2].sum(axis=1)], axis=1)
        trims = np.where(ones < 16, trial, trims)
    residual = offsets + link.slicer_threshold(trims)
    step = link.parameters.trim_step
    print(f"offsets up to {np.abs(offsets).max() * 1e3:.1f} mV trimmed to {np.abs(residual).max() * 1e3:.2f} mV")
    assert np.abs(residual).max() < step + 3 * receiver.calibration_noise


def test_eye_codes_hold_the_centred_code(link):
    receiver = Receiver(link, seed=9, skew_s=np.linspace(-100e-12, 100e-12, 16))
    first, last = receiver.eye_codes(8)
    print(f"wire 8: codes {first} to {last} sample inside the eye at 1e-12")
    assert first < 80 < last
    first_skewed, last_skewed = receiver.eye_codes(0)
    assert first_skewed > first
    eye = link.statistical_eye(7, toggling=True)
    for code in (first, last):
        moment = link.eye_centre() + link.sampling_phase(code) + receiver.skew[8]
        assert eye["open_s"][0] <= moment <= eye["open_s"][1]


def test_inside_eye_counts_the_eye_of_every_ui(link):
    receiver = Receiver(link, seed=9, skew_s=np.zeros(16))
    first, last = receiver.eye_codes(0)
    inside = [code for code in range(128) if receiver.inside_eye(0, code)]
    earlier = [code for code in inside if code < first]
    print(f"wire 0: widest run {first} to {last}, {len(earlier)} codes inside an earlier UI's eye")
    assert first in inside and last in inside and first - 1 not in inside and last + 1 not in inside
    # a shorter run one UI earlier is the same eye of the bit before, and counts
    assert earlier and earlier[-1] < first - 10
    assert not receiver.inside_eye(0, (earlier[-1] + first) // 2)
    with pytest.raises(ValueError):
        receiver.inside_eye(0, 128)


def test_bad_inputs_fail(link):
    receiver = Receiver(link, seed=10)
    good = np.zeros((16, 8), np.uint8)
    codes = np.full(16, 80)
    trims = np.full((16, 2), 32)
    for sent, delay, trim in ((good[:15], codes, trims), (good + 2, codes, trims), (good, codes[:15], trims),
                              (good, codes + 100, trims), (good, codes, trims + 40)):
        with pytest.raises(ValueError):
            receiver.step(sent, delay, trim)
    with pytest.raises(ValueError):
        Receiver(link, skew_s=np.zeros(3))
    print("wrong shapes and out-of-range codes rejected")
