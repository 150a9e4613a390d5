# rx_s2d's static transfer in the link model
import copy

import numpy as np
import pytest

import handwritten_parameters
from model import link
from model.link import Link, Transfer
from test_link import FLAT_GAIN, flat_parameters, lossless, straight_transfer

LEVEL = 0.9
# An uneven limiter of slope FLAT_GAIN at LEVEL: it saturates at +1.0 V above and at -0.6 V below, so a swapped
# sign or a slope off by a factor shows
HIGH, LOW = 1.0, 0.6


def limiter(swing):
    swing = np.asarray(swing, dtype=float)
    return np.where(swing >= 0, HIGH * np.tanh(FLAT_GAIN * swing / HIGH), LOW * np.tanh(FLAT_GAIN * swing / LOW))


def limiter_transfer(offset=0.0):
    """The limiter as a sweep over the rails, with an output offset at LEVEL."""
    inputs = np.linspace(0, 1.8, 3601)
    return {"input_v": inputs.tolist(), "output_v": (offset + limiter(inputs - LEVEL)).tolist(), "supply_v": 1.8,
            "quiescent_input_v": {str(n): LEVEL for n in range(8)},
            "small_signal_gain": {str(n): FLAT_GAIN for n in range(8)}}


def bits(length=120, seed=5):
    random = np.random.default_rng(seed)
    return [random.integers(0, 2, length).astype(np.uint8) for _ in range(3)]


def history():
    return {name: np.zeros(16, np.uint8) for name in ("victim", "left", "right")}


def test_known_limiter_on_a_known_swing():
    sweep = limiter_transfer(offset=0.02)
    transfer = Transfer(sweep["input_v"], sweep["output_v"], sweep["supply_v"])
    swing = np.array([-0.4, -0.1, -0.01, 0.0, 0.01, 0.1, 0.4])
    found = transfer.deviation(LEVEL, swing)
    print("limiter at " + ", ".join(f"{s * 1e3:+.0f} mV: {v * 1e3:+.1f}" for s, v in zip(swing, found)) + " mV")
    assert found == pytest.approx(limiter(swing), abs=1e-4)
    # 1.0 tanh(1.6) and 0.6 tanh(-2.667)
    assert found[-1] == pytest.approx(0.9217, abs=1e-3) and found[0] == pytest.approx(-0.5942, abs=1e-3)
    assert transfer.slope(LEVEL) == pytest.approx(FLAT_GAIN, rel=1e-3)
    assert transfer.at(LEVEL) == pytest.approx(0.02, abs=1e-9)


def test_replay_through_a_known_limiter():
    """Flat blocks: the CTLE output is the linear slicer input over the gain, and rx_s2d's shape is flat."""
    parameters = flat_parameters(transimpedance_ohm=400.0)
    parameters["s2d"] = limiter_transfer()
    model = Link.from_parameters(parameters, line=lossless(0.05))
    victim, left, right = bits()
    stamps, linear = model.replay(0, victim, left, right, history=history(), linear=True)
    _, limited = model.replay(0, victim, left, right, history=history())
    expected = limiter(linear / FLAT_GAIN)
    error = np.abs(limited - expected).max()
    print(f"linear swing {linear.min() * 1e3:.0f} to {linear.max() * 1e3:.0f} mV, through the limiter "
          f"{limited.min() * 1e3:.0f} to {limited.max() * 1e3:.0f} mV, worst difference from the known limiter "
          f"{error * 1e3:.3f} mV")
    assert linear.max() > 1.5 and linear.min() < -1.5, "the swing must reach well into the limiter"
    assert error < 0.5e-3
    assert limited.max() == pytest.approx(HIGH * np.tanh(FLAT_GAIN * linear.max() / FLAT_GAIN / HIGH), abs=1e-3)


def test_straight_transfer_leaves_the_flat_replay_unchanged():
    model = Link.from_parameters(flat_parameters(transimpedance_ohm=100.0), line=lossless(0.05))
    victim, left, right = bits()
    _, linear = model.replay(0, victim, left, right, history=history(), linear=True)
    _, through = model.replay(0, victim, left, right, history=history())
    error = np.abs(through - linear).max()
    print(f"straight transfer on flat blocks: worst difference {error * 1e9:.3f} nV of {np.abs(linear).max():.3f} V")
    assert error < 1e-6


def test_straight_transfer_keeps_the_handwritten_shape():
    """The handwritten rx_s2d has a 2.3 GHz pole after the CTLE output; the shape must carry it to the slicer."""
    model = Link.from_parameters(handwritten_parameters.parameters())
    victim, left, right = bits(200)
    _, linear = model.replay(7, victim, left, right, linear=True)
    _, through = model.replay(7, victim, left, right)
    time, ctle, _, _ = model.pulse(7, "ctle")
    _, slicer, _, _ = model.pulse(7)
    error = np.abs(through - linear).max()
    print(f"handwritten, straight transfer: worst difference {error * 1e3:.3f} mV of {np.abs(linear).max() * 1e3:.0f} mV;"
          f" pulse peak {slicer.max() / ctle.max():.2f} times the CTLE output's (gain {handwritten_parameters.S2D_GAIN:.2f})")
    assert error < 0.5e-3
    assert slicer.max() / ctle.max() < 0.97 * handwritten_parameters.S2D_GAIN


