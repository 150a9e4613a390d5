# Lane measurement tests
from pathlib import Path

import numpy as np
import pytest

from measure import compare, crosstalk, energy, eye, prbs, waves

CASES = Path(__file__).parent / "cases"
UI = 500e-12


def nrz(bits, ui, rise, amplitude, delay, step=1e-12, edge_shift=None):
    """NRZ waveform of +-amplitude with linear edges centred on the bit boundaries."""
    bits = np.asarray(bits, dtype=int)
    time = np.arange(0, (len(bits) + 2) * ui, step)
    value = np.full_like(time, amplitude * (2 * bits[0] - 1))
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = delay + k * ui + (edge_shift(k) if edge_shift else 0.0)
        target = amplitude * (2 * bits[k] - 1)
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        value = np.where(time >= centre - rise / 2, -target + 2 * target * ramp, value)
    return time, value


# PRBS7
def test_prbs7_known_start_and_balance():
    bits = prbs.prbs7(254)
    assert "".join(map(str, bits[:14])) == "11111110000001"
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs7_checker_passes_prbs_and_flags_stuck_wires():
    assert prbs.self_sync_errors(prbs.prbs7(300, seed=0x35)) == 0
    assert prbs.self_sync_errors(np.zeros(64, dtype=np.uint8)) > 0
    assert prbs.self_sync_errors(np.ones(64, dtype=np.uint8)) > 0


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_gearbox_order_round_trip():
    bits = prbs.prbs7(160)
    words = prbs.pack_words(bits)
    assert words[0] & 1 == bits[0] and (words[0] >> 15) & 1 == bits[15]
    serial = prbs.serial_from_bytes(prbs.gearbox_bytes(words))
    assert np.array_equal(serial, bits)
    with pytest.raises(ValueError):
        prbs.pack_words(bits[:15])


# ngspice output
def test_read_wrdata_good():
    data = waves.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    assert data["v(a)"][1] == pytest.approx(0.9)


@pytest.mark.parametrize("name", ["wrdata_truncated.txt", "wrdata_garbled.txt", "missing.txt"])
def test_read_wrdata_bad_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        waves.read_wrdata(CASES / name)


def test_crossings_direction_and_time():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.9 - 0.9 * np.cos(2 * np.pi * 1e9 * time)
    rising = waves.crossings(time, value, 0.9, +1)
    falling = waves.crossings(time, value, 0.9, -1)
    assert rising[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.75e-9, abs=1e-13)


# Bit compare
def test_compare_finds_latency_and_errors():
    sent = prbs.prbs7(200)
    received = sent[5:150].copy()
    received[50] ^= 1
    errors, count, offset = compare.align_and_count(sent, received, 20)
    assert (errors, offset) == (1, 5)
    assert count == 145


def test_compare_keeps_first_of_equal_offsets():
    sent = np.tile(prbs.prbs7(127), 2)
    errors, _, offset = compare.align_and_count(sent, sent[3:130], 140)
    assert (errors, offset) == (0, 3)


def test_compare_counts_inverted_stream_as_errors():
    sent = prbs.prbs7(200)
    errors, _, _ = compare.align_and_count(sent, 1 - sent, 20)
    assert errors > 40


def test_compare_empty_fails():
    with pytest.raises(ValueError):
        compare.align_and_count(prbs.prbs7(10), [], 4)


def test_words_to_bits_order():
    assert list(compare.words_to_bits([0b00000110])) == [0, 1, 1, 0, 0, 0, 0, 0]


# Eye
def test_eye_known_height_width_and_lag():
    bits = prbs.prbs7(140)
    time, value = nrz(bits, UI, rise=100e-12, amplitude=0.05, delay=1.2e-9,
                      edge_shift=lambda k: 40e-12 if k % 2 else -40e-12)
    height, width, best_time, _ = eye.eye_opening(time, value, bits, UI, t_first=5.05e-9, count=110, skip_range=(0, 20))
    assert height == pytest.approx(0.1, rel=0.02)
    assert width == pytest.approx(1 - 80e-12 / UI, abs=0.03)
    assert (best_time - 1.2e-9 - UI / 2 + UI / 2) % UI - UI / 2 == pytest.approx(0, abs=10e-12)


def test_eye_width_to_a_sample():
    """Crossings 40 ps either side of each boundary leave 420 ps open: 84 of the 100 phases a UI, with the grid set
    half a phase off the crossings so that none falls on one."""
    bits = prbs.prbs7(140)
    time, value = nrz(bits, UI, rise=100e-12, amplitude=0.05, delay=1.2e-9,
                      edge_shift=lambda k: 40e-12 if k % 2 else -40e-12)
    _, width, _, _ = eye.eye_opening(time, value, bits, UI, t_first=5.0525e-9, count=110, skip_range=(0, 20))
    assert width == pytest.approx(0.84, abs=0.004)


