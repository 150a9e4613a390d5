"""Stand-in receiver for the logic bench."""
import numpy as np

UI_S = 5e-10
CODES = 128


class StandinLink:
    """Eye windows in delay codes, slicer trim behaviour and faults of one made-up corner."""

    def __init__(self, eye_centre, eye_width, delay_step_s=7e-12, trim_step_v=1.5e-3, carry_v=0.0,
                 noise_v=0.4e-3, eye_half_height_v=40e-3, stuck=None, latency_cycles=1):
        self.eye_centre = np.asarray(eye_centre, dtype=float)
        self.eye_width = np.asarray(eye_width, dtype=float)
        self.delay_step_s = delay_step_s
        self.trim_step_v = trim_step_v
        self.carry_v = carry_v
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


class Receiver:
    """Same calls as model.training.Receiver: step() once per 250 MHz cycle, eye_codes() for checks."""

    HISTORY = 128

    def __init__(self, link, wires=16, seed=0, skew_s=None, offsets_v=None):
        self.link = link
        self.wires = wires
        self.rng = np.random.default_rng(seed)
        skew = np.zeros(wires) if skew_s is None else np.asarray(skew_s, dtype=float)
        skew_ui = skew / UI_S
        self.skew_bits = np.floor(skew_ui + 1e-9).astype(int)
        self.centre = link.eye_centre + (skew_ui - self.skew_bits) * link.ui_codes
        self.offsets_v = np.zeros((wires, 2)) if offsets_v is None else np.asarray(offsets_v, dtype=float)
        self.history = np.zeros((wires, self.HISTORY), dtype=np.uint8)
        self.base_delay = 8 * link.latency_cycles + 4
        self.positions = np.arange(8)

        # Even bits from the even slicer
        self.parity = self.positions % 2

    def _eye_index(self, codes):
        """Whole UIs between the sampling point and the eye centre, and the distance in codes."""
        offset = np.asarray(codes, dtype=float) - self.centre
        index = np.round(offset / self.link.ui_codes)
        return index.astype(int), np.abs(offset - index * self.link.ui_codes)

    def step(self, sent, delay_codes, trims, calibration):
        sent = np.asarray(sent, dtype=np.uint8)
        self.history = np.concatenate([self.history[:, 8:], sent], axis=1)

        # Calibration: offset only, plus noise
        if calibration:
            residual = self.offsets_v - self.link.correction_v(np.asarray(trims))
            noise = self.rng.normal(0.0, self.link.noise_v, size=(self.wires, 8))
            received = (residual[:, self.parity] + noise > 0).astype(np.uint8)
        else:
            # Data: whole-UI moves shift the stream; outside the eye each bit is a coin toss
            index, distance = self._eye_index(delay_codes)
            delay = self.base_delay + self.skew_bits + index
            columns = self.HISTORY - 8 + self.positions[None, :] - delay[:, None]
            received = np.take_along_axis(self.history, columns, axis=1)
            closed = (self.link.eye_width <= 0) | (distance > self.link.eye_width / 2)
            residual = np.abs(self.offsets_v - self.link.correction_v(np.asarray(trims)))
            closed_slicer = residual > self.link.eye_half_height_v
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
