# Delay line code ramp
import numpy as np

from measure import waves


def ramp_codes(top=127):
    """Codes of the ramp in order: 0 up to top and back down to 0."""
    return list(range(top + 1)) + list(range(top - 1, -1, -1))


def match_edges(inputs, outputs, period):
    """Pair input and output rising edges; return the pairs, the lost and the added edges.

    The line starts empty, so the first output edge belongs to the first input edge. Each later
    input edge expects its output within half a period of the last delay. An input edge with no
    output there is lost; an output edge that is not the one nearest to where it was expected is
    added. Lost and added edges are counted apart, so one of each does not cancel.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 2:
        raise ValueError("fewer than two input edges")
    if len(outputs) == 0:
        return np.zeros((0, 2)), len(inputs), 0
    delay = outputs[0] - inputs[0]
    pairs, lost, added, next_output = [], 0, 0, 0
    for edge in inputs:
        expected = edge + delay
        while next_output < len(outputs) and outputs[next_output] < expected - period / 2:
            added += 1
            next_output += 1
        window = []
        while next_output < len(outputs) and outputs[next_output] < expected + period / 2:
            window.append(outputs[next_output])
            next_output += 1
        if not window:
            lost += 1
            continue
        nearest = min(window, key=lambda time: abs(time - expected))
        added += len(window) - 1
        pairs.append((edge, nearest))
        delay = nearest - edge
    added += len(outputs) - next_output
    return np.array(pairs).reshape(-1, 2), lost, added


def code_intervals(time, code, shortest):
    """(code, start, end) of each stretch of constant code lasting at least shortest."""
    code = np.rint(np.asarray(code)).astype(int)
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(code) - 1]))
    intervals = []
    for first, last in zip(starts, ends):
        if time[last] - time[first] >= shortest:
            intervals.append((int(code[first]), float(time[first]), float(time[last])))
    return intervals


def settled_delays(pairs, start, end, guard):
    """Delays of the pairs that enter at least guard after start and leave before end."""
    inside = (pairs[:, 0] >= start + guard) & (pairs[:, 1] < end)
    return pairs[inside, 1] - pairs[inside, 0], pairs[inside]


def ramp_table(time, code, pairs, guard, top=127, shortest=0.5e-9, last_input=None):
    """Delays of the way up, code by code, and of code 0 held after the way down.

    Each delay is that of the last pair that enters at least guard after its code's start and
    leaves before its end. The way down moves faster than a delay and is not read. An interval
    ends at last_input, the clock's last input edge, if that comes first: the last edge has no
    edge after it and leaves the line later than a running clock's edge. Returns the delays
    (top + 2 of them), the settled spread (largest minus smallest settled delay in any one
    interval read) and the pairs used.
    """
    intervals = code_intervals(time, code, shortest)
    if last_input is not None:
        intervals = [(value, start, min(end, last_input)) for value, start, end in intervals]
    found = [interval[0] for interval in intervals]
    if found != ramp_codes(top):
        raise ValueError(f"code sequence is not the ramp 0..{top}..0: {found[:8]}... ({len(found)} stretches)")
    delays, spread, used = [], 0.0, []
    for value, start, end in intervals[:top + 1] + intervals[-1:]:
        settled, chosen = settled_delays(pairs, start, end, guard)
        if len(settled) == 0:
            raise ValueError(f"no settled edge at code {value} ({start:.4g} s to {end:.4g} s)")
        delays.append(settled[-1])
        used.append(chosen[-1])
        spread = max(spread, float(settled.max() - settled.min()))
    return np.array(delays), spread, np.array(used)


def figures(data, guard=0.6e-9, top=127):
    """Every deskew figure from the ramp waves (a dict of time, ck_tree, ckb_tree, ck_d, ckb_d, code, supply)."""
    time = data["time"]
    half = float(np.median(data["supply"])) / 2
    edges = {name: waves.crossings(time, data[name], half, +1) for name in ("ck_tree", "ckb_tree", "ck_d", "ckb_d")}
    falls = {name: waves.crossings(time, data[name], half, -1) for name in ("ck_d", "ckb_d")}
    intervals = np.diff(edges["ck_tree"])
    if len(intervals) < 2:
        raise ValueError("the input clock did not run")
    period = float(np.median(intervals))
    if np.any(np.abs(intervals - period) > 0.1 * period) or np.any(np.abs(np.diff(edges["ckb_tree"]) - period) > 0.1 * period):
        raise ValueError("the input clock is not periodic")

    result, tables = {}, {}
    for phase, source, output in (("ck", "ck_tree", "ck_d"), ("ckb", "ckb_tree", "ckb_d")):
        pairs, lost, added = match_edges(edges[source], edges[output], period)
        result[f"lost_edges_{phase}"] = lost
        result[f"added_edges_{phase}"] = added
        result[f"input_edges_{phase}"] = len(edges[source])
        tables[phase] = ramp_table(time, data["code"], pairs, guard, top, last_input=edges[source][-1])

    steps, ranges, difference, spread = [], [], 0.0, 0.0
    for phase in ("ck", "ckb"):
        delays, phase_spread, _ = tables[phase]
        spread = max(spread, phase_spread)
        up, back = delays[:top + 1], delays[top + 1]
        steps.append(np.diff(up))
        ranges.append(up[-1] - up[0])
        difference = max(difference, float(abs(back - up[0])))
        result[f"delay_{phase}_up"] = up
    steps = np.concatenate(steps)
    result["range"] = float(min(ranges))
    result["max_step"] = float(steps.max())
    result["min_step"] = float(steps.min())
    result["return_difference"] = difference
    result["settled_spread"] = spread

    # duty and skew at the edges used
    used = tables["ck"][2][:, 1]
    duty, skew = [], []
    for rise in used:
        later = falls["ck_d"][falls["ck_d"] > rise]
        if len(later) == 0:
            raise ValueError("no ck_d falling edge after a measured rising edge")
        duty.append((later[0] - rise) / period)
        skew.append(falls["ckb_d"][np.argmin(np.abs(falls["ckb_d"] - rise))] - rise)
    result["duty_min"] = float(min(duty))
    result["duty_max"] = float(max(duty))
    result["skew_max"] = float(np.max(np.abs(skew)))
    result["period"] = period
    return result