def test_eye_scales_with_amplitude_and_ignores_offset():
    bits = prbs.prbs7(140)
    time, value = nrz(bits, UI, rise=100e-12, amplitude=0.1, delay=0.3e-9)
    height, _, _, _ = eye.eye_opening(time, value + 0.02, bits, UI, 5e-9, 120, (0, 20))
    assert height == pytest.approx(0.2, rel=0.02)


@pytest.mark.parametrize("where", [20, 100])
def test_eye_worst_bit_anywhere_sets_height(where):
    bits = prbs.prbs7(140)
    time, value = nrz(bits, UI, rise=100e-12, amplitude=0.05, delay=0.3e-9)
    index = next(k for k in range(where, 140) if bits[k] == 1 and bits[k - 1] == 1 and bits[k + 1] == 1)
    centre = 0.3e-9 + (index + 0.5) * UI
    value = value - 0.03 * (np.abs(time - centre) < 0.5 * UI)
    height, _, _, _ = eye.eye_opening(time, value, bits, UI, 2e-9, 120, (0, 20))
    assert height == pytest.approx(0.07, rel=0.03)


def test_eye_wrong_polarity_fails():
    bits = prbs.prbs7(140)
    time, value = nrz(bits, UI, rise=100e-12, amplitude=0.05, delay=0.3e-9)
    with pytest.raises(ValueError):
        eye.eye_opening(time, -value, bits, UI, 5e-9, 120, (0, 20))


def test_eye_window_outside_span_fails():
    bits = prbs.prbs7(140)
    time, value = nrz(bits, UI, rise=100e-12, amplitude=0.05, delay=0.3e-9)
    with pytest.raises(ValueError):
        eye.eye_opening(time, value, bits, UI, 5e-9, 200, (0, 20))


def test_sampling_offset_late_and_early():
    edges = np.array([1.0e-9, 2.0e-9, 3.0e-9])
    assert eye.sampling_offset(edges, 0.9e-9, UI) == pytest.approx(100e-12)
    assert eye.sampling_offset(edges, 1.2e-9, UI) == pytest.approx(-200e-12)


def test_sampling_offset_without_edges_fails():
    with pytest.raises(ValueError):
        eye.sampling_offset(np.array([1e-9]), 2e-9, UI)


PERIOD = 2 * UI


def test_sampling_intervals_known_duty():
    even = np.arange(10) * PERIOD
    odd = even + 0.6 * PERIOD
    intervals = eye.sampling_intervals(even, odd, 0.5 * PERIOD, PERIOD)
    assert intervals == pytest.approx(np.full(9, 600e-12))
    # swapping the phases measures the other side of the period
    swapped = eye.sampling_intervals(odd, even, 0.5 * PERIOD, PERIOD)
    assert swapped == pytest.approx(np.full(9, 400e-12))


def test_worst_interval_either_order():
    assert eye.worst_interval([500e-12, 540e-12, 470e-12], 500e-12) == pytest.approx(540e-12)
    assert eye.worst_interval([540e-12, 500e-12, 455e-12], 500e-12) == pytest.approx(455e-12)


def test_sampling_intervals_missing_or_lost_edges_fail():
    even = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        eye.sampling_intervals(even, np.array([]), 0.0, PERIOD)
    with pytest.raises(ValueError):
        eye.sampling_intervals(np.array([1e-9]), np.array([1.5e-9]), 0.0, PERIOD)
    # an odd edge lost in the middle
    odd = np.delete(even + 0.5 * PERIOD, 4)
    with pytest.raises(ValueError):
        eye.sampling_intervals(even, odd, 0.0, PERIOD)
    with pytest.raises(ValueError):
        eye.worst_interval([], 500e-12)


# Energy
def test_energy_known_answer():
    time = np.linspace(0, 10e-9, 101)
    own = energy.average_power(time, np.full_like(time, -1e-3), 1.8, 1e-9, 9e-9)
    shared = energy.average_power(time, np.full_like(time, -16e-3), 1.8, 1e-9, 9e-9)
    assert own == pytest.approx(1.8e-3)
    assert energy.energy_per_bit(own, shared, 2e9) == pytest.approx(1.8e-12)


