import os
import tempfile
import unittest

from bench import sdm_dc_post
from measure.bitstream import MeasureError

from runfiles import write_decimator_run

QUARTER = 163840


END = 1e-6 + 384 * 781.25e-9


def measure(folder, end=END):
    nodes = sdm_dc_post.read_vcd(os.path.join(folder, "sdm_dc_word.vcd"), sdm_dc_post.EVENT_NODES)
    return sdm_dc_post.word_error(nodes, end)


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

    def test_top_word_bit_counts(self):
        # Bit 21 set lifts the word far above the ratio-64 full scale
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 4 + [QUARTER + 2 ** 21])
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_decimator_run(folder, [QUARTER] * 5)
            with open(path, "a") as handle:
                handle.write("#300000000\nnonsense\n")
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                measure(folder)


class EventFile(unittest.TestCase):
    def test_unknown_word_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [QUARTER] * 5, unknown_word=True)
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_run_end_limits_the_words(self):
        # Cut just before the last word is read, the run holds four words
        with tempfile.TemporaryDirectory() as folder:
            write_decimator_run(folder, [1, 2, 3, QUARTER, 5])
            self.assertEqual(measure(folder, end=1e-6 + 380 * 781.25e-9)[:2], (3, QUARTER))

    def test_missing_node_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_decimator_run(folder, [QUARTER] * 5)
            with open(path) as handle:
                text = handle.read().replace(" word7 $end", " spare $end")
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(MeasureError):
                measure(folder)

    def test_picoseconds_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_decimator_run(folder, [QUARTER] * 5)
            nodes = sdm_dc_post.read_vcd(path, ["clk_dig_in"])
            self.assertAlmostEqual(nodes["clk_dig_in"][1][0], 1.001e-6, places=15)


if __name__ == "__main__":
    unittest.main()
