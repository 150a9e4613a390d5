# Energy per bit from supply currents
import numpy as np


def average_power(time, current, vdd, t_from, t_to):
    """Mean power drawn from a supply; current is ngspice's i(vsource), negative when the supply delivers."""
    if t_from < time[0] or t_to > time[-1] or t_to <= t_from:
        raise ValueError("power window outside the simulated span")
    keep = (time >= t_from) & (time <= t_to)
    t = np.concatenate(([t_from], time[keep], [t_to]))
    i = np.interp(t, time, current)
    if not np.all(np.isfinite(i)):
        raise ValueError("supply current is not finite")
    return -vdd * np.trapezoid(i, t) / (t_to - t_from)


def energy_per_bit(own_watts, shared_watts, bit_rate, wires=16):
    """Energy per bit of one wire: its own blocks plus its share of the blocks that all wires share."""
    if bit_rate <= 0 or wires <= 0:
        raise ValueError("bit rate and wire count must be positive")
    return (own_watts + shared_watts / wires) / bit_rate
