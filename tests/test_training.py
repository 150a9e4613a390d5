# Training receiver tests
import copy
import dataclasses
import time as clock

import numpy as np
import pytest

import handwritten_parameters
from measure import prbs
from model.link import SAMPLES_PER_UI, Link, load_parameters
from model.training import LATENCY_CYCLES, Receiver, coarse_units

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


class Prbs7:
    """PRBS7 of each wire at its own phase, as the far transmitter sends it, 8 bits a call."""

    def __init__(self, wires):
        period = np.array(prbs.prbs7(127))
        self.bits = np.stack([np.roll(period, 8 * wire) for wire in range(wires)])
        self.position = 0

    def next(self):
        columns = (self.position + np.arange(8)) % 127
        self.position += 8
        return self.bits[:, columns].astype(np.uint8)


def feed(receiver, source, cycles, trims=None, coarse=None, calibration=True):
    """Steps with the source's bits, or a constant 0 with no source; the ones of each slicer over the steps."""
    codes = np.full(receiver.wires, 80)
    trims = np.full((receiver.wires, 2), 32) if trims is None else trims
    ones = np.zeros((receiver.wires, 2), dtype=int)
    for _ in range(cycles):
        bits = np.zeros((receiver.wires, 8), np.uint8) if source is None else source.next()
        word = receiver.step(bits, codes, trims, calibration=calibration, coarse=coarse)
        ones += np.stack([word[:, 0::2].sum(axis=1), word[:, 1::2].sum(axis=1)], axis=1).astype(int)
    return ones


def calibrate(receiver, idle=False):
    """The logic's search on the model: the low-pass settled for 8 time constants, two searches of the coarse code of
    each wire, on the even slicer's 8 decisions a trial and then on the odd slicer's, the wire taking the midpoint of
    the two rounded up, then every fine trim on 64 decisions a trial, 7 words of settling before each trial."""
    source = None if idle else Prbs7(receiver.wires)
    wires = receiver.wires
    flat = np.full((wires, 2), 32)
    feed(receiver, source, 1024)
    found = []
    for side in range(2):
        coarse = np.zeros(wires, dtype=int)
        for bit in range(4, -1, -1):
            trial = coarse | (1 << bit)
            feed(receiver, source, 14, flat, trial)
            ones = feed(receiver, source, 2, flat, trial)[:, side]
            coarse = np.where(ones < 4, trial, coarse)
        found.append(coarse)
    coarse = (found[0] + found[1] + 1) >> 1
    trims = np.zeros((wires, 2), dtype=int)
    for bit in range(5, -1, -1):
        trial = trims | (1 << bit)
        feed(receiver, source, 14, trial, coarse)
        ones = feed(receiver, source, 16, trial, coarse)
        trims = np.where(ones < 32, trial, trims)
    return coarse, trims


def test_calibration_search_cancels_each_offset(link):
    """Common offsets of up to 100 mV and slicer offsets of 30 mV either side nulled to the eye's centre through the
    low-pass: the coarse midpoint leaves each fine trim half the two slicers' difference, within its 47 mV."""
    random = np.random.default_rng(7)
    offsets = random.uniform(-30e-3, 30e-3, (16, 2))
    # wires 0 and 1 with their slicers 60 mV apart, one either way round
    offsets[0], offsets[1] = (30e-3, -30e-3), (-30e-3, 30e-3)
    common = random.uniform(-100e-3, 100e-3, 16)
    receiver = Receiver(link, seed=8, offsets_v=offsets, common_offsets_v=common)
    coarse, trims = calibrate(receiver)

    # threshold less slicer input at the eye's centre, where the mean symbol is zero
    residual = (offsets + link.slicer_threshold(trims) - receiver.coarse_shift(coarse)[:, None]
                - receiver.chain_offset - common[:, None])
    # PRBS7 has one more one than zeros a period, and the low-passed level wanders by its running sum
    wander = np.abs(receiver.level).max()
    step = link.parameters.trim_step
    print(f"common offsets up to {np.abs(common).max() * 1e3:.0f} mV and slicer offsets up to "
          f"{np.abs(offsets).max() * 1e3:.1f} mV: coarse codes {coarse.min()} to {coarse.max()}, trims "
          f"{trims.min()} to {trims.max()}, residual {np.abs(residual).max() * 1e3:.2f} mV with the level "
          f"{wander * 1e3:.2f} mV off the centre")
    assert coarse.min() > 0 and coarse.max() < 31
    assert trims.min() > 0 and trims.max() < 63
    assert np.abs(residual).max() < step + wander + 3 * receiver.calibration_noise


def test_calibration_on_an_idle_far_end_reads_the_idle_level(link):
    """A far end that sends a constant 0 gives the idle level to calibrate on: the search runs to its end codes."""
    receiver = Receiver(link, seed=12)
    coarse, trims = calibrate(receiver, idle=True)
    print(f"idle level {receiver.level.mean() * 1e3:.0f} mV: coarse codes {set(coarse.tolist())}, "
          f"trims {set(trims.reshape(-1).tolist())}")
    assert receiver.level.max() < -0.2
    assert set(coarse.tolist()) == {31} and set(trims.reshape(-1).tolist()) == {63}


