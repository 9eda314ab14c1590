"""The decimator's sinc3 CIC at either ratio, register for register as in the RTL."""

import numpy as np

RATIOS = (64, 128)
RATIO = 64
WIDTH = 22
MASK = (1 << WIDTH) - 1
ORDER = 3
FULL_SCALE = RATIO ** ORDER


def check_ratio(ratio):
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio!r} is not one of {RATIOS}")
    return ratio


def full_scale(ratio=RATIO):
    """The word for all ones: 2^18 at ratio 64, 2^21 at ratio 128."""
    return check_ratio(ratio) ** ORDER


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


def decimate(bits, ratio=RATIO):
    """Words in order, from the bits taken after reset is released.

    bits[0] is the bit decided at the last rising edge of clk_dig with reset asserted. A word
    comes out every `ratio` bits, the first after bits[ratio - 1]. Word m (from 0) depends on
    the bits that span(m, ratio) gives, so the first three words still hold the reset state.
    """
    check_ratio(ratio)
    samples = as_bits(bits)
    count = len(samples) // ratio
    if count == 0:
        return np.zeros(0, dtype=np.int64)

    # Integrators; index k holds each register after k clock edges
    first = np.concatenate(([0], np.cumsum(samples))) & MASK
    second = running_sum(first)
    third = running_sum(second)

    # Combs on the value ahead of every ratio-th edge
    words = third[ratio * np.arange(1, count + 1) - 1]
    for _ in range(ORDER):
        words = (words - np.concatenate(([0], words[:-1]))) & MASK
    return words


def span(index, ratio=RATIO):
    """First and last bit (inclusive) that word `index` depends on."""
    check_ratio(ratio)
    last = ratio * (index + 1) - 4
    return last - ORDER * (ratio - 1), last


def full_words(bits_count, ratio=RATIO):
    """Indices of the words whose whole span lies inside a stream of bits_count bits."""
    return [m for m in range(bits_count // ratio) if span(m, ratio)[0] >= 0]


def to_unit(word, ratio=RATIO):
    """A word on the modulator's scale, -1 to +1."""
    return 2 * word / full_scale(ratio) - 1
