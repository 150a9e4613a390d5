# Bit compare against the sent stream
import numpy as np


def align_and_count(sent, received, max_offset):
    """Find the offset (received[k] = sent[k + offset]) with fewest errors; return errors, bits compared, offset.

    Offsets from 0 to max_offset are tried and the first with the fewest errors is kept.
    """
    sent = np.asarray(sent, dtype=np.uint8)
    received = np.asarray(received, dtype=np.uint8)
    if len(received) == 0:
        raise ValueError("no bits received")
    best = None
    for offset in range(0, max_offset + 1):
        count = min(len(received), len(sent) - offset)
        if count <= 0:
            break
        errors = int(np.count_nonzero(received[:count] != sent[offset:offset + count]))
        if best is None or errors < best[0]:
            best = (errors, count, offset)
    if best is None:
        raise ValueError("sent stream shorter than the offset range")
    return best


def words_to_bits(words, width=8):
    """Serial bits from received words, bit 0 first."""
    return np.array([(w >> i) & 1 for w in words for i in range(width)], dtype=np.uint8)
