# Neighbour edge pairings
import numpy as np

PAIRINGS = ("both rising", "both falling", "left rising, right falling", "left falling, right rising")


def edge_pairings(left, right):
    """Count the bit boundaries where both neighbours switch, by the direction of each.

    left and right are the two neighbours' bits on one common bit grid, 0 or 1 each.
    """
    left = np.asarray(left)
    right = np.asarray(right)
    if left.shape != right.shape or left.ndim != 1 or len(left) < 2:
        raise ValueError("neighbour bits must be two equal 1-D arrays of at least two bits")
    for name, bits in (("left", left), ("right", right)):
        if not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{name} neighbour bits are not all 0 or 1")
    step_left = np.diff(left.astype(int))
    step_right = np.diff(right.astype(int))
    directions = dict(zip(PAIRINGS, ((1, 1), (-1, -1), (1, -1), (-1, 1))))
    return {name: int(np.count_nonzero((step_left == a) & (step_right == b))) for name, (a, b) in directions.items()}


def missing_pairings(counts):
    """Names of the pairings that never occur."""
    return [name for name in PAIRINGS if counts.get(name, 0) == 0]
