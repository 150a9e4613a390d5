# Lane bench measurement tests
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402

VDD = 1.8


def demux_waves(words, delay=150e-12):
    """ck4 at 250 MHz, rising at 4 ns multiples; q changes `delay` after each rising edge."""
    step = 5e-12
    start = lane.RX_RESET_RELEASE + 2e-9
    time = np.arange(0, start + (len(words) + 2) * 4e-9, step)
    phase = np.mod(time - start, 4e-9)
    data = {"time": time, "v(ck4)": np.where(phase < 2e-9, VDD, 0.0)}
    index = np.floor((time - start - delay) / 4e-9).astype(int)
    index = np.clip(index, -1, len(words) - 1)
    for bit in range(8):
        levels = np.array([0] + [(w >> bit) & 1 for w in words])
        data[f"v(q{bit})"] = VDD * levels[index + 1]
    return data


def test_words_captured_on_falling_ck4():
    words = [0x3C, 0xA5, 0x0F, 0xF0, 0x81, 0x7E]
    received, captures = lane.received_words(demux_waves(words), VDD)
    assert received[: len(words)] == words
    assert np.allclose(np.mod(captures - lane.RX_RESET_RELEASE - 2e-9, 4e-9), 2e-9, atol=10e-12)


def test_late_q_is_caught_as_a_different_word():
    words = [0x3C, 0xA5, 0x0F, 0xF0, 0x81, 0x7E]
    received, _ = lane.received_words(demux_waves(words, delay=2.5e-9), VDD)
    assert received[: len(words)] != words


def test_missing_q_vector_fails():
    data = demux_waves([0x3C, 0xA5, 0x0F, 0xF0, 0x81])
    del data["v(q3)"]
    with pytest.raises(KeyError):
        lane.received_words(data, VDD)


def test_too_few_capture_edges_fail():
    data = demux_waves([0x3C])
    data["v(ck4)"][:] = 0
    with pytest.raises(ValueError):
        lane.received_words(data, VDD)


def test_bit_pwl_edges_and_levels():
    text = lane.bit_pwl([0, 1, 1, 0], start=1e-9, step=0.5e-9, vdd=VDD, edge=50e-12)
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1.475e-9, 1.525e-9, 2.475e-9, 2.525e-9])
    assert levels == pytest.approx([0, 0, VDD, VDD, 0])


def test_drop_subcircuits_keeps_others():
    netlist = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt b y\nr2 y 0 1\n.ends b\n"
    assert lane.drop_subcircuits(netlist, {"a"}) == ".subckt b y\nr2 y 0 1\n.ends b"
