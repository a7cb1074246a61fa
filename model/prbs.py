"""Seeded PRBS generators (Fibonacci LFSR, new bit shifted in at bit 0 and sent)."""

import numpy as np


def _lfsr(count, seed, length, tap):
    # b[n] = b[n-length] ^ b[n-tap], for the polynomial x^length + x^tap + 1.
    # Bit i of the seed is b[-1-i], so bit 0 is the most recent bit.
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)):
        raise TypeError("seed must be an integer")
    if not 0 < seed < (1 << length):
        raise ValueError(f"seed must be a non-zero {length}-bit state")
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)):
        raise TypeError("count must be an integer")
    if count < 0:
        raise ValueError("count must not be negative")

    period = (1 << length) - 1
    todo = min(count, period) if length <= 16 else count
    bits = np.empty(length + todo, dtype=np.int8)
    bits[:length] = [(seed >> (length - 1 - i)) & 1 for i in range(length)]
    # Each block of `tap` new bits depends only on bits already written.
    for start in range(length, length + todo, tap):
        stop = min(start + tap, length + todo)
        bits[start:stop] = bits[start - length:stop - length] ^ bits[start - tap:stop - tap]
    out = bits[length:]
    if todo < count:
        out = np.resize(out, count)
    return out


def prbs7(n, seed=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1."""
    return _lfsr(n, seed, 7, 6)


def prbs15(n, seed=0x7FFF):
    """n bits of PRBS15, x^15 + x^14 + 1."""
    return _lfsr(n, seed, 15, 14)


def prbs31(n, seed=0x7FFFFFFF):
    """n bits of PRBS31, x^31 + x^28 + 1."""
    return _lfsr(n, seed, 31, 28)
