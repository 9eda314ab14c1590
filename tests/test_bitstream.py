import os
import tempfile
import unittest

from measure import bitstream
from bench import sdm_dc_post
from measure.bitstream import MeasureError

import runfiles
from runfiles import write_columns, write_decimator_run

PERIOD = 781.25e-9
DIGITAL = 1.8


class WeightedMean(unittest.TestCase):
    def test_constant_streams(self):
        self.assertAlmostEqual(bitstream.weighted_mean([1] * 256), 1.0, places=12)
        self.assertAlmostEqual(bitstream.weighted_mean([-1] * 256), -1.0, places=12)

    def test_one_bit_at_the_peak(self):
        # The triangle sums to 128 and peaks at 127.5/128, so one flipped bit there moves the mean by 2*0.996/128
        bits = [1] * 256
        bits[127] = -1
        self.assertAlmostEqual(bitstream.weighted_mean(bits), 1 - 2 * (127.5 / 128) / 128, places=12)

    def test_edge_bit_weighs_little(self):
        bits = [1] * 256
        bits[0] = -1
        self.assertAlmostEqual(bitstream.weighted_mean(bits), 1 - 2 * (0.5 / 128) / 128, places=12)

    def test_halves_cancel(self):
        self.assertAlmostEqual(bitstream.weighted_mean([1] * 128 + [-1] * 128), 0.0, places=12)

    def test_only_the_last_window_counts(self):
        self.assertAlmostEqual(bitstream.weighted_mean([-1] * 128 + [1] * 256), 1.0, places=12)

    def test_short_stream_fails(self):
        with self.assertRaises(MeasureError):
            bitstream.weighted_mean([1] * 255)

    def test_bad_bit_fails(self):
        with self.assertRaises(MeasureError):
            bitstream.weighted_mean([1] * 255 + [0])


def square(cycles, step, rise_at=0.0):
    """Clock high for the first half of each period, sampled every `step`."""
    time, level = [], []
    t = 0.0
    while t <= cycles * PERIOD:
        phase = (t - rise_at) % PERIOD
        time.append(t)
        level.append(1.0 if phase < PERIOD / 2 else 0.0)
        t += step
    return time, level


class Edges(unittest.TestCase):
    def test_rising_edges_only(self):
        time = [0, 1, 2, 3, 4, 5]
        clock = [0, 1, 1, 0, 0, 1]
        self.assertEqual(bitstream.rising_edges(time, clock, 0.5), [0.5, 4.5])

    def test_bits_follow_the_difference(self):
        time = [0, 1, 2, 3, 4]
        difference = [1, 1, -1, -1, 1]
        self.assertEqual(bitstream.sample_bits(time, difference, [0, 2.5], 0.5), [1, -1])

    def test_sample_outside_fails(self):
        with self.assertRaises(MeasureError):
            bitstream.sample_bits([0, 1], [1, 1], [0.9], 0.5)


def write_run(folder, bits, swap=False, railed=False):
    """A wrdata file of the modulator: one bit a period, decided 20 ns after each clock edge."""
    names = ["time", "v(clk)", "v(bit)", "v(vdig)", "v(xdut.v1p)", "v(xdut.v1n)",
             "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.vcm)", "v(xdut.vbn)"]
    start = 1e-6
    rows = [[0.0, 0, 0, 0, 0, 0, 0, 0, 0, 0]]
    for n, bit in enumerate(bits):
        edge = start + n * PERIOD
        for offset in (0.0, 1e-9, 20e-9, 21e-9, PERIOD / 2, PERIOD / 2 + 1e-9):
            t = edge + offset
            clock = 1.0 if 1e-9 <= offset < PERIOD / 2 + 1e-9 else 0.0
            if offset < 21e-9 and n > 0:
                high = bits[n - 1] > 0
            else:
                high = bit > 0
            if swap:
                high = not high
            v1 = 0.95 if railed else 0.5
            rows.append([t, clock, DIGITAL if high else 0.0, DIGITAL, v1, 0.4, 0.47, 0.43, 0.45, 0.6])
    write_decimator_run(folder, [163840] * 5)
    return write_columns(os.path.join(folder, "sdm_dc.txt"), names, rows)


def run_post(folder):
    return runfiles.run_post("sdm_dc_post.py", folder)


class BitLevels(unittest.TestCase):
    def test_bit_against_half_its_supply(self):
        columns = [[0.0, 1.0], [0.0, 0.0], [1.0, 0.8], [1.8, 1.8]]
        levels = sdm_dc_post.bit_levels(columns)
        self.assertAlmostEqual(levels[0], 0.1, places=12)
        self.assertAlmostEqual(levels[1], -0.1, places=12)



class SdmDcPost(unittest.TestCase):
    # Five ones in eight bits is +0.25 before weighting
    pattern = [1, 1, -1, 1, 1, -1, 1, -1] * 48

    def test_quarter_scale(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.pattern)
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertLess(float(figures["error_pct_fs"]), 0.5)
            self.assertGreater(float(figures["mean"]), 0.24)
            self.assertEqual(float(figures["word_error_pct_fs"]), 0.0)

    def test_swapped_outputs_show(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.pattern, swap=True)
            result = run_post(folder)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertGreater(float(figures["error_pct_fs"]), 45)

    def test_stuck_bitstream_gives_no_value(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, [1] * 384)
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("error_pct_fs", result.stdout)

    def test_railed_integrator_gives_no_value(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.pattern, railed=True)
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("error_pct_fs", result.stdout)

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.pattern[:300])
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_missing_word_file_gives_no_word(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.pattern)
            os.remove(os.path.join(folder, "sdm_dc_word.vcd"))
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("word_error_pct_fs", result.stdout)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_run(folder, self.pattern)
            with open(path, "a") as handle:
                handle.write("3.0e-4 0.5 nonsense\n")
            self.assertNotEqual(run_post(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
