# PRBS7 and gearbox order
import numpy as np

PERIOD = 127


# Primitive polynomials of degree 7 as recurrence taps: b[n] is the xor of b[n - tap]
POLYNOMIALS = {
    "x7+x6+1": (6, 7),
    "x7+x3+1": (3, 7),
    "x7+x4+1": (4, 7),
}


def prbs7(count, seed=0x7F, polynomial="x7+x6+1"):
    """Bits of a degree-7 PRBS, starting with the seed's bits (bit 6 first).

    The default x^7 + x^6 + 1 gives b[n] = b[n-6] xor b[n-7].
    """
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    if polynomial not in POLYNOMIALS:
        raise ValueError(f"unknown PRBS7 polynomial {polynomial}")
    taps = POLYNOMIALS[polynomial]
    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < count:
        bit = 0
        for tap in taps:
            bit ^= bits[-tap]
        bits.append(bit)
    return np.array(bits[:count], dtype=np.uint8)


def pack_words(bits, width=16):
    """Pack a serial stream into words, bit 0 of each word first on the wire."""
    bits = np.asarray(bits, dtype=np.uint8)
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits do not fill {width}-bit words")
    weights = 1 << np.arange(width, dtype=np.uint64)
    return [int(w) for w in (bits.reshape(-1, width).astype(np.uint64) * weights).sum(axis=1)]


def gearbox_bytes(words):
    """Split 16-bit words into the serializer's 8-bit words, low byte first, as the transmit gearbox does."""
    out = []
    for word in words:
        if not 0 <= word < 1 << 16:
            raise ValueError(f"word {word} is not 16 bits")
        out += [word & 0xFF, word >> 8]
    return out


def serial_from_bytes(byte_words):
    """Bits on the wire from 8-bit words, bit 0 (input d0) first."""
    return np.array([(b >> i) & 1 for b in byte_words for i in range(8)], dtype=np.uint8)


def self_sync_errors(bits):
    """Count PRBS7 checker errors: recurrence misses, and every run of more than 7 equal bits."""
    bits = np.asarray(bits, dtype=np.uint8)
    misses = int(np.count_nonzero(bits[7:] != (bits[1:-6] ^ bits[:-7])))
    runs, run = 0, 1
    for a, b in zip(bits[:-1], bits[1:]):
        run = run + 1 if a == b else 1
        if run == 8:
            runs += 1
    return misses + runs
