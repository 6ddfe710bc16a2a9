"""Pseudo-random bit sequences."""

import numpy as np

PRBS7_PERIOD = 127


def prbs7(n_bits, seed=0x7F) -> np.ndarray:
    """PRBS7 (x^7 + x^6 + 1) from a Fibonacci LFSR, as the bits shifted out of it.

    The state holds the next seven output bits, oldest in bit 6, so the first
    seven bits are the seed read from its top bit down.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"PRBS7 seed must be an integer, got {seed!r}")
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit state, got {seed:#x}")
    if isinstance(n_bits, bool) or not isinstance(n_bits, (int, np.integer)) or n_bits < 0:
        raise ValueError(f"n_bits must be a non-negative integer, got {n_bits!r}")

    bits = np.empty(n_bits, dtype=np.uint8)
    state = int(seed)
    for index in range(n_bits):
        out = (state >> 6) & 1
        feedback = out ^ ((state >> 5) & 1)
        bits[index] = out
        state = ((state << 1) | feedback) & 0x7F
    return bits
