# Eye at the slicer input
import numpy as np


def eye_opening(time, value, bits, ui, t_first, count, skip_range, phases=100, polarity=+1):
    """Inner eye of a waveform carrying a known bit sequence.

    Bit bits[k + skip] occupies about [t_first + k*ui, t_first + (k+1)*ui) for k in 0..count-1, with skip and the
    sampling phase found by correlation. Returns height (unit of value), width in UI, the time of the open region's
    middle, and skip.
    """
    bits = np.asarray(bits, dtype=float)
    samples, skip, phase = _correlate(time, value, bits, ui, t_first, count, skip_range, phases, polarity)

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


def _correlate(time, value, bits, ui, t_first, count, skip_range, phases, polarity):
    """Samples on a grid of phases per UI, and the skip and phase at which they best follow the bits."""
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
    return samples, skip, phase


def bit_alignment(time, value, bits, ui, t_first, count, skip_range, phases=100, polarity=+1):
    """Time at which bit 0 would be best sampled, so that bit n is best sampled at that time plus n UI.

    The skip and phase come from the same correlation as eye_opening's.
    """
    bits = np.asarray(bits, dtype=float)
    _, skip, phase = _correlate(time, value, bits, ui, t_first, count, skip_range, phases, polarity)
    return t_first + (phase / phases - skip) * ui


def sampled_bits(edges, bit_zero, ui, first, stop):
    """Index of the bit that each sampling edge takes, for bits first to stop - 1; edges outside are dropped.

    Bit n is best sampled at bit_zero + n UI; an edge takes the bit whose best sampling time is nearest.
    """
    edges = np.asarray(edges, dtype=float)
    index = np.rint((edges - bit_zero) / ui).astype(int)
    keep = (index >= first) & (index < stop)
    return edges[keep], index[keep]


def threshold_margin(samples, labels, threshold=0.0):
    """Smaller of (lowest sampled one minus threshold) and (threshold minus highest sampled zero).

    Negative when a sample lies on the wrong side of the threshold, that is when the slicer errs.
    """
    samples = np.asarray(samples, dtype=float)
    labels = np.asarray(labels)
    if samples.ndim != 1 or samples.shape != labels.shape:
        raise ValueError("samples and labels must be equal 1-D arrays")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples are not all finite")
    if not np.all((labels == 0) | (labels == 1)):
        raise ValueError("labels are not all 0 or 1")
    ones, zeros = samples[labels == 1], samples[labels == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("samples lack ones or zeros")
    return min(ones.min() - threshold, threshold - zeros.max())


def sampling_offset(edges, centre, ui):
    """Time from the eye centre to the first sampling edge after it, wrapped into [-ui/2, ui/2)."""
    later = np.asarray(edges)[np.asarray(edges) > centre]
    if later.size == 0:
        raise ValueError("no sampling edge after the eye centre")
    return (later[0] - centre + ui / 2) % ui - ui / 2


def sampling_intervals(even_edges, odd_edges, start, period):
    """Time from each even sampling edge after start to the next odd one; each must come within a period."""
    even = np.asarray(even_edges, dtype=float)
    odd = np.asarray(odd_edges, dtype=float)
    even = even[even > start]
    if even.size < 2:
        raise ValueError(f"{even.size} even sampling edges after {start * 1e9:.2f} ns")
    after = np.searchsorted(odd, even, side="right")
    if after[-1] >= odd.size:
        even, after = even[after < odd.size], after[after < odd.size]
    if even.size < 2:
        raise ValueError("too few odd sampling edges after the even ones")
    intervals = odd[after] - even
    if np.any(intervals >= period):
        raise ValueError("an even sampling edge has no odd edge within a period")
    return intervals


def worst_interval(intervals, target):
    """The interval farthest from the target."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.size == 0:
        raise ValueError("no intervals")
    return float(intervals[np.argmax(np.abs(intervals - target))])
