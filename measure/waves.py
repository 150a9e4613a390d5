# ngspice wrdata reading and edges
import numpy as np


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: empty or has no vector names")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(f) for f in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def crossings(time, value, level, direction=+1):
    """Interpolated times where value crosses level upward (+1) or downward (-1)."""
    above = np.asarray(value) > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Value at the given times, linearly interpolated."""
    at = np.asarray(at)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError("sample time outside the simulated span")
    return np.interp(at, time, value)
