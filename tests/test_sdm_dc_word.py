import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import sdm_dc_post
from bitstream import MeasureError, read_wrdata

from runfiles import write_decimator_run

QUARTER = 163840


def measure(folder):
    columns = read_wrdata(os.path.join(folder, "sdm_dc_word.txt"), sdm_dc_post.WORD_COLUMNS)
    return sdm_dc_post.word_error(columns, 1.8)


class LastWord(unittest.TestCase):
    def test_quarter_scale_word(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [0, 7, 9, 11, QUARTER])
            self.assertEqual(measure(folder), (4, QUARTER, 0.0))

    def test_known_error(self):
        # 172032 is +0.3125 FS, 6.25 % FS above the input
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 4 + [172032])
            index, word, error = measure(folder)
            self.assertEqual((index, word), (4, 172032))
            self.assertAlmostEqual(error, 6.25, places=9)

    def test_last_word_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 4 + [155648])
            self.assertAlmostEqual(measure(folder)[2], 6.25, places=9)
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [155648] * 4 + [QUARTER])
            self.assertEqual(measure(folder)[2], 0.0)

    def test_word_with_a_partial_span_is_skipped(self):
        # Reset released after edge 190: words 0 to 2 only, and word 2 still holds one bit of reset
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 3, reset_edge=190)
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_later_reset_picks_the_fourth_word(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [1, 2, 3, QUARTER], reset_edge=120)
            self.assertEqual(measure(folder), (3, QUARTER, 0.0))

    def test_missing_word_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 4, valid_after=[64, 128, 256, 320])
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_word_out_of_phase_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 6, valid_after=[64, 100, 128, 192, 256, 320])
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_reset_never_asserted_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 5, reset_edge=-1, valid_after=[64, 128, 192, 256, 320])
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_word_out_of_range_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 4 + [300000])
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_decimator_run(folder, [QUARTER] * 5)
            with open(path, "a") as handle:
                handle.write("3.0e-4 1.8 nonsense\n")
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                measure(folder)


class LogicLevel(unittest.TestCase):
    def test_levels(self):
        self.assertEqual(sdm_dc_post.logic_level(0.001, "valid"), 0)
        self.assertEqual(sdm_dc_post.logic_level(0.999, "valid"), 1)

    def test_half_level_fails(self):
        with self.assertRaises(MeasureError):
            sdm_dc_post.logic_level(0.5, "valid")


if __name__ == "__main__":
    unittest.main()
