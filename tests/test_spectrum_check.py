"""Known answers of the model's record range and the transistor record's reading."""

import contextlib
import io
import json
import os
import shutil
import tempfile
import unittest

import numpy as np

from measure.spectrum import sndr
from model.loop import ideal_parameters
from model.spectrum_check import (BAND_BINS, RECORD, TONE_BIN, CheckError, corner_parameters, main,
                                  model_range, placement, record_figures, record_input,
                                  transistor_record)
from test_model import second_order_error_feedback

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write_run(folder, bits, **changes):
    """bits.npy and a post.log with the figures of those bits, some replaced by changes."""
    os.makedirs(folder, exist_ok=True)
    np.save(os.path.join(folder, "bits.npy"), bits)
    printed = dict(zip(("sndr_db", "hd2_dbc", "hd3_dbc"), record_figures(bits)))
    printed.update(changes)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write("mean = 0.00000\n")
        for name, value in printed.items():
            handle.write(f"{name} = {value:.2f}\n" if isinstance(value, float) else f"{name} = {value}\n")


class IdealRange(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.result = model_range(ideal_parameters(), records=20)

    def test_tone_at_minus_six_dbfs(self):
        signal = sndr(self.result["bits"][0], TONE_BIN, BAND_BINS)[0]
        self.assertAlmostEqual(10 * np.log10(signal / 0.5), -6.0, delta=0.05)

    def test_range_of_ideal_loop(self):
        # The ideal loop's records give 72.1 / 74.5 / 77.5 dB at 5 / 50 / 95 %
        low, middle, high = self.result["points"]["sndr_db"]
        self.assertEqual(self.result["distinct"], 20)
        self.assertLess(low, middle)
        self.assertLess(middle, high)
        self.assertGreater(low, 70)
        self.assertLess(high, 80)
        self.assertGreater(high - low, 2)

    def test_range_is_reproducible(self):
        again = model_range(ideal_parameters(), records=20)
        for name, points in self.result["points"].items():
            np.testing.assert_array_equal(points, again["points"][name])

    def test_records_follow_the_settling(self):
        # Record 0 starts after 256 cycles, at the same phase as every later record
        inputs = record_input(3)
        np.testing.assert_allclose(inputs[256:256 + RECORD], inputs[256 + RECORD:256 + 2 * RECORD], atol=1e-12)


class Harmonics(unittest.TestCase):

    def test_second_and_third_apart(self):
        n = np.arange(RECORD)
        tone = 0.5 * np.sin(2 * np.pi * TONE_BIN * n / RECORD)
        second = 0.5e-3 * np.sin(2 * np.pi * 2 * TONE_BIN * n / RECORD)
        third = 5e-3 * np.sin(2 * np.pi * 3 * TONE_BIN * n / RECORD)
        noise = np.random.default_rng(3).standard_normal(RECORD) * 1e-6
        _, hd2, hd3 = record_figures(tone + second + third + noise)
        self.assertAlmostEqual(hd2, -60.0, delta=0.05)
        self.assertAlmostEqual(hd3, -40.0, delta=0.05)


class Placement(unittest.TestCase):

    def test_both_sides(self):
        points = np.array([72.0, 74.0, 77.0])
        self.assertEqual(placement(71.9, points), "below")
        self.assertEqual(placement(77.1, points), "above")
        self.assertEqual(placement(72.0, points), "inside")
        self.assertEqual(placement(77.0, points), "inside")
        self.assertEqual(placement(-80.0, np.array([-90.0, -85.0, -81.0])), "above")
        self.assertEqual(placement(-95.0, np.array([-90.0, -85.0, -81.0])), "below")


class TransistorRecord(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        inputs = 10 ** (-6 / 20) * np.sin(2 * np.pi * TONE_BIN * np.arange(256 + RECORD) / RECORD)
        self.bits = second_order_error_feedback(inputs)[256:]

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_figures_from_the_bits(self):
        write_run(self.folder, self.bits)
        record = transistor_record(self.folder)
        self.assertAlmostEqual(record["figures"]["sndr_db"], sndr(self.bits, TONE_BIN, BAND_BINS)[2], places=9)
        self.assertEqual(len(record["bits"]), RECORD)

    def test_post_log_that_disagrees_fails(self):
        figures = record_figures(self.bits)
        write_run(self.folder, self.bits, hd3_dbc=figures[2] + 0.05)
        with self.assertRaises(CheckError):
            transistor_record(self.folder)

    def test_missing_post_log_fails(self):
        write_run(self.folder, self.bits)
        os.remove(os.path.join(self.folder, "post.log"))
        with self.assertRaises(CheckError):
            transistor_record(self.folder)

    def test_missing_bits_fail(self):
        write_run(self.folder, self.bits)
        os.remove(os.path.join(self.folder, "bits.npy"))
        with self.assertRaises(CheckError):
            transistor_record(self.folder)

    def test_garbled_post_log_fails(self):
        for value in ("nan", "7o.2"):
            write_run(self.folder, self.bits, sndr_db=value)
            with self.assertRaises(CheckError):
                transistor_record(self.folder)

    def test_figure_missing_from_post_log_fails(self):
        write_run(self.folder, self.bits)
        path = os.path.join(self.folder, "post.log")
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("hd2_dbc")]
        with open(path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(CheckError):
            transistor_record(self.folder)

    def test_bits_of_zero_and_one_or_short_fail(self):
        for bits in ((self.bits + 1) / 2, self.bits[:-1]):
            write_run(self.folder, self.bits)
            np.save(os.path.join(self.folder, "bits.npy"), bits)
            with self.assertRaises(CheckError):
                transistor_record(self.folder)


class ModelFigures(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_block_figures_give_parameters(self):
        with open(os.path.join(CASES, "model_figures.json")) as handle:
            figures = json.load(handle)
        with open(os.path.join(self.folder, "figures.json"), "w") as handle:
            json.dump({"figures": figures}, handle)
        p = corner_parameters(self.folder)
        self.assertAlmostEqual(p.c1, figures["c1_f"])

    def test_missing_figures_fail(self):
        with self.assertRaises(CheckError):
            corner_parameters(self.folder)

    def test_garbled_figures_fail(self):
        with open(os.path.join(self.folder, "figures.json"), "w") as handle:
            handle.write('{"figures": {"c1_f": 7.8e-12,')
        with self.assertRaises(CheckError):
            corner_parameters(self.folder)

    def test_command_fails_without_runs(self):
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(main(["spectrum_check", self.folder, self.folder, "--corner", "tt"]), 1)
        self.assertIn("bits.npy", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