def test_coarse_units_are_sign_and_magnitude():
    codes = np.arange(32)
    units = coarse_units(codes)
    print(f"units at codes 0, 10, 15, 16, 20, 31: {units[[0, 10, 15, 16, 20, 31]].tolist()}")
    assert units[[0, 10, 15, 16, 20, 31]].tolist() == [-15, -5, 0, 0, 4, 15]
    assert np.all(np.diff(units) >= 0) and np.count_nonzero(units == 0) == 2
    assert coarse_units(20) == 4 and coarse_units(10) == -5
    for garbled in (32, -1, 16.5, "16", [3, 40]):
        with pytest.raises(ValueError):
            coarse_units(garbled)
    print("codes outside 0 to 31 and codes that are not whole numbers rejected")


def test_coarse_code_lowers_the_threshold_of_both_slicers(link):
    """At 10 mV a unit coarse 20 lowers the threshold by 40 mV and coarse 10 raises it by 50 mV, sign and magnitude:
    a known answer; coarse 15 and 16 both leave it."""
    parameters = dataclasses.replace(link.parameters, coarse_step=10e-3)
    stepped = Link(parameters)
    receiver = Receiver(stepped, seed=13)
    receiver.calibration_noise = 0.0
    receiver.smoothing = 0.0
    receiver.level[:] = 0.0

    # slicer input 75 mV below the threshold on wire 0 up to 75 mV above it on wire 15, 10 mV apart
    below = np.linspace(-75e-3, 75e-3, 16)
    threshold = stepped.slicer_threshold(32) - receiver.chain_offset
    receiver.common_offsets = threshold - below
    counts = {}
    for code in (10, 15, 16, 20):
        word = receiver.step(np.zeros((16, 8), np.uint8), np.full(16, 80), np.full((16, 2), 32), calibration=True,
                             coarse=np.full(16, code))
        assert np.all(word == word[:, :1]), "both slicers of a wire decide alike"
        counts[code] = int(word[:, 0].sum())
    print(f"wires reading ones at coarse 10, 15, 16 and 20: {counts[10]}, {counts[15]}, {counts[16]}, {counts[20]}; "
          f"shift at 20 is {receiver.coarse_shift(20) * 1e3:.1f} mV, at 10 {receiver.coarse_shift(10) * 1e3:.1f} mV")
    assert receiver.coarse_shift(20) == pytest.approx(40e-3)
    assert receiver.coarse_shift(10) == pytest.approx(-50e-3)
    assert receiver.coarse_shift(15) == 0 and receiver.coarse_shift(16) == 0
    # 40 mV: ones where the input is less than 40 mV below; 20 mV would give 10, 80 mV 16, a wrong sign 4.
    # At code 10 a rise of 50 mV leaves 3; offset binary's 60 mV would leave 2, and code 15 would give 7.
    assert counts == {10: 3, 15: 8, 16: 8, 20: 12}


def test_low_pass_starts_idle_and_falls_by_e_each_time_constant(link):
    receiver = Receiver(link, wires=3, seed=14)
    idle = receiver._samples(np.full(3, 64)).mean(axis=1)
    assert np.allclose(receiver.level, idle)
    assert idle.max() < 0

    # a constant 1 from the far end: the level heads for the mirror of the idle level
    ones = np.ones((3, 8), np.uint8)
    deviation = []
    for cycle in range(300):
        receiver.step(ones, np.full(3, 64), np.full((3, 2), 32), calibration=cycle % 2 == 0)
        deviation.append(-idle - receiver.level)
    per_constant = round(0.5e-6 / (8 * link.ui))
    ratio = deviation[50 + per_constant] / deviation[50]
    print(f"idle level {idle[1] * 1e3:.1f} mV; after {per_constant} cycles the distance left is "
          f"{ratio[1]:.4f} of its start (exp(-1) = {np.exp(-1):.4f})")
    assert per_constant == 125
    assert ratio == pytest.approx(np.full(3, np.exp(-1)), rel=1e-6)


def test_coarse_step_is_read_from_the_parameters():
    data = handwritten_parameters.parameters()
    assert load_parameters(data).coarse_step == pytest.approx(18e-3)
    missing = copy.deepcopy(data)
    del missing["slicer"]["coarse_step_v"]
    with pytest.raises(ValueError, match="missing slicer.coarse_step_v"):
        load_parameters(missing)
    for garbled in (0.0, -10e-3, "ten", float("nan")):
        bad = copy.deepcopy(data)
        bad["slicer"]["coarse_step_v"] = garbled
        with pytest.raises(ValueError, match="slicer.coarse_step_v"):
            load_parameters(bad)
    print("slicer.coarse_step_v read; missing, zero, negative and garbled values rejected")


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
    for coarse in (np.full(16, 32), np.full(16, -1), np.full(15, 16)):
        with pytest.raises(ValueError):
            receiver.step(good, codes, trims, coarse=coarse)
    # one code would broadcast to every wire
    for coarse in (np.full(1, 20), 20):
        with pytest.raises(ValueError, match="coarse needs shape"):
            receiver.step(good, codes, trims, coarse=coarse)
    with pytest.raises(ValueError):
        Receiver(link, skew_s=np.zeros(3))
    with pytest.raises(ValueError):
        Receiver(link, common_offsets_v=np.zeros((16, 2)))
    print("wrong shapes and out-of-range codes rejected")
