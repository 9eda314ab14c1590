"""Power spectrum, SNDR and harmonics of a bitstream in the signal band."""

import numpy as np

SIGNAL_BINS = 3
DC_BINS = 3


class SpectrumError(ValueError):
    pass


def power_spectrum(samples):
    """One-sided power spectrum with a Hann window, scaled so a bin sum gives power."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise SpectrumError("need a finite record of at least 64 samples")
    window = np.hanning(len(samples))
    spectrum = np.fft.rfft((samples - np.mean(samples)) * window)
    return np.abs(spectrum) ** 2 / (np.sum(window ** 2) * len(samples) / 2)


def sndr(samples, bin_index, band_bins):
    """Signal and in-band noise-plus-distortion powers and their ratio in dB.

    The signal takes its bin and SIGNAL_BINS either side (Hann spreads a coherent tone
    over three), the band runs from DC_BINS to band_bins, and everything else in it is
    noise and distortion."""
    power = power_spectrum(samples)
    if not DC_BINS + SIGNAL_BINS < bin_index < band_bins - SIGNAL_BINS or band_bins >= len(power):
        raise SpectrumError(f"tone bin {bin_index} is not inside the band of {band_bins} bins")
    low, high = bin_index - SIGNAL_BINS, bin_index + SIGNAL_BINS + 1
    signal = np.sum(power[low:high])
    noise = np.sum(power[DC_BINS:low]) + np.sum(power[high:band_bins + 1])
    if noise <= 0 or signal <= 0:
        raise SpectrumError("no signal or no noise in the band")
    return signal, noise, 10 * np.log10(signal / noise)


def harmonic(samples, bin_index, order, band_bins, width=1):
    """Power of one harmonic of a coherent tone against the tone, in dBc; the harmonic takes
    its bin and `width` either side, and must lie inside the band."""
    power = power_spectrum(samples)
    centre = order * bin_index
    if not DC_BINS + width < centre <= band_bins - width or band_bins >= len(power):
        raise SpectrumError(f"harmonic {order} at bin {centre} is not inside the band of {band_bins} bins")
    signal = np.sum(power[bin_index - SIGNAL_BINS:bin_index + SIGNAL_BINS + 1])
    distortion = np.sum(power[centre - width:centre + width + 1])
    if signal <= 0 or distortion <= 0:
        raise SpectrumError(f"no power at the tone or at harmonic {order}")
    return 10 * np.log10(distortion / signal)
