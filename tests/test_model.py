"""Known answers of the loop model and its spectrum routine."""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.loop import Amplifier, ideal_parameters, pulse_areas, simulate
from model.spectrum import SpectrumError, sine, sndr, tone

SAMPLE_RATE = 1.28e6
CYCLES = 65536
BAND_BINS = int(10e3 * CYCLES / SAMPLE_RATE)


def second_order_error_feedback(inputs):
    """Discrete-time loop with NTF = (1 - 1/z)^2 exactly, bits of +-1."""
    bits = np.zeros(len(inputs))
    last = before = 0.0
    for n, u in enumerate(inputs):
        y = u - 2 * last + before
        bit = 1.0 if y >= 0 else -1.0
        before, last = last, bit - y
        bits[n] = bit
    return bits


class IdealLoop(unittest.TestCase):

    def test_sqnr_of_second_order_loop(self):
        # With k1 = 2 and k2 = 2.7 the continuous-time loop without its resonator is the
        # impulse-invariant twin of (1 - 1/z)^2, which gives about 70 dB at -6 dBFS
        bin_index, _ = tone(CYCLES, 2500, SAMPLE_RATE)
        inputs = sine(CYCLES, bin_index, 0.5)
        reference = sndr(second_order_error_feedback(inputs), bin_index, BAND_BINS)[2]
        bits = simulate(ideal_parameters(resonator=False), inputs, noise=False)["bits"]
        measured = sndr(2.0 * bits - 1, bin_index, BAND_BINS)[2]
        self.assertGreater(reference, 68)
        self.assertLess(reference, 73)
        self.assertAlmostEqual(measured, reference, delta=1.0)

    def test_dc_input_gives_its_mean(self):
        for level in (0.25, -0.4):
            bits = simulate(ideal_parameters(), np.full(8192, level), noise=False)["bits"]
            self.assertAlmostEqual(np.mean(2.0 * bits[256:] - 1), level, delta=0.003)

    def test_ideal_pulse_area(self):
        # 0.7 V across 280k for half a period
        areas = pulse_areas(ideal_parameters(), 1)
        self.assertAlmostEqual(areas[(1, 1)], 0.7 * 0.5 * 781.25e-9 / 280e3, delta=1e-16)
        self.assertAlmostEqual(areas[(0, 0)], -areas[(1, 1)], delta=1e-16)


class Spectrum(unittest.TestCase):

    def test_sine_in_white_noise(self):
        rng = np.random.default_rng(3)
        bin_index, _ = tone(CYCLES, 2500, SAMPLE_RATE)
        amplitude, sigma = 0.5, 1e-3
        samples = sine(CYCLES, bin_index, amplitude) + sigma * rng.standard_normal(CYCLES)
        # white noise spreads sigma^2 evenly over N/2 bins, of which the band keeps
        # BAND_BINS less the DC and signal bins
        kept = BAND_BINS - 3 - 7 + 1
        expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * kept / (CYCLES / 2)))
        self.assertAlmostEqual(sndr(samples, bin_index, BAND_BINS)[2], expected, delta=0.5)
        louder = sine(CYCLES, bin_index, 2 * amplitude) + sigma * rng.standard_normal(CYCLES)
        self.assertAlmostEqual(sndr(louder, bin_index, BAND_BINS)[2], expected + 6.02, delta=0.5)

    def test_tone_outside_band_fails(self):
        samples = sine(CYCLES, 1001, 0.5)
        with self.assertRaises(SpectrumError):
            sndr(samples, 1001, BAND_BINS)

    def test_garbled_record_fails(self):
        samples = sine(CYCLES, 127, 0.5)
        samples[10] = np.nan
        with self.assertRaises(SpectrumError):
            sndr(samples, 127, BAND_BINS)


if __name__ == "__main__":
    unittest.main()
