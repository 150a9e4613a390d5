"""Stand-in receiver for the logic bench."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.training import coarse_units  # noqa: E402

UI_S = 5e-10
CODES = 128
BITS_PER_CYCLE = 8
COARSE_CODES = 32
COARSE_NONE = 16

# rx_s2d's calibration low-pass
CALIBRATION_TIME_CONSTANT_S = 0.5e-6


class StandinLink:
    """Eye windows in delay codes, slicer trim behaviour and faults of one made-up corner.

    swing_v is the slicer input of a long run of ones above the eye centre (of zeros below it), which is never less
    than the eye's half height."""

    def __init__(self, eye_centre, eye_width, delay_step_s=7e-12, trim_step_v=1.5e-3, carry_v=0.0,
                 noise_v=0.4e-3, eye_half_height_v=40e-3, stuck=None, latency_cycles=1, coarse_step_v=10e-3,
                 swing_v=80e-3):
        self.eye_centre = np.asarray(eye_centre, dtype=float)
        self.eye_width = np.asarray(eye_width, dtype=float)
        self.delay_step_s = delay_step_s
        self.trim_step_v = trim_step_v
        self.carry_v = carry_v
        self.coarse_step_v = coarse_step_v
        self.swing_v = swing_v
        self.noise_v = noise_v
        self.eye_half_height_v = eye_half_height_v
        self.stuck = dict(stuck or {})
        self.latency_cycles = latency_cycles

    @property
    def ui_codes(self):
        return UI_S / self.delay_step_s

    def correction_v(self, codes):
        """Trim correction, with the carry step between codes 31 and 32.

        A higher code lowers rx_slicer's threshold, so the correction subtracted from the offset falls with the code.
        """
        codes = np.asarray(codes)
        return -((codes - 32) * self.trim_step_v + self.carry_v * (codes >= 32))

    def coarse_v(self, coarse):
        """rx_s2d's coarse correction, added to both slicers' input: a higher code gives more ones."""
        return coarse_units(coarse) * self.coarse_step_v


class Receiver:
    """Same calls as model.training.Receiver: step() once per 250 MHz cycle, eye_codes() for checks."""

    HISTORY = 128

    def __init__(self, link, wires=16, seed=0, skew_s=None, offsets_v=None, common_offsets_v=None):
        self.link = link
        self.wires = wires
        self.rng = np.random.default_rng(seed)
        skew = np.zeros(wires) if skew_s is None else np.asarray(skew_s, dtype=float)
        skew_ui = skew / UI_S
        self.skew_bits = np.floor(skew_ui + 1e-9).astype(int)
        self.centre = link.eye_centre + (skew_ui - self.skew_bits) * link.ui_codes
        self.offsets_v = np.zeros((wires, 2)) if offsets_v is None else np.asarray(offsets_v, dtype=float)
        self.common_offsets_v = np.zeros(wires) if common_offsets_v is None else np.asarray(common_offsets_v, float)
        if self.offsets_v.shape != (wires, 2) or self.common_offsets_v.shape != (wires,):
            raise ValueError(f"offsets_v needs shape ({wires}, 2) and common_offsets_v ({wires},)")
        self.history = np.zeros((wires, self.HISTORY), dtype=np.uint8)
        self.base_delay = 8 * link.latency_cycles + 4
        self.positions = np.arange(8)

        # Even bits from the even slicer
        self.parity = self.positions % 2

        # Calibration low-pass of each wire, from the idle level
        self.smoothing = 1.0 - np.exp(-BITS_PER_CYCLE * UI_S / CALIBRATION_TIME_CONSTANT_S)
        self.level = np.full(wires, -link.swing_v)

    def _eye_index(self, codes):
        """Whole UIs between the sampling point and the eye centre, and the distance in codes."""
        offset = np.asarray(codes, dtype=float) - self.centre
        index = np.round(offset / self.link.ui_codes)
        return index.astype(int), np.abs(offset - index * self.link.ui_codes)

    def input_offset(self, trims, coarse):
        """Each slicer's input offset from the eye centre after both trims."""
        return (self.offsets_v + self.common_offsets_v[:, None] + self.link.coarse_v(coarse)[:, None]
                - self.link.correction_v(np.asarray(trims)))

    def step(self, sent, delay_codes, trims, calibration=False, coarse=None):
        sent = np.asarray(sent, dtype=np.uint8)
        coarse = np.full(self.wires, COARSE_NONE) if coarse is None else np.asarray(coarse, dtype=int)
        if coarse.shape != (self.wires,) or coarse.min() < 0 or coarse.max() >= COARSE_CODES:
            raise ValueError(f"coarse needs shape ({self.wires},) of codes 0 to {COARSE_CODES - 1}")
        self.history = np.concatenate([self.history[:, 8:], sent], axis=1)

        # Calibration low-pass of the sent level, in mission and calibration alike
        self.level += self.smoothing * ((2.0 * sent.mean(axis=1) - 1.0) * self.link.swing_v - self.level)
        offset = self.input_offset(trims, coarse)

        # Calibration: the low-passed level and the offsets, plus noise
        if calibration:
            residual = offset + self.level[:, None]
            noise = self.rng.normal(0.0, self.link.noise_v, size=(self.wires, 8))
            received = (residual[:, self.parity] + noise > 0).astype(np.uint8)
        else:
            # Data: whole-UI moves shift the stream; outside the eye each bit is a coin toss
            index, distance = self._eye_index(delay_codes)
            delay = self.base_delay + self.skew_bits + index
            columns = self.HISTORY - 8 + self.positions[None, :] - delay[:, None]
            received = np.take_along_axis(self.history, columns, axis=1)
            closed = (self.link.eye_width <= 0) | (distance > self.link.eye_width / 2)
            closed_slicer = np.abs(offset) > self.link.eye_half_height_v
            bad = closed[:, None] | closed_slicer[:, self.parity]
            if bad.any():
                toss = self.rng.integers(0, 2, size=received.shape, dtype=np.uint8)
                received = np.where(bad, toss, received).astype(np.uint8)

        for wire, value in self.link.stuck.items():
            received[wire, :] = value
        return received

    def _inside(self, wire):
        """Per delay code, whether its sampling point lies in the eye."""
        codes = np.arange(CODES, dtype=float)
        offset = codes - self.centre[wire]
        index = np.round(offset / self.link.ui_codes)
        inside = np.abs(offset - index * self.link.ui_codes) <= self.link.eye_width[wire] / 2
        if self.link.eye_width[wire] <= 0 or wire in self.link.stuck:
            inside[:] = False
        return inside

    def inside_eye(self, wire, code):
        """Whether a delay code samples the wire inside the eye, in any UI."""
        if not 0 <= code < CODES:
            raise ValueError(f"delay code {code} is outside 0 to {CODES - 1}")
        return bool(self._inside(wire)[code])

    def eye_codes(self, wire):
        """Widest run of codes whose sampling point lies in the eye, the first of equals."""
        inside = self._inside(wire)
        best, run, best_range = 0, 0, None
        for code in range(CODES):
            run = run + 1 if inside[code] else 0
            if run > best:
                best, best_range = run, (code - run + 1, code)
        return best_range
