# Receiver decisions for the training bench
import numpy as np

from model.link import SAMPLES_PER_UI

BITS_PER_CYCLE = 8
LATENCY_CYCLES = 5
DELAY_CODES = 128
COARSE_CODES = 32
COARSE_NONE = 16

# rx_s2d's calibration low-pass: corner about 320 kHz
CALIBRATION_TIME_CONSTANT_S = 0.5e-6


def coarse_units(code):
    """Units of rx_s2d's coarse trim at each code, positive where it raises the slicer input.

    The trim is sign and magnitude: codes 16 to 31 source 0 to 15 units and codes 15 down to 0 sink 0 to 15 units,
    so codes 15 and 16 both add nothing. A code outside 0 to 31 or not a whole number fails.
    """
    array = np.asarray(code)
    if array.dtype.kind not in "iu" or np.any(array < 0) or np.any(array >= COARSE_CODES):
        raise ValueError(f"coarse codes must be whole numbers from 0 to {COARSE_CODES - 1}, not {code!r}")
    return np.where(array >= COARSE_NONE, array - COARSE_NONE, array - (COARSE_NONE - 1))


class Receiver:
    """Slicer decisions of every wire, one 250 MHz cycle a call, from the link model's pulses.

    offsets_v (wires, 2) moves each slicer's threshold up; common_offsets_v (wires,) adds to both slicers' input of a
    wire, as rx_s2d's own mismatch does. In calibration rx_s2d reads a low-pass of the CTLE output, so the slicers
    see the wire's low-passed level, which is the eye's centre only while the far transmitter sends balanced data.
    """

    def __init__(self, link, wires=16, seed=0, skew_s=None, offsets_v=None, ctle_code=None, common_offsets_v=None):
        self.link = link
        self.wires = wires
        self.code = link.ctle_code if ctle_code is None else ctle_code
        self.random = np.random.default_rng(seed)
        self.skew = np.zeros(wires) if skew_s is None else np.asarray(skew_s, dtype=float)
        self.offsets = np.zeros((wires, 2)) if offsets_v is None else np.asarray(offsets_v, dtype=float)
        self.common_offsets = (np.zeros(wires) if common_offsets_v is None
                               else np.asarray(common_offsets_v, dtype=float))
        if self.skew.shape != (wires,) or self.offsets.shape != (wires, 2) or self.common_offsets.shape != (wires,):
            raise ValueError(f"skew_s needs shape ({wires},), offsets_v ({wires}, 2) and common_offsets_v ({wires},)")
        parameters = link.parameters
        self.noise = link.noise_rms(self.code)
        self.calibration_noise = parameters.calibration_noise or self.noise
        self.chain_offset = parameters.receiver_offset
        self.coarse_step = parameters.coarse_step
        self._cursors()

        # symbol history, oldest first; idle zeros before the first cycle
        self.history = np.full((wires, self.span + BITS_PER_CYCLE * (LATENCY_CYCLES + 1)), -0.5)
        self.cycle = 0

        # calibration low-pass of each wire, from the idle level, one update a cycle
        self.smoothing = 1.0 - np.exp(-BITS_PER_CYCLE * link.ui / CALIBRATION_TIME_CONSTANT_S)
        self.idle_level = self._samples(np.full(wires, DELAY_CODES // 2)).mean(axis=1)
        self.level = self.idle_level.copy()

    def _cursors(self):
        """Cursor tables of victim and neighbours for every wire and delay code."""
        time, victim, left, right = self.link.pulse(self.code)
        step = time[1] - time[0]
        centre = self.link.eye_centre(self.code)
        phases = np.array([self.link.sampling_phase(code, self.code) for code in range(DELAY_CODES)])
        sample = centre + phases[None, :] + self.skew[:, None]
        start = np.rint((sample - time[0]) / step).astype(int)

        # cursors that matter, from the latest future bit the pulse reaches to its tail
        largest = np.maximum.reduce([np.abs(victim), np.abs(left), np.abs(right)])
        # The tail keeps smaller cursors than the head: the back-termination's slow tail adds up over many bits,
        # while the head's tiny ripple would only lengthen the latency.
        head = np.nonzero(largest > 1e-4 * np.abs(victim).max())[0][0]
        tail = np.nonzero(largest > 1e-5 * np.abs(victim).max())[0][-1]
        earliest = int(np.floor((head - start.max()) / SAMPLES_PER_UI))
        latest = int(np.ceil((tail - start.min()) / SAMPLES_PER_UI))
        lookahead = -earliest
        if lookahead > BITS_PER_CYCLE * LATENCY_CYCLES:
            raise ValueError(f"sampling point reaches {lookahead} bits ahead, beyond the model's latency")
        offsets = np.arange(earliest, latest + 1)
        index = start[:, :, None] + SAMPLES_PER_UI * offsets[None, None, :]
        inside = (index >= 0) & (index < len(victim))
        index = np.clip(index, 0, len(victim) - 1)
        self.offsets_ui = offsets
        self.span = len(offsets)
        self.lookahead = lookahead
        self.tables = [np.where(inside, pulse[index], 0.0) for pulse in (victim, left, right)]

    def _samples(self, delay_codes):
        """Noiseless slicer input of the 8 bits that leave this cycle, per wire."""
        codes = np.asarray(delay_codes, dtype=int)
        if codes.shape != (self.wires,) or codes.min() < 0 or codes.max() >= DELAY_CODES:
            raise ValueError(f"delay_codes needs {self.wires} codes from 0 to {DELAY_CODES - 1}")
        wire = np.arange(self.wires)
        victim, left, right = (table[wire, codes] for table in self.tables)

        # bit j reads sum over m of cursor(m) * symbol(j - m); the newest bits sit at the end
        end = self.history.shape[1] - BITS_PER_CYCLE * LATENCY_CYCLES
        positions = end - BITS_PER_CYCLE + np.arange(BITS_PER_CYCLE)
        taps = positions[:, None] - self.offsets_ui[None, :]
        own = self.history[:, taps]
        below = np.zeros_like(own)
        above = np.zeros_like(own)
        below[1:] = own[:-1]
        above[:-1] = own[1:]
        return (np.einsum("wbk,wk->wb", own, victim) + np.einsum("wbk,wk->wb", below, left)
                + np.einsum("wbk,wk->wb", above, right))

    def coarse_shift(self, coarse):
        """Fall of both slicers' threshold at rx_s2d's coarse codes; codes 15 and 16 are no correction."""
        return self.coarse_step * coarse_units(coarse)

    def step(self, sent, delay_codes, trims, calibration=False, coarse=None):
        """Decisions of one cycle: the demux word of every wire, bit 0 first, LATENCY_CYCLES late.

        coarse holds rx_s2d's coarse code of each wire, 16 (no correction) when left out."""
        sent = np.asarray(sent)
        trims = np.asarray(trims, dtype=int)
        coarse = np.full(self.wires, COARSE_NONE) if coarse is None else np.asarray(coarse, dtype=int)
        if sent.shape != (self.wires, BITS_PER_CYCLE) or np.any((sent != 0) & (sent != 1)):
            raise ValueError(f"sent needs shape ({self.wires}, {BITS_PER_CYCLE}) of 0 and 1")
        if trims.shape != (self.wires, 2) or trims.min() < 0 or trims.max() > 63:
            raise ValueError(f"trims needs shape ({self.wires}, 2) of codes 0 to 63")
        if coarse.shape != (self.wires,) or coarse.min() < 0 or coarse.max() >= COARSE_CODES:
            raise ValueError(f"coarse needs shape ({self.wires},) of codes 0 to {COARSE_CODES - 1}")
        self.history = np.concatenate([self.history[:, BITS_PER_CYCLE:], sent - 0.5], axis=1)
        self.cycle += 1

        # calibration low-pass, in mission and calibration alike
        samples = self._samples(delay_codes)
        self.level += self.smoothing * (samples.mean(axis=1) - self.level)

        # even and odd slicers alternate along the word
        threshold = self.offsets + self.link.slicer_threshold(trims) - self.coarse_shift(coarse)[:, None]
        threshold = np.repeat(threshold, BITS_PER_CYCLE // 2, axis=1).reshape(self.wires, 2, -1)
        threshold = threshold.transpose(0, 2, 1).reshape(self.wires, BITS_PER_CYCLE)
        if calibration:
            signal = np.repeat(self.level[:, None], BITS_PER_CYCLE, axis=1)
            signal += self.calibration_noise * self.random.standard_normal((self.wires, BITS_PER_CYCLE))
        else:
            signal = samples + self.noise * self.random.standard_normal((self.wires, BITS_PER_CYCLE))
        signal += self.chain_offset + self.common_offsets[:, None]
        return (signal > threshold).astype(np.uint8)

    def _inside_codes(self, wire):
        """Delay codes whose sampling point lies inside the model's eye at 1e-12."""
        eye = self.link.statistical_eye(self.code, toggling=True)
        if eye["open_s"][0] is None:
            return []
        centre = self.link.eye_centre(self.code)
        ui = self.link.ui

        # whole UIs of skew move the sample to another bit's eye, so only the phase within a UI counts
        inside = []
        for code in range(DELAY_CODES):
            phase = self.link.sampling_phase(code, self.code) + self.skew[wire]
            phase = (phase + ui / 2) % ui - ui / 2
            if eye["open_s"][0] <= centre + phase <= eye["open_s"][1]:
                inside.append(code)
        return inside

    def inside_eye(self, wire, code):
        """Whether delay code code samples wire inside the model's eye at 1e-12, in any UI."""
        if not 0 <= code < DELAY_CODES:
            raise ValueError(f"delay code {code} is outside 0 to {DELAY_CODES - 1}")
        return code in self._inside_codes(wire)

    def eye_codes(self, wire):
        """First and last delay code of the widest run whose sampling point lies inside the model's eye at 1e-12, or None."""
        inside = self._inside_codes(wire)
        if not inside:
            return None

        # widest run of neighbouring codes, the first of equals
        runs = np.split(np.array(inside), np.nonzero(np.diff(inside) > 1)[0] + 1)
        widest = max(runs, key=len)
        return int(widest[0]), int(widest[-1])