def test_through_s2d_on_a_swing_that_ends_high():
    """A 0.1 V step halfway through a 6 ns swing, which ends high, through the handwritten rx_s2d: a straight
    transfer and one pole at 2.3 GHz. The output rises as 1 - exp(-t / tau) after the step and is still before it;
    the padding behind the swing keeps the step back down, where the circular convolution wraps, from the start."""
    model = Link.from_parameters(handwritten_parameters.parameters())
    step = 1e-12
    time = np.arange(6000) * step
    swing = np.where(time >= 3e-9, 0.1, 0.0)
    output = model.through_s2d(7, swing, step)
    gain = handwritten_parameters.S2D_GAIN
    tau = 1 / (2 * np.pi * 2.3e9)
    print(f"first ns within {np.abs(output[:1000]).max() * 1e6:.2f} uV; at 5 tau {output[3000 + int(5 * tau / step)]:.5f} V")
    assert np.abs(output[:1000]).max() < 1e-4
    assert output[3000 + int(5 * tau / step)] == pytest.approx(0.1 * gain * (1 - np.exp(-5)), rel=0.02)
    assert output[3000 + int(tau / step)] == pytest.approx(0.1 * gain * (1 - np.exp(-1)), rel=0.05)


def test_shape_after_the_ctle_is_the_transimpedance_ratio():
    model = Link.from_parameters(handwritten_parameters.parameters())
    frequency = np.array([0.0, 1e6, 2.3e9, 20e9, 200e9])
    shape = model.after_ctle(7, frequency)
    print("shape at 0, 1 MHz, 2.3, 20 and 200 GHz: " + ", ".join(f"{abs(value):.3f}" for value in shape))
    assert abs(shape[0]) == pytest.approx(1.0, rel=1e-3) and abs(shape[1]) == pytest.approx(1.0, rel=1e-3)
    assert abs(shape[2]) == pytest.approx(1 / np.sqrt(2), rel=0.02)
    assert np.angle(shape[2]) == pytest.approx(-np.pi / 4, abs=0.03)
    # held above the last frequency of the handwritten grid, 20 GHz
    assert abs(shape[3]) == pytest.approx(1 / abs(1 + 20j / 2.3), rel=0.01)
    assert shape[4] == pytest.approx(shape[3], rel=1e-9)


def test_missing_transfer_fails():
    for missing in ("s2d", "transimpedance_ctle"):
        parameters = flat_parameters()
        if missing == "s2d":
            del parameters["s2d"]
        else:
            del parameters["receiver"]["transimpedance_ctle"]
        with pytest.raises(ValueError, match=missing) as error:
            link.load_parameters(parameters)
        print(f"without {missing}: {error.value}")
    for key in ("input_v", "output_v", "supply_v", "quiescent_input_v", "small_signal_gain"):
        parameters = flat_parameters()
        del parameters["s2d"][key]
        with pytest.raises(ValueError, match=f"s2d.{key}"):
            link.load_parameters(parameters)
    parameters = flat_parameters()
    del parameters["s2d"]["quiescent_input_v"]["3"]
    with pytest.raises(ValueError, match="quiescent_input_v.3"):
        link.load_parameters(parameters)


def test_non_monotonic_transfer_fails():
    parameters = flat_parameters()
    output = np.array(parameters["s2d"]["output_v"])
    inputs = np.array(parameters["s2d"]["input_v"])
    # a dip of 20 mV at 1.5 V, far from the quiescent level
    output -= 0.02 * (np.abs(inputs - 1.5) < 0.004)
    parameters["s2d"]["output_v"] = output.tolist()
    with pytest.raises(ValueError, match="not monotonic") as error:
        link.load_parameters(parameters)
    print(f"dip at 1.5 V: {error.value}")
    # falling throughout is monotonic
    falling = flat_parameters(transimpedance_ohm=-100.0)
    for code in falling["receiver"]["transimpedance_ctle"].values():
        code["real_ohm"] = [-value for value in code["real_ohm"]]
    falling["s2d"] = straight_transfer(gain=-FLAT_GAIN)
    assert link.load_parameters(falling).s2d_gain[0] == -FLAT_GAIN


