"""Coherent test tones for the model's spectra."""

import numpy as np


def tone(cycles, frequency_hz, sample_rate):
    """Bin of the odd-numbered coherent tone nearest frequency_hz, and the tone's frequency."""
    bin_index = int(round(frequency_hz * cycles / sample_rate))
    if bin_index % 2 == 0:
        bin_index += 1
    return bin_index, bin_index * sample_rate / cycles


def sine(cycles, bin_index, amplitude):
    """A coherent sine of the given amplitude, one sample a period."""
    n = np.arange(cycles)
    return amplitude * np.sin(2 * np.pi * bin_index * n / cycles)