def test_energy_window_average_of_a_step():
    time = np.array([0, 5e-9, 5e-9 + 1e-15, 10e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert energy.average_power(time, current, 1.0, 0, 10e-9) == pytest.approx(2e-3, rel=1e-3)


def test_energy_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        energy.average_power(time, -np.ones(11), 1.8, 5e-9, 20e-9)


# Neighbour sequences
@pytest.mark.parametrize("polynomial", sorted(prbs.POLYNOMIALS))
def test_prbs7_polynomials_have_period_127(polynomial):
    bits = prbs.prbs7(400, 0x35, polynomial)
    assert np.array_equal(bits[:127], bits[127:254])
    assert all(not np.array_equal(bits[:127], bits[k:k + 127]) for k in range(1, 127))
    assert bits[:127].sum() == 64


def test_prbs7_other_polynomial_is_not_a_shift():
    victim = prbs.prbs7(254)
    other = prbs.prbs7(127, 0x7F, "x7+x3+1")
    assert all(not np.array_equal(other, victim[k:k + 127]) for k in range(127))


def test_prbs7_unknown_polynomial_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(10, 0x7F, "x7+x2+1")


def test_edge_pairings_known_answer():
    left = [0, 1, 0, 1, 0, 1, 1]
    right = [0, 1, 0, 0, 1, 0, 1]
    counts = crosstalk.edge_pairings(left, right)
    assert counts == {"both rising": 1, "both falling": 1, "left rising, right falling": 1,
                      "left falling, right rising": 1}


def test_edge_pairings_sides_not_swapped():
    left = [0, 1, 1, 0, 1]
    right = [1, 0, 0, 1, 0]
    counts = crosstalk.edge_pairings(left, right)
    assert counts["left rising, right falling"] == 2
    assert counts["left falling, right rising"] == 1
    swapped = crosstalk.edge_pairings(right, left)
    assert swapped["left rising, right falling"] == 1
    assert swapped["left falling, right rising"] == 2


def test_shifted_seeds_miss_the_pushing_pairings():
    counts = crosstalk.edge_pairings(prbs.prbs7(200, 0x35), prbs.prbs7(200, 0x5A))
    assert crosstalk.missing_pairings(counts) == ["both rising", "both falling"]


def test_neighbour_polynomials_give_every_pairing_in_127_bits():
    left = prbs.prbs7(127, 0x35, "x7+x3+1")
    right = prbs.prbs7(127, 0x5A, "x7+x4+1")
    assert crosstalk.missing_pairings(crosstalk.edge_pairings(left, right)) == []


@pytest.mark.parametrize("left, right", [([0, 1, 2], [0, 1, 0]), ([0, 1], [0, 1, 1]), ([1], [0]),
                                         ([0, 1, np.nan], [0, 1, 0])])
def test_edge_pairings_garbled_input_fails(left, right):
    with pytest.raises(ValueError):
        crosstalk.edge_pairings(left, right)


# Threshold margin
def test_threshold_margin_known_answer_both_orders():
    samples = np.array([0.12, -0.08, 0.30, -0.25, 0.20])
    labels = np.array([1, 0, 1, 0, 1])
    assert eye.threshold_margin(samples, labels) == pytest.approx(0.08)
    samples = np.array([0.05, -0.08, 0.30, -0.25, 0.20])
    assert eye.threshold_margin(samples, labels) == pytest.approx(0.05)


def test_threshold_margin_follows_the_threshold():
    samples = np.array([0.12, -0.08, 0.30, -0.25])
    labels = np.array([1, 0, 1, 0])
    assert eye.threshold_margin(samples, labels, threshold=0.02) == pytest.approx(0.10)
    assert eye.threshold_margin(samples, labels, threshold=-0.02) == pytest.approx(0.06)


def test_threshold_margin_negative_on_a_slicer_error():
    samples = np.array([0.12, 0.01, 0.30, -0.25])
    labels = np.array([1, 0, 1, 0])
    assert eye.threshold_margin(samples, labels) == pytest.approx(-0.01)


def test_threshold_margin_swapped_sign_is_caught():
    samples = np.array([0.12, -0.08, 0.30, -0.25])
    labels = np.array([1, 0, 1, 0])
    assert eye.threshold_margin(-samples, labels) == pytest.approx(-0.30)
    assert eye.threshold_margin(samples, 1 - labels) < 0


@pytest.mark.parametrize("samples, labels", [([0.1, np.nan], [1, 0]), ([0.1, -0.1], [1, 2]), ([0.1, 0.2], [1, 1]),
                                             ([0.1, -0.1, 0.2], [1, 0]), ([], [])])
def test_threshold_margin_garbled_input_fails(samples, labels):
    with pytest.raises(ValueError):
        eye.threshold_margin(samples, labels)


def test_bit_alignment_and_sampled_bits():
    bits = prbs.prbs7(140)
    # Edges a whole UI long, so the best phase is the bit centre alone
    time, value = nrz(bits, UI, rise=UI, amplitude=0.05, delay=0.3e-9)
    bit_zero = eye.bit_alignment(time, value, bits, UI, 5e-9, 110, (0, 20))
    assert bit_zero == pytest.approx(0.3e-9 + UI / 2, abs=10e-12)
    edges = 0.3e-9 + (np.arange(140) + 0.5) * UI + 60e-12
    kept, index = eye.sampled_bits(edges, bit_zero, UI, 30, 120)
    assert list(index) == list(range(30, 120))
    assert kept[0] == pytest.approx(edges[30])
    samples = np.interp(kept, time, value)
    assert eye.threshold_margin(samples, bits[index]) == pytest.approx(0.05 * (1 - 2 * 60e-12 / UI), rel=0.02)
    assert eye.threshold_margin(samples, bits[index + 1]) < 0
