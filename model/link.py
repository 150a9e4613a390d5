# Link model of one wire and its two neighbours
import dataclasses
import json
import math
import pathlib

import numpy as np
import scipy.fft
import skrf
from scipy.signal import fftconvolve
from scipy.special import ndtr, ndtri

from model import channel

CODES = tuple(str(code) for code in range(8))
JITTER_RMS = 5e-12
SAMPLES_PER_UI = 500
WINDOW_UI = 256
LEAD_UI = 8
IO_ESD = 50e-15

# tx_driver design record: back-termination and series resistor
BACK_TERMINATION_OHM = 100.0
BACK_TERMINATION_F = 10e-12

# rx_s2d's small-signal gain at a level is the slope of its transfer over this much either side
TRANSFER_SLOPE_SPAN = 5e-3
# A DC sweep's last digits wander where rx_s2d's outputs sit at the rails, so a transfer may turn back by this share
# of its span and still count as monotonic
TRANSFER_TURN = 1e-5
# A sweep that starts and ends this close to the rails spans them
RAIL_TOLERANCE = 5e-3
# The gain stored with the transfer against its slope, and against the ratio of the two transimpedances at the
# lowest frequency, which is the same small-signal gain measured by the AC analysis
GAIN_TOLERANCE = 0.03


def _array(section, key, path):
    value = section.get(key)
    if value is None:
        raise ValueError(f"parameters: missing {path}{key}")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"parameters: {path}{key} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"parameters: {path}{key} needs a list of at least two numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"parameters: {path}{key} holds a value that is not finite")
    return array


def _number(section, key, path, positive=False):
    value = section.get(key)
    if value is None:
        raise ValueError(f"parameters: missing {path}{key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameters: {path}{key} is not a finite number")
    if positive and value <= 0:
        raise ValueError(f"parameters: {path}{key} must be positive")
    return float(value)


def _section(parameters, key, about=""):
    value = parameters.get(key)
    if not isinstance(value, dict):
        raise ValueError(f"parameters: missing section {key}{about}")
    return value


def _code_table(section, key, path, frequency):
    """A complex figure per CTLE code on the receiver's frequency grid."""
    table = section.get(key)
    if not isinstance(table, dict):
        raise ValueError(f"parameters: missing {path}{key}")
    values = {}
    for code in CODES:
        if not isinstance(table.get(code), dict):
            raise ValueError(f"parameters: missing {path}{key}.{code}")
        where = f"{path}{key}.{code}."
        real = _array(table[code], "real_ohm", where)
        imag = _array(table[code], "imag_ohm", where)
        _same_length(frequency, f"{path}frequency_hz", (where + "real_ohm", real), (where + "imag_ohm", imag))
        values[int(code)] = real + 1j * imag
    return values


def _code_numbers(section, key, path):
    """A number per CTLE code."""
    table = section.get(key)
    if not isinstance(table, dict):
        raise ValueError(f"parameters: missing {path}{key}")
    return {int(code): _number(table, code, f"{path}{key}.") for code in CODES}


class Transfer:
    """rx_s2d's static transfer: the differential slicer input against rx_s2d's input, on a rising grid.

    With the supply given, a sweep from rail to rail holds an input beyond the rails at its ends (see deviation)."""

    def __init__(self, level, output, supply=None):
        self.level = np.asarray(level, dtype=float)
        self.output = np.asarray(output, dtype=float)
        self.rails = (supply is not None and abs(self.level[0]) <= RAIL_TOLERANCE
                      and abs(self.level[-1] - supply) <= RAIL_TOLERANCE)
        if self.level.ndim != 1 or self.level.shape != self.output.shape or self.level.size < 3:
            raise ValueError("the transfer needs input and output lists of one length, at least three points")
        if not (np.all(np.isfinite(self.level)) and np.all(np.isfinite(self.output))):
            raise ValueError("the transfer holds a value that is not finite")
        if np.any(np.diff(self.level) <= 0):
            raise ValueError("the transfer's input must rise")
        span = self.output.max() - self.output.min()
        if span <= 0:
            raise ValueError("the transfer's output does not move")
        direction = 1.0 if self.output[-1] >= self.output[0] else -1.0
        turn = -np.min(direction * np.diff(self.output))
        if turn > TRANSFER_TURN * span:
            where = self.level[np.argmin(direction * np.diff(self.output))]
            raise ValueError(f"the transfer is not monotonic: it turns back by {turn * 1e3:.3g} mV near "
                             f"{where:.3f} V")

    def _inside(self, low, high, what):
        if low < self.level[0] or high > self.level[-1]:
            raise ValueError(f"{what} spans {low:.4f} to {high:.4f} V, beyond the transfer's {self.level[0]:.4f} "
                             f"to {self.level[-1]:.4f} V")

    def at(self, level):
        """Output at an input level inside the sweep."""
        level = np.asarray(level, dtype=float)
        self._inside(level.min(), level.max(), "the input")
        return np.interp(level, self.level, self.output)

    def slope(self, level):
        """Small-signal gain at a level, over TRANSFER_SLOPE_SPAN either side."""
        self._inside(level - TRANSFER_SLOPE_SPAN, level + TRANSFER_SLOPE_SPAN, "the slope's span")
        high, low = self.at(level + TRANSFER_SLOPE_SPAN), self.at(level - TRANSFER_SLOPE_SPAN)
        return float((high - low) / (2 * TRANSFER_SLOPE_SPAN))

    def deviation(self, quiescent, swing):
        """Output change for input swings about a quiescent level: f(quiescent + swing) - f(quiescent).

        A swing that leaves a sweep from rail to rail is held at its ends. The linear CTLE output leaves the rails at
        the highest codes at ff, where the CTLE itself would hold rx_s2d's input inside them; at the rails rx_s2d's
        slope has fallen to between 1 and 13 % of its small-signal gain, and the eye's inner samples lie far inside.
        A swing that leaves a narrower sweep fails."""
        swing = np.asarray(swing, dtype=float)
        if not self.rails:
            self._inside(quiescent + swing.min(), quiescent + swing.max(), "the CTLE output")
        return np.interp(quiescent + swing, self.level, self.output) - float(self.at(quiescent))