def test_transfer_that_does_not_span_the_swing_fails():
    parameters = flat_parameters(transimpedance_ohm=400.0)
    narrow = copy.deepcopy(limiter_transfer())
    keep = np.abs(np.array(narrow["input_v"]) - LEVEL) <= 0.2
    narrow["input_v"] = np.array(narrow["input_v"])[keep].tolist()
    narrow["output_v"] = np.array(narrow["output_v"])[keep].tolist()
    parameters["s2d"] = narrow
    model = Link.from_parameters(parameters, line=lossless())
    victim, left, right = bits()
    with pytest.raises(ValueError, match="beyond the transfer") as error:
        model.replay(0, victim, left, right, history=history())
    print(f"transfer over 0.7 to 1.1 V against a swing of about 0.5 V at the CTLE output: {error.value}")
    outside = flat_parameters()
    outside["s2d"]["quiescent_input_v"]["5"] = 1.799
    with pytest.raises(ValueError, match="quiescent_input_v.5"):
        link.load_parameters(outside)


def test_swing_beyond_the_rails_is_held_at_the_sweep_ends():
    """A CTLE output of 1.5 V either side of 0.9 V leaves the rails; a sweep from rail to rail holds it there."""
    sweep = limiter_transfer()
    swing = np.array([-1.5, -0.95, -0.9, -0.3, 0.0, 0.3, 0.9, 0.95, 1.5])
    held = Transfer(sweep["input_v"], sweep["output_v"], 1.8).deviation(LEVEL, swing)
    expected = limiter(np.clip(swing, -LEVEL, 1.8 - LEVEL))
    print("swing " + ", ".join(f"{s:+.2f}" for s in swing) + " V gives " + ", ".join(f"{v:+.3f}" for v in held))
    assert held == pytest.approx(expected, abs=1e-6)
    assert held[0] == held[1] == held[2] and held[-1] == held[-2] == held[-3]
    # the same sweep for a supply of 2.5 V no longer spans the rails
    with pytest.raises(ValueError, match="beyond the transfer"):
        Transfer(sweep["input_v"], sweep["output_v"], 2.5).deviation(LEVEL, swing)
    with pytest.raises(ValueError, match="beyond the transfer"):
        Transfer(sweep["input_v"], sweep["output_v"]).deviation(LEVEL, swing)


@pytest.mark.parametrize("gain", [FLAT_GAIN / 2, 2 * FLAT_GAIN, -FLAT_GAIN])
def test_gain_that_disagrees_fails(gain):
    """A stored gain off the transfer's slope, or a transfer whose slope is off the transimpedances' ratio."""
    parameters = flat_parameters()
    parameters["s2d"]["small_signal_gain"]["2"] = gain
    with pytest.raises(ValueError, match="small_signal_gain.2") as error:
        link.load_parameters(parameters)
    print(f"gain {gain}: {error.value}")
    parameters = flat_parameters()
    parameters["s2d"] = straight_transfer(gain=gain)
    with pytest.raises(ValueError, match="ratio"):
        link.load_parameters(parameters)


def test_transfer_off_its_stored_gain_fails_on_the_slope():
    """A transfer twice as steep as the stored gains, which still match the transimpedances' ratio: only the
    slope check sees it."""
    parameters = flat_parameters()
    steep = straight_transfer(gain=2 * FLAT_GAIN)
    parameters["s2d"]["output_v"] = steep["output_v"]
    with pytest.raises(ValueError, match="slope there"):
        link.load_parameters(parameters)


@pytest.mark.parametrize("where", ["input", "output"])
@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_transfer_that_is_not_finite_fails(where, value):
    sweep = limiter_transfer()
    points = {"input": list(sweep["input_v"]), "output": list(sweep["output_v"])}
    points[where][1800] = value
    with pytest.raises(ValueError, match="not finite"):
        Transfer(points["input"], points["output"], sweep["supply_v"])


@pytest.mark.parametrize("damage", ["falling input", "unequal lengths", "flat output", "nan"])
def test_garbled_transfer_fails(damage):
    parameters = flat_parameters()
    transfer = parameters["s2d"]
    if damage == "falling input":
        transfer["input_v"][10], transfer["input_v"][11] = transfer["input_v"][11], transfer["input_v"][10]
    elif damage == "unequal lengths":
        transfer["output_v"].pop()
    elif damage == "flat output":
        transfer["output_v"] = [0.1] * len(transfer["output_v"])
    elif damage == "nan":
        transfer["output_v"][100] = float("nan")
    with pytest.raises(ValueError) as error:
        link.load_parameters(parameters)
    print(f"{damage}: {error.value}")


def test_statistical_eye_stays_linear():
    """The statistical eye that chooses the codes sums the linear slicer pulses; the limiter leaves it as it was."""
    straight = Link.from_parameters(flat_parameters(transimpedance_ohm=100.0), line=lossless(0.05))
    parameters = flat_parameters(transimpedance_ohm=100.0)
    parameters["s2d"] = limiter_transfer()
    limited = Link.from_parameters(parameters, line=lossless(0.05))
    heights = [model.statistical_eye(0)["height_v"] for model in (straight, limited)]
    print(f"statistical eye {heights[0] * 1e3:.1f} mV with a straight transfer, {heights[1] * 1e3:.1f} mV with the "
          f"limiter")
    assert heights[1] == pytest.approx(heights[0], rel=1e-9)
