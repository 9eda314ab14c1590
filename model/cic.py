"""The decimator's sinc3 CIC, register for register as in the RTL."""

import numpy as np

RATIO = 64
WIDTH = 19
MASK = (1 << WIDTH) - 1
FULL_SCALE = RATIO ** 3
SPAN = 3 * (RATIO - 1) + 1


def as_bits(bits):
    """The bitstream as an integer array of 0 and 1, or ValueError."""
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, not of shape {array.shape}")
    if array.dtype == bool:
        return array.astype(np.int64)
    if array.size and not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"bits of type {array.dtype}")
    if array.size and not np.all((array == 0) | (array == 1)):
        bad = int(np.flatnonzero((array != 0) & (array != 1))[0])
        raise ValueError(f"bit {bad} is {array[bad]!r}, not 0 or 1")
    return array.astype(np.int64)


def running_sum(values):
    """Register that adds its input on every cycle, starting from zero: one cycle of delay."""
    return np.concatenate(([0], np.cumsum(values[:-1]))) & MASK


def decimate(bits):
    """Words in order, from the bits taken after reset is released.

    bits[0] is the bit decided at the last rising edge of clk_dig with reset asserted. A word
    comes out every 64 bits, the first after bits[63]. Word m (from 0) depends on bits
    64 m - 129 to 64 m + 60, so the first three words still hold the reset state.
    """
    samples = as_bits(bits)
    count = len(samples) // RATIO
    if count == 0:
        return np.zeros(0, dtype=np.int64)

    # Integrators; index k holds each register after k clock edges
    first = np.concatenate(([0], np.cumsum(samples))) & MASK
    second = running_sum(first)
    third = running_sum(second)

    # Combs on the value ahead of every 64th edge
    taken = third[RATIO * np.arange(1, count + 1) - 1]
    words = taken
    for _ in range(3):
        words = (words - np.concatenate(([0], words[:-1]))) & MASK
    return words


def span(index):
    """First and last bit (inclusive) that word `index` depends on."""
    last = RATIO * (index + 1) - 4
    return last - SPAN + 1, last


def full_words(bits_count):
    """Indices of the words whose whole span lies inside a stream of bits_count bits."""
    return [m for m in range(bits_count // RATIO) if span(m)[0] >= 0]


def to_unit(word):
    """A word on the modulator's scale, -1 to +1."""
    return 2 * word / FULL_SCALE - 1