def _grid(section, key, path):
    frequency = _array(section, key, path)
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"parameters: {path}{key} must rise from zero or above")
    return frequency


def _same_length(reference, name, *arrays):
    for key, array in arrays:
        if array.size != reference.size:
            raise ValueError(f"parameters: {key} has {array.size} points, {name} has {reference.size}")


@dataclasses.dataclass
class Parameters:
    """Block figures of one corner, checked."""
    corner: str
    ui: float
    launch: float
    step_time: np.ndarray
    step_open: np.ndarray
    driver_frequency: np.ndarray
    driver_impedance: np.ndarray
    receiver_frequency: np.ndarray
    input_impedance: np.ndarray
    transimpedance: dict
    transimpedance_ctle: dict
    transfer: Transfer
    quiescent: dict
    s2d_gain: dict
    receiver_offset: float
    noise_density: np.ndarray
    trim_codes: np.ndarray
    trim_offsets: np.ndarray
    trim_step: float
    coarse_step: float
    decision: float
    delay_codes: np.ndarray
    clock_rise: np.ndarray
    delay_step: float
    made_by: str
    io_esd: float
    calibration_noise: float = None


def load_parameters(source):
    """Parameters from a JSON path or a dict; any missing or garbled entry raises ValueError."""
    if isinstance(source, (str, pathlib.Path)):
        text = pathlib.Path(source).read_text()
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{source}: not valid JSON ({error})") from None
    else:
        data = source
    if not isinstance(data, dict):
        raise ValueError("parameters: the top level must be an object")

    for key in ("corner", "made_by"):
        if not isinstance(data.get(key), str):
            raise ValueError(f"parameters: missing {key}")
    ui = _number(data, "ui_s", "", positive=True)

    # driver
    driver = _section(data, "driver")
    step_time = _array(driver, "step_time_s", "driver.")
    step_open = _array(driver, "step_open_v", "driver.")
    _same_length(step_time, "driver.step_time_s", ("driver.step_open_v", step_open))
    if np.any(np.diff(step_time) <= 0):
        raise ValueError("parameters: driver.step_time_s must rise")
    if abs(step_open[-1] - step_open[0]) <= 0:
        raise ValueError("parameters: driver.step_open_v has no step")
    driver_frequency = _grid(driver, "frequency_hz", "driver.")
    real = _array(driver, "impedance_real_ohm", "driver.")
    imag = _array(driver, "impedance_imag_ohm", "driver.")
    _same_length(driver_frequency, "driver.frequency_hz",
                 ("driver.impedance_real_ohm", real), ("driver.impedance_imag_ohm", imag))
    if np.any(real <= 0):
        raise ValueError("parameters: driver.impedance_real_ohm must be positive (a passive source)")

    # receiver
    receiver = _section(data, "receiver")
    receiver_frequency = _grid(receiver, "frequency_hz", "receiver.")
    input_real = _array(receiver, "input_impedance_real_ohm", "receiver.")
    input_imag = _array(receiver, "input_impedance_imag_ohm", "receiver.")
    noise = _array(receiver, "noise_input_a_per_rthz", "receiver.")
    _same_length(receiver_frequency, "receiver.frequency_hz",
                 ("receiver.input_impedance_real_ohm", input_real),
                 ("receiver.input_impedance_imag_ohm", input_imag),
                 ("receiver.noise_input_a_per_rthz", noise))
    if np.any(noise < 0):
        raise ValueError("parameters: receiver.noise_input_a_per_rthz must not be negative")
    transimpedance = _code_table(receiver, "transimpedance", "receiver.", receiver_frequency)
    transimpedance_ctle = _code_table(receiver, "transimpedance_ctle", "receiver.", receiver_frequency)
    receiver_offset = _number(receiver, "offset_v", "receiver.")

    # rx_s2d's static transfer
    s2d = _section(data, "s2d", " (rx_s2d's static transfer, which model/blocks.py measures)")
    level = _array(s2d, "input_v", "s2d.")
    output = _array(s2d, "output_v", "s2d.")
    _same_length(level, "s2d.input_v", ("s2d.output_v", output))
    supply = _number(s2d, "supply_v", "s2d.", positive=True)
    try:
        transfer = Transfer(level, output, supply)
    except ValueError as error:
        raise ValueError(f"parameters: s2d: {error}") from None
    quiescent = _code_numbers(s2d, "quiescent_input_v", "s2d.")
    s2d_gain = _code_numbers(s2d, "small_signal_gain", "s2d.")
    for code in quiescent:
        try:
            slope = transfer.slope(quiescent[code])
        except ValueError as error:
            raise ValueError(f"parameters: s2d.quiescent_input_v.{code}: {error}") from None
        ratio = transimpedance[code][0] / transimpedance_ctle[code][0]
        if abs(s2d_gain[code] / slope - 1) > GAIN_TOLERANCE:
            raise ValueError(f"parameters: s2d.small_signal_gain.{code} is {s2d_gain[code]:.4g}, the transfer's "
                             f"slope there {slope:.4g}")
        if abs(ratio / s2d_gain[code] - 1) > GAIN_TOLERANCE:
            raise ValueError(f"parameters: s2d.small_signal_gain.{code} is {s2d_gain[code]:.4g}, the ratio of "
                             f"receiver.transimpedance to transimpedance_ctle at the lowest frequency "
                             f"{ratio.real:.4g}{ratio.imag:+.3g}j")

    # slicer
    slicer = _section(data, "slicer")
    trim_codes = _array(slicer, "trim_codes", "slicer.")
    trim_offsets = _array(slicer, "offset_v", "slicer.")
    _same_length(trim_codes, "slicer.trim_codes", ("slicer.offset_v", trim_offsets))
    if not {31, 32} <= set(int(code) for code in trim_codes):
        raise ValueError("parameters: slicer.trim_codes must hold 31 and 32")
    if np.any(np.diff(trim_codes) <= 0):
        raise ValueError("parameters: slicer.trim_codes must rise")

    # clock
    clock = _section(data, "clock")
    delay_codes = _array(clock, "delay_codes", "clock.")
    clock_rise = _array(clock, "ck_d_rise_s", "clock.")
    _same_length(delay_codes, "clock.delay_codes", ("clock.ck_d_rise_s", clock_rise))
    if np.any(np.diff(delay_codes) <= 0):
        raise ValueError("parameters: clock.delay_codes must rise")

    return Parameters(
        corner=data["corner"], ui=ui, launch=_number(driver, "launch_s", "driver."),
        step_time=step_time, step_open=step_open - step_open[0],
        driver_frequency=driver_frequency, driver_impedance=real + 1j * imag,
        receiver_frequency=receiver_frequency, input_impedance=input_real + 1j * input_imag,
        transimpedance=transimpedance, transimpedance_ctle=transimpedance_ctle, transfer=transfer,
        quiescent=quiescent, s2d_gain=s2d_gain, receiver_offset=receiver_offset, noise_density=noise,
        trim_codes=trim_codes, trim_offsets=trim_offsets,
        trim_step=_number(slicer, "trim_step_v", "slicer.", positive=True),
        coarse_step=_number(slicer, "coarse_step_v", "slicer.", positive=True),
        decision=_number(slicer, "decision_s", "slicer.", positive=True),
        delay_codes=delay_codes, clock_rise=clock_rise,
        delay_step=_number(clock, "delay_step_s", "clock.", positive=True),
        made_by=data["made_by"],
        io_esd=_number(receiver, "io_esd_f", "receiver.") if "io_esd_f" in receiver else IO_ESD,
        calibration_noise=_number(slicer, "noise_v", "slicer.") if "noise_v" in slicer else None)


