import os
import tempfile
import unittest

from bench import slow_ramp_post
from measure.bitstream import MeasureError

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
DIGITAL = 1.95
CYCLES = 554
WINDOW_OPEN = 296
QUARTER = [1, 1, -1, 1, 1, -1, 1, -1]


def bits_after(window, before=-1, cycles=CYCLES):
    """`before` up to the window, then the window's pattern."""
    return [before if n < WINDOW_OPEN else window[n % len(window)] for n in range(cycles)]


def write_run(folder, bits=None, ramp=200e-6):
    """A slow_ramp.txt: supplies ramped to 1.0 V and DIGITAL over `ramp`, the clock from t=0
    at the level of the supply, and one bit a period decided 21 ns after each rising edge."""
    if bits is None:
        bits = bits_after(QUARTER)
    rows = [[0.0] * len(slow_ramp_post.COLUMNS)]
    for n, bit in enumerate(bits):
        edge = n * PERIOD
        for offset in (0.0, 1e-9, 20e-9, 21e-9, PERIOD / 2, PERIOD / 2 + 1e-9):
            time = edge + offset
            if time == 0:
                continue
            level = min(time / ramp, 1.0)
            clock = level if 1e-9 <= offset < PERIOD / 2 + 1e-9 else 0.0
            high = (bits[n - 1] if offset < 21e-9 and n > 0 else bit) > 0
            rows.append([time, clock, DIGITAL * level if high else 0.0, DIGITAL * level,
                         0.5, 0.4, 0.47, 0.43, 0.45, 0.6, level])
    return write_columns(os.path.join(folder, "slow_ramp.txt"), slow_ramp_post.COLUMNS, rows)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Ramp(unittest.TestCase):
    def test_ramp_ends(self):
        time = [0, 50e-6, 200e-6, 300e-6]
        start, end = slow_ramp_post.ramp(time, [0, 0.25, 1.0, 1.0])
        self.assertAlmostEqual(start, 0.0, delta=1e-12)
        self.assertAlmostEqual(end, 200e-6, delta=1e-12)

    def test_short_ramp_fails(self):
        with self.assertRaises(MeasureError):
            slow_ramp_post.ramp([0, 100e-6, 300e-6], [0, 1.0, 1.0])


class Post(unittest.TestCase):
    def run_post(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **options)
            return runfiles.run_post("slow_ramp_post.py", folder)

    def test_quarter_scale_after_the_ramp(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["ramp_us"], 200.0, places=3)
        self.assertAlmostEqual(values["window_delay_cycles"], 40.0, places=2)
        self.assertAlmostEqual(values["mean"], 0.25, delta=0.005)
        self.assertLess(values["error_pct_fs"], 0.5)

    def test_bits_before_the_window_do_not_count(self):
        low = self.run_post(bits=bits_after(QUARTER, before=-1))
        high = self.run_post(bits=bits_after(QUARTER, before=1))
        self.assertEqual(low.returncode, 0, low.stderr)
        self.assertEqual(low.stdout, high.stdout)

    def test_fast_ramp_gives_no_figure(self):
        result = self.run_post(ramp=100e-6)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("the supply ramps", result.stderr)

    def test_short_run_gives_no_figure(self):
        result = self.run_post(bits=bits_after(QUARTER, cycles=WINDOW_OPEN + 200))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct_fs", result.stdout)

    def test_stuck_bitstream_gives_no_figure(self):
        result = self.run_post(bits=bits_after([1]))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("toggles", result.stderr)


if __name__ == "__main__":
    unittest.main()
