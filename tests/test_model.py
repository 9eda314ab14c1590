"""Known answers of the loop model and its spectrum routine."""

import json
import os
import unittest

import numpy as np

from measure.spectrum import SpectrumError, sndr
from model.loop import Amplifier, ideal_parameters, pulse_areas, simulate
from model.parameters import ParameterError, checked, fit_references, from_blocks
from model.spectrum import sine, tone

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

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


def figures():
    """Block-run figures typed in from a tt block run, rounded."""
    with open(os.path.join(CASES, "model_figures.json")) as handle:
        return json.load(handle)


def dc_mean(p, level=0.25, cycles=16384):
    bits = simulate(p, np.full(cycles, level), noise=False)["bits"]
    return np.mean(2.0 * bits[512:] - 1)


class Excursion(unittest.TestCase):

    def test_halving_bandwidth_doubles_the_excursion_term(self):
        # References fitted to the same pulse areas each time, so the DAC's own share of
        # the excursion stays in the area and what is left acts on Rin and the T network
        values = checked(figures())
        terms = []
        reference = dc_mean(fit_references(ideal_parameters(), values))
        for bandwidth in (6.6e6, 3.3e6):
            p = ideal_parameters(ota1=Amplifier(gain=733, bandwidth_hz=bandwidth))
            terms.append(dc_mean(fit_references(p, values)) - reference)
        self.assertLess(terms[0], -0.0005)
        self.assertLess(terms[1], terms[0])
        self.assertGreater(terms[1] / terms[0], 1.6)
        self.assertLess(terms[1] / terms[0], 2.4)

    def test_source_and_t_network_pull_the_mean_down(self):
        values = checked(figures())
        plain = dc_mean(fit_references(ideal_parameters(resonator=False), values))
        with_t = dc_mean(fit_references(ideal_parameters(), values))
        with_source = dc_mean(fit_references(ideal_parameters(rsource=1e3), values))
        self.assertLess(with_t, plain)
        self.assertLess(with_source - with_t, -0.0003)


class BlockFigures(unittest.TestCase):

    def test_typed_figures_give_parameters(self):
        p = from_blocks(figures(), vcm=0.45)
        self.assertAlmostEqual(p.ota1.high, 2 * (0.45 - 0.027), places=6)
        self.assertAlmostEqual(p.rsource, 1e3)

    def test_missing_figure_fails(self):
        values = figures()
        del values["ota2_ugb_hz"]
        with self.assertRaises(ParameterError):
            from_blocks(values, vcm=0.45)

    def test_garbled_figure_fails(self):
        for garbage in (float("nan"), "1.2e6", None, 1e12, -5e6):
            values = figures()
            values["ota1_ugb_hz"] = garbage
            with self.assertRaises(ParameterError):
                from_blocks(values, vcm=0.45)

    def test_no_output_range_fails(self):
        values = figures()
        values["ota1_out_high_v"] = 0.40
        with self.assertRaises(ParameterError):
            from_blocks(values, vcm=0.45)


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