def interpolate_complex(frequency, grid, values, taper=False):
    """Complex values on `frequency` by magnitude and unwrapped phase, linear in frequency.

    Below the first point the magnitude is held and the phase goes to the nearest multiple of pi at DC.
    Above the last point the magnitude and phase are held, or with `taper` the magnitude falls to zero
    by twice the last frequency along a raised cosine.
    """
    magnitude = np.abs(values)
    phase = np.unwrap(np.angle(values))
    if grid[0] > 0:
        grid = np.concatenate([[0.0], grid])
        magnitude = np.concatenate([[magnitude[0]], magnitude])
        phase = np.concatenate([[np.pi * np.round(phase[0] / np.pi)], phase])
    result = np.interp(frequency, grid, magnitude) * np.exp(1j * np.interp(frequency, grid, phase))
    if taper:
        top = grid[-1]
        above = frequency > top
        fraction = np.clip((frequency[above] - top) / top, 0, 1)
        result[above] *= 0.5 * (1 + np.cos(np.pi * fraction))
    return result


def settle_step(time, value):
    """Step record extended to its final value when its tail still moves.

    The tail is taken as one exponential through three points of the last third of the record
    (Aitken extrapolation), which a back-terminated driver's open-circuit step follows.
    Returns time, value and the final value.
    """
    span = time[-1] - time[0]
    points = time[-1] - np.array([2, 1, 0]) * span / 6
    v1, v2, v3 = np.interp(points, time, value)
    swing = np.ptp(value)
    if abs(v3 - v2) < 1e-4 * swing:
        return time, value, v3
    ratio = (v3 - v2) / (v2 - v1)
    if not 0 < ratio < 0.95:
        raise ValueError("driver step does not settle within its record and its tail is not one exponential")
    final = v3 + (v3 - v2) * ratio / (1 - ratio)
    tau = (span / 6) / -np.log(ratio)
    extra = time[-1] + np.linspace(0, 30 * tau, 301)[1:]
    tail = final - (final - v3) * np.exp(-(extra - time[-1]) / tau)
    return np.concatenate([time, extra]), np.concatenate([value, tail]), final


