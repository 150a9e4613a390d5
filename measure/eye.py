# Eye at the slicer input
import numpy as np


def eye_opening(time, value, bits, ui, t_first, count, skip_range, phases=100, polarity=+1):
    """Inner eye of a waveform carrying a known bit sequence.

    Bit bits[k + skip] occupies about [t_first + k*ui, t_first + (k+1)*ui) for k in 0..count-1, with skip and the
    sampling phase found by correlation. Returns height (unit of value), width in UI, the time of the open region's
    middle, and skip.
    """
    bits = np.asarray(bits, dtype=float)
    if t_first < time[0] or t_first + (count + 1) * ui > time[-1]:
        raise ValueError("eye window outside the simulated span")
    symbols = 2 * bits - 1
    offsets = np.arange(phases) * ui / phases
    grid = t_first + np.arange(count + 1)[:, None] * ui + offsets[None, :]
    samples = np.interp(grid, time, polarity * np.asarray(value))

    # Skip and phase by correlation
    best = None
    for skip in range(skip_range[0], skip_range[1] + 1):
        index = np.arange(count) + skip
        if index.min() < 0 or index.max() >= len(bits):
            continue
        score = symbols[index] @ samples[:count]
        phase = int(np.argmax(score))
        if best is None or score[phase] > best[0]:
            best = (score[phase], skip, phase)
    if best is None:
        raise ValueError("no skip fits the bit sequence")
    _, skip, phase = best
    strength = best[0] / np.abs(samples[:count, phase] - samples[:count, phase].mean()).sum()
    if strength < 0.5:
        raise ValueError(f"waveform does not follow the bits in this polarity (correlation {strength:.2f})")

    # Opening over two UI around that phase
    shifts = np.arange(-phases, phases)
    opening = np.empty(len(shifts))
    labels_all = bits[np.arange(count) + skip]
    for n, shift in enumerate(shifts):
        column = phase + shift
        rows = np.arange(count) + column // phases
        valid = (rows >= 0) & (rows <= count)
        values = samples[rows[valid], column % phases]
        labels = labels_all[valid]
        ones, zeros = values[labels == 1], values[labels == 0]
        if len(ones) == 0 or len(zeros) == 0:
            raise ValueError("bit sequence lacks ones or zeros")
        opening[n] = ones.min() - zeros.max()

    # Width of the open region holding the best phase
    centre = int(np.argmax(opening))
    height = opening[centre]
    best_time = t_first + (phase + shifts[centre]) * ui / phases
    if height <= 0:
        return height, 0.0, best_time, skip
    left = centre
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    right = centre
    while right < len(shifts) - 1 and opening[right + 1] > 0:
        right += 1
    width = min(right - left + 1, phases) / phases
    middle = phase + shifts[(left + right) // 2]
    return height, width, t_first + middle * ui / phases, skip


def sampling_offset(edges, centre, ui):
    """Time from the eye centre to the first sampling edge after it, wrapped into [-ui/2, ui/2)."""
    later = np.asarray(edges)[np.asarray(edges) > centre]
    if later.size == 0:
        raise ValueError("no sampling edge after the eye centre")
    return (later[0] - centre + ui / 2) % ui - ui / 2