def gaussian_q(ber):
    """Q such that the upper Gaussian tail beyond Q sigma is `ber`."""
    return -ndtri(ber)


def worst_case_eye(victim, per_ui):
    """Peak distortion: the eye height that the worst bit pattern leaves, at the pulse's best phase.

    At each phase the cursors are the pulse every UI over the whole record; the main cursor is the largest, and the
    worst pattern subtracts every other cursor's magnitude from it. The pulse is one bit of full swing, so a one
    sits at half the main cursor above the middle and a zero half below, and each loses half the sum: the height
    is the main cursor less the sum, for either polarity of the pulse. Returns the height and the best phase's
    sample index within the first UI.
    """
    victim = np.asarray(victim, dtype=float)
    if victim.ndim != 1 or per_ui < 1 or len(victim) < 2 * per_ui:
        raise ValueError("the pulse needs at least two UI of samples")
    if not np.all(np.isfinite(victim)):
        raise ValueError("the pulse holds a value that is not finite")
    pulse = victim if victim.max() >= -victim.min() else -victim
    whole = len(pulse) // per_ui * per_ui
    cursors = pulse[:whole].reshape(-1, per_ui)
    main = cursors.max(axis=0)
    heights = 2 * main - np.abs(cursors).sum(axis=0)
    best = int(np.argmax(heights))
    return float(heights[best]), best


def statistical_eye_from_pulses(time, victim, aggressors, ui, noise_rms, jitter_rms=JITTER_RMS, ber=1e-12,
                                phase_step=2):
    """Eye at `ber` from a victim pulse and aggressor pulses sampled on one uniform time grid.

    Each bit and each aggressor bit is +-1 with equal odds, so the sample is
    y = a0 p0/2 + sum_m a_m c_m/2 + n, with c_m the cursors of every pulse at the sampling time.
    The distribution of the sum comes from its characteristic function, prod cos(w c_m / 2), with each c_m / 2
    rounded to a voltage lattice, times that of the Gaussian noise.
    Gaussian clock jitter mixes the error probabilities of neighbouring sampling times.
    Returns height and width at `ber`, the contour and the bathtub.
    """
    step = time[1] - time[0]
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-3 * step:
        raise ValueError("the time grid must hold a whole number of samples per UI")
    polarity = 1.0 if victim.max() >= -victim.min() else -1.0
    victim = polarity * np.asarray(victim)
    aggressors = [polarity * np.asarray(pulse) for pulse in aggressors]
    peak = int(np.argmax(victim))

    # sampling times: two UI around the peak, plus the jitter's reach
    reach = int(math.ceil(8 * jitter_rms / step / phase_step)) * phase_step
    offsets = np.arange(-per_ui - reach, per_ui + reach + 1, phase_step)
    at = peak + offsets
    cursors = np.arange(-(at.min() // per_ui), (len(victim) - 1 - at.max()) // per_ui + 1)
    if cursors.size == 0:
        raise ValueError("pulse record too short for two UI around its peak")
    index = at[:, None] + per_ui * cursors[None, :]
    main = victim[at]
    terms = [np.where(cursors[None, :] == 0, 0.0, victim[index])]
    terms += [pulse[index] for pulse in aggressors]
    terms = np.concatenate(terms, axis=1)
    largest = np.abs(terms).max(axis=0)
    terms = terms[:, largest > 1e-4 * abs(victim[peak])]

    # distribution of the interference and noise, on a lattice so that no ringing reaches the tails
    spread = 0.5 * np.abs(terms).sum(axis=1).max() + 9 * noise_rms
    spread = max(spread, 1e-6 * abs(victim[peak]))
    bins = 4096
    width = 2.4 * spread / bins
    halves = np.round(terms / 2 / width) * width
    omega = 2 * np.pi * np.fft.fftfreq(bins, d=width)
    levels = (np.arange(bins) - bins // 2) * width
    if noise_rms > 0:
        edges = (np.arange(bins + 1) - bins // 2 - 0.5) * width / noise_rms
        kernel = np.diff(ndtr(edges))
        noise = np.fft.fft(np.fft.ifftshift(kernel)).real
    else:
        noise = np.ones(bins)
    cdf = np.empty((len(at), bins))
    for start in range(0, len(at), 64):
        block = slice(start, start + 64)
        spectrum = np.tile(noise, (len(at[block]), 1))
        for column in halves[block].T:
            spectrum *= np.cos(np.outer(column, omega))
        probability = np.fft.fftshift(np.fft.ifft(spectrum, axis=1).real, axes=1)
        cdf[block] = np.cumsum(np.clip(probability, 0, None), axis=1)
    cdf /= cdf[:, -1:]

    def below(row, level):
        """P(interference + noise < level) at sampling rows `row`."""
        lower = np.ceil((level - levels[0]) / width - 1e-9).astype(int) - 1
        value = cdf[row, np.clip(lower, 0, bins - 1)]
        return np.where(lower < 0, 0.0, np.where(lower >= bins - 1, 1.0, value))

    # jitter weights
    if jitter_rms > 0:
        shifts = np.arange(-reach, reach + 1, phase_step)
        weights = np.exp(-0.5 * (shifts * step / jitter_rms) ** 2)
        weights /= weights.sum()
    else:
        shifts, weights = np.array([0]), np.array([1.0])
    rows = np.nonzero(np.abs(offsets) <= per_ui)[0]
    neighbours = rows[:, None] + (shifts // phase_step)[None, :]

    def error(level):
        """P(a one reads below `level`) at each output row, over the jitter."""
        return (below(neighbours, level[:, None] - main[neighbours] / 2) * weights).sum(axis=1)

    # upper contour by bisection; the zero level is the mirror image
    low = np.full(len(rows), -main.max())
    high = np.full(len(rows), main.max())
    for _ in range(50):
        middle = (low + high) / 2
        passed = error(middle) <= ber
        low = np.where(passed, middle, low)
        high = np.where(passed, high, middle)
    upper = low
    bathtub = error(np.zeros(len(rows)))

    # height and width at the best time
    height_each = 2 * upper
    best = int(np.argmax(height_each))
    open_rows = height_each > 0
    left = right = best
    if open_rows[best]:
        while left > 0 and open_rows[left - 1]:
            left -= 1
        while right < len(rows) - 1 and open_rows[right + 1]:
            right += 1
        width_ui = (right - left + 1) * phase_step * step / ui
        centre = time[at[rows[(left + right) // 2]]]
    else:
        width_ui = 0.0
        centre = time[at[rows[best]]]
    sample_time = time[at[rows]]
    opening = (float(sample_time[left]), float(sample_time[right])) if open_rows[best] else (None, None)
    return dict(height_v=float(max(height_each[best], 0.0)), width_ui=float(min(width_ui, 1.0)),
                centre_s=float(centre), best_s=float(sample_time[best]), open_s=opening, polarity=polarity,
                main_v=float(main[rows[best]]), noise_rms_v=noise_rms, jitter_rms_s=jitter_rms, ber=ber,
                time_s=sample_time, upper_v=polarity * upper, lower_v=-polarity * upper, bathtub=bathtub)


class Link:
    """Victim wire with both neighbours, from block figures and the substrate line."""

    def __init__(self, parameters, line=None, jitter_rms=JITTER_RMS, ctle_code=7, without_termination=False):
        self.parameters = parameters
        self.line = line or channel.Line()
        self.jitter_rms = jitter_rms
        self.ctle_code = ctle_code
        self.ui = parameters.ui
        self.step = self.ui / SAMPLES_PER_UI
        self.count = WINDOW_UI * SAMPLES_PER_UI
        self.time = (np.arange(self.count) - LEAD_UI * SAMPLES_PER_UI) * self.step
        self.frequency = np.fft.rfftfreq(self.count, self.step)
        top = min(2 * parameters.driver_frequency[-1], 2 * parameters.receiver_frequency[-1], 100e9)
        self.band = self.frequency <= top
        self._terminations(without_termination)
        self._source()
        self._cache = {}

    @classmethod
    def from_parameters(cls, source, **options):
        return cls(load_parameters(source), **options)

    def without_back_termination(self):
        """The same link with the transmitter's AC back-termination taken off its pad admittance.

        The termination is a shunt at the pad, so the driver's Norton current stays as it was.
        """
        return Link(self.parameters, self.line, self.jitter_rms, self.ctle_code, without_termination=True)

    def _source(self):
        """Driver step spectrum, placed so that its short-circuit current crosses 50 % at launch_s.

        The short-circuit current is the open-circuit step through the driver's admittance. With the
        back-termination the open-circuit step creeps up over tens of nanoseconds, while the current
        steps within the edge, so the current marks the launch.
        """
        p = self.parameters
        time, value, final = settle_step(p.step_time, p.step_open)
        self.swing = final
        step = np.interp(self.time, time, value, left=0.0, right=final)
        edge = np.fft.rfft(np.diff(step, prepend=0.0))[self.band]
        spectrum = np.zeros(len(self.frequency), complex)
        spectrum[self.band] = edge * self.source_admittance
        current = np.cumsum(np.fft.irfft(spectrum, n=self.count))
        after = int(np.argmax(current >= current[-1] / 2))
        crossing = np.interp(current[-1] / 2, current[after - 1:after + 1], self.time[after - 1:after + 1])
        shift = p.launch - crossing
        self.edge_spectrum = edge * np.exp(-2j * np.pi * self.frequency[self.band] * shift)
        self.norton = self.edge_spectrum * self.source_admittance

    def _terminations(self, without_termination):
        p = self.parameters
        f = self.frequency[self.band]
        self.driver_admittance = 1 / interpolate_complex(f, p.driver_frequency, p.driver_impedance)
        self.receiver_admittance = 1 / interpolate_complex(f, p.receiver_frequency, p.input_impedance)
        self.source_admittance = self.driver_admittance
        if without_termination:
            termination = 1 / (BACK_TERMINATION_OHM + 1 / (2j * np.pi * np.maximum(f, 1.0) * BACK_TERMINATION_F))
            self.driver_admittance = self.driver_admittance - termination

        # the line's own pads hold the pad total less io_esd, which the receiver figures include
        pads = dataclasses.replace(self.line, pad_capacitance=self.line.pad_capacitance - p.io_esd)
        if pads.pad_capacitance < 0:
            raise ValueError("io_esd capacitance exceeds the pad total")
        grid = np.maximum(f, self.frequency[1] * 1e-3)
        network = channel.target_network(pads, skrf.Frequency.from_f(grid, unit="hz"))
        self.channel_admittance = skrf.network.s2y(network.s, z0=channel.PORT_IMPEDANCE)

    def transimpedance(self, code, node="slicer"):
        """Pad current to the slicer input, or with node "ctle" to the CTLE output, on the link's band."""
        p = self.parameters
        table = {"slicer": p.transimpedance, "ctle": p.transimpedance_ctle}[node]
        return interpolate_complex(self.frequency[self.band], p.receiver_frequency, table[code], taper=True)

    def pad_currents(self):
        """Victim pad current into the receiver per ampere of each driver's Norton current (left, victim, right)."""
        admittance = self.channel_admittance.copy()
        index = np.arange(3)
        admittance[:, index, index] += self.driver_admittance[:, None]
        admittance[:, index + 3, index + 3] += self.receiver_admittance[:, None]
        far_victim = np.linalg.inv(admittance)[:, 4, :3]
        return far_victim * self.receiver_admittance[:, None]

    def pulse(self, code=None, node="slicer"):
        """Slicer-input response of one UI pulse on each line: time, victim, left, right.

        With node "ctle" the response is at the CTLE output, rx_s2d's input, instead."""
        code = self.ctle_code if code is None else code
        key = ("pulse", code, node)
        if key not in self._cache:
            spectrum = np.zeros((len(self.frequency), 3), complex)
            spectrum[self.band] = (self.pad_currents() * (self.norton * self.transimpedance(code, node))[:, None])
            derivative = np.fft.irfft(spectrum, n=self.count, axis=0)
            step = np.cumsum(derivative, axis=0)
            pulse = step - np.roll(step, SAMPLES_PER_UI, axis=0)
            pulse[:SAMPLES_PER_UI] = step[:SAMPLES_PER_UI]
            self._cache[key] = (self.time, pulse[:, 1], pulse[:, 0], pulse[:, 2])
        return self._cache[key]

    def noise_rms(self, code=None):
        """Slicer-input noise, the input-referred current density through the transimpedance."""
        p = self.parameters
        code = self.ctle_code if code is None else code
        density = (p.noise_density * np.abs(p.transimpedance[code])) ** 2
        return float(np.sqrt(np.trapezoid(density, p.receiver_frequency)))

    def statistical_eye(self, code=None, toggling=True, ber=1e-12):
        code = self.ctle_code if code is None else code
        key = ("eye", code, toggling, ber)
        if key not in self._cache:
            time, victim, left, right = self.pulse(code)
            aggressors = [left, right] if toggling else []
            self._cache[key] = statistical_eye_from_pulses(time, victim, aggressors, self.ui, self.noise_rms(code),
                                                           self.jitter_rms, ber)
        return self._cache[key]

    def xtalk_penalty_pct(self, code=None, ber=1e-12):
        """Eye height lost to toggling neighbours at `ber`, in % of the quiet eye."""
        quiet = self.statistical_eye(code, toggling=False, ber=ber)["height_v"]
        toggling = self.statistical_eye(code, toggling=True, ber=ber)["height_v"]
        if quiet <= 0:
            return 100.0
        return 100 * (quiet - toggling) / quiet

    def after_ctle(self, code, frequency):
        """rx_s2d's own frequency shape at a code, its gain taken out: the slicer input over the CTLE output,
        divided by the small-signal gain of the transfer.

        Above the receiver's last frequency it is held, as interpolate_complex holds it; there it is near 0.002
        of its value at DC in the block simulations, and only the transfer's harmonics of the sharpest edges reach it.
        """
        p = self.parameters
        ratio = p.transimpedance[code] / p.transimpedance_ctle[code] / p.s2d_gain[code]
        return interpolate_complex(frequency, p.receiver_frequency, ratio)

    def through_s2d(self, code, swing, step):
        """Slicer input from the CTLE output's swing about its quiescent level, sampled every `step` seconds.

        The swing goes through rx_s2d's static transfer, relative to its value at the quiescent level, and then
        through rx_s2d's own frequency shape. That shape lags by about 30 degrees at the data's 1 GHz Nyquist
        frequency at tt and falls by 3 dB near 4 GHz, not far enough above the data for the transfer to be applied to
        the slicer waveform itself. The swing must end near zero, since the shape is applied as a circular
        convolution.
        """
        p = self.parameters
        shaped = p.transfer.deviation(p.quiescent[code], swing)
        count = scipy.fft.next_fast_len(len(shaped) + LEAD_UI * SAMPLES_PER_UI)
        shape = self.after_ctle(code, np.fft.rfftfreq(count, step))
        return np.fft.irfft(np.fft.rfft(shaped, count) * shape, count)[:len(shaped)]

    def replay(self, code, victim_bits, left_bits, right_bits, start_s=0.0, history=None, offset=True,
               linear=False):
        """Noiseless slicer input for exact bit sequences, the first bit launched by the ck1g edge at start_s.

        Bits before the first are `history` (a dict of arrays per line, or None to repeat each
        sequence once, as a periodic pattern does). The waveform forms at the CTLE output and goes through
        rx_s2d's static transfer and frequency shape (through_s2d), so the largest swings compress as in the
        chain; with linear True it is the linear slicer waveform that the statistical eye sees. The chain's
        offset is added unless offset is False.
        """
        time, *pulses = self.pulse(code, "slicer" if linear else "ctle")
        sequences = [np.asarray(bits, dtype=np.uint8) for bits in (victim_bits, left_bits, right_bits)]
        lengths = {len(bits) for bits in sequences}
        if len(lengths) != 1 or 0 in lengths:
            raise ValueError("victim and neighbour sequences must have one common, non-zero length")
        if any(np.any(bits > 1) for bits in sequences):
            raise ValueError("bits must be 0 or 1")
        length = lengths.pop()
        names = ("victim", "left", "right")
        before = [bits if history is None else np.asarray(history[name], dtype=np.uint8)
                  for bits, name in zip(sequences, names)]
        lead = {len(bits) for bits in before}
        if len(lead) != 1:
            raise ValueError("history sequences must share one length")
        lead = lead.pop()

        total = (lead + length) * SAMPLES_PER_UI + len(time)
        waveform = np.zeros(total)
        for bits, prior, pulse in zip(sequences, before, pulses):
            symbols = np.concatenate([prior, bits]).astype(float) - 0.5
            impulses = np.zeros(total - len(time) + 1)
            impulses[::SAMPLES_PER_UI][:len(symbols)] = symbols
            waveform += fftconvolve(impulses, pulse)[:total]
        if not linear:
            waveform = self.through_s2d(code, waveform, self.step)
        if offset:
            waveform += self.parameters.receiver_offset
        stamps = start_s + (np.arange(total) - lead * SAMPLES_PER_UI) * self.step + time[0]
        keep = (stamps >= start_s) & (stamps <= start_s + (length + 8) * self.ui)
        return stamps[keep], waveform[keep]

    def eye_centre(self, code=None):
        """Victim eye centre, seconds after the ck1g edge that launches the bit."""
        return self.statistical_eye(code, toggling=True)["centre_s"]

    def clock_rise(self, delay_code):
        p = self.parameters
        if not p.delay_codes[0] <= delay_code <= p.delay_codes[-1]:
            raise ValueError(f"delay code {delay_code} outside {p.delay_codes[0]:g} to {p.delay_codes[-1]:g}")
        return float(np.interp(delay_code, p.delay_codes, p.clock_rise))

    def sampling_phase(self, delay_code, code=None):
        """Even slicer's clock against the victim eye centre, in seconds.

        Even bits start on ck1g rising edges, one clock period (2 UI) apart, so the phase is taken
        modulo 2 UI, with the wrap placed so that the middle delay code lies within +-1 UI and the
        phase rises with the code.
        """
        p = self.parameters
        period = 2 * self.ui
        centre = self.eye_centre(code)
        middle = np.interp((p.delay_codes[0] + p.delay_codes[-1]) / 2, p.delay_codes, p.clock_rise) - centre
        turns = np.floor((middle + self.ui) / period)
        return self.clock_rise(delay_code) - centre - turns * period

    def slicer_threshold(self, trim):
        """Slicer threshold against its trim code: the fitted step about code 32, the 31 to 32 step as measured."""
        p = self.parameters
        trim = np.asarray(trim)
        at_32 = np.interp(32, p.trim_codes, p.trim_offsets)
        at_31 = np.interp(31, p.trim_codes, p.trim_offsets)
        carry_error = (at_31 - at_32) - p.trim_step
        return at_32 - (trim - 32) * p.trim_step + np.where(trim <= 31, carry_error, 0.0)

    def budget(self, code=None, ber=1e-12):
        """Link budget of the victim at `ber`."""
        code = self.ctle_code if code is None else code
        p = self.parameters
        f = self.frequency[self.band]
        at_ghz = int(np.argmin(np.abs(f - 1e9)))
        line = channel.crosstalk(channel.target_network(self.line, skrf.Frequency(1e9, 1e9, 1, unit="hz")), 1e9)
        currents = self.pad_currents()
        to_pad = np.abs(currents[:, 1])
        zt = self.transimpedance(code)
        time, victim, left, right = self.pulse(code)
        quiet = self.statistical_eye(code, toggling=False, ber=ber)
        toggling = self.statistical_eye(code, toggling=True, ber=ber)
        peak = int(np.argmax(np.abs(victim)))
        cursor_index = peak + SAMPLES_PER_UI * np.arange(-(peak // SAMPLES_PER_UI),
                                                          (len(victim) - 1 - peak) // SAMPLES_PER_UI + 1)
        isi = np.abs(victim[cursor_index]).sum() - abs(victim[peak])
        worst_case, _ = worst_case_eye(victim, SAMPLES_PER_UI)
        crosstalk = np.abs(left[cursor_index]).sum() + np.abs(right[cursor_index]).sum()
        noise = self.noise_rms(code)
        return {
            "corner": p.corner, "ctle_code": code, "ber": ber, "made_by": p.made_by,
            "channel_s21_db_1ghz": line["s21_db"], "channel_fext_db_1ghz": line["fext_db"],
            "channel_next_db_1ghz": line["next_db"],
            "driver_swing_v": self.swing,
            "signal_current_dc_a": 0.5 * self.swing * abs(currents[0, 1] * self.source_admittance[0]),
            "source_to_pad_loss_db_1ghz": 20 * np.log10(to_pad[at_ghz] / to_pad[0]),
            "transimpedance_dc_ohm": abs(zt[0]), "transimpedance_1ghz_ohm": abs(zt[at_ghz]),
            "receiver_boost_db_1ghz": 20 * np.log10(abs(zt[at_ghz]) / abs(zt[0])),
            "pulse_peak_v": abs(victim[peak]), "isi_sum_v": isi, "crosstalk_sum_v": crosstalk,
            "worst_case_height_v": worst_case,
            "noise_rms_v": noise, "noise_input_rms_a": noise / abs(zt[0]),
            "jitter_rms_s": self.jitter_rms, "receiver_offset_v": p.receiver_offset,
            "quiet_height_v": quiet["height_v"], "quiet_width_ui": quiet["width_ui"],
            "toggling_height_v": toggling["height_v"], "toggling_width_ui": toggling["width_ui"],
            "xtalk_penalty_pct": self.xtalk_penalty_pct(code, ber),
            "margin_v": toggling["height_v"] / 2 - abs(p.receiver_offset),
        }
