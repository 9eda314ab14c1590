import math
import os
import tempfile
import unittest

from bench import full_scale_post

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
DIGITAL = 1.95
CYCLES = 346
STEP = 50
WINDOW_OPEN = 90
QUARTER = [1, 1, -1, 1, 1, -1, 1, -1]
# Eleven ones in sixteen bits is +0.375, 12.5 % FS above the input
THREE_EIGHTHS = [1, 1, -1, 1, 1, 1, -1, 1, 1, -1, 1, 1, -1, 1, 1, -1]


def bits_after(window, before=-1, cycles=CYCLES):
    """Ones at full scale, `before` from the step to the window, then the window's pattern."""
    return [1 if n < STEP else before if n < WINDOW_OPEN else window[n % len(window)] for n in range(cycles)]


def write_run(folder, bits=None, clock_start=1e-6, full_end=40e-6, full=0.5, swap=False,
              v2_railed=range(0), clock=True):
    """A full_scale.txt: the clock from clock_start, one bit a period decided 21 ns after each
    rising edge, and the input at `full` across up to full_end with a 10 ns step to 0.125 V."""
    if bits is None:
        bits = bits_after(QUARTER)
    times = {0.0, full_end, full_end + 10e-9}
    for n in range(len(bits)):
        edge = clock_start + n * PERIOD
        times.update(edge + offset for offset in (0.0, 1e-9, 20e-9, 21e-9, PERIOD / 2, PERIOD / 2 + 1e-9))

    rows = []
    for time in sorted(times):
        n = math.floor((time - clock_start) / PERIOD + 1e-6)
        phase = time - clock_start - n * PERIOD
        high_clock = clock and time >= clock_start and 0.5e-9 <= phase < PERIOD / 2 + 0.5e-9
        index = n if phase >= 20.5e-9 else n - 1
        high_bit = 0 <= index < len(bits) and (bits[index] > 0) != swap
        differential = full if time <= full_end else 0.125
        v2 = 0.05 if index in v2_railed else 0.43
        rows.append([time, 1.0 if high_clock else 0.0, DIGITAL if high_bit else 0.0, DIGITAL,
                     0.5, 0.4, 0.47, v2, 0.45, 0.6, 0.45 + differential / 2, 0.45 - differential / 2])
    return write_columns(os.path.join(folder, "full_scale.txt"), full_scale_post.COLUMNS, rows)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Post(unittest.TestCase):
    def run_post(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **options)
            return runfiles.run_post("full_scale_post.py", folder)

    def assert_no_figure(self, result, reason):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct_fs", result.stdout)
        self.assertIn(reason, result.stderr)

    def test_quarter_scale_after_full_scale(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["full_scale_us"], 40.0, places=3)
        self.assertAlmostEqual(values["mean"], 0.25, delta=0.005)
        self.assertLess(values["error_pct_fs"], 0.5)
        self.assertEqual(values["toggles"], 191)

    def test_known_error(self):
        values = figures(self.run_post(bits=bits_after(THREE_EIGHTHS)))
        self.assertAlmostEqual(values["mean"], 0.375, delta=0.005)
        self.assertAlmostEqual(values["error_pct_fs"], 12.5, delta=0.5)

    def test_swapped_bit_shows(self):
        values = figures(self.run_post(swap=True))
        self.assertAlmostEqual(values["mean"], -0.25, delta=0.005)
        self.assertGreater(values["error_pct_fs"], 45)

    def test_window_opens_40_cycles_after_the_step_on_rising_edges(self):
        # Edge 90 crosses 0.5 V half a nanosecond after 71.3125 us, the step ends at 40 us
        values = figures(self.run_post())
        self.assertAlmostEqual(values["window_delay_cycles"], (71.3125e-6 + 0.5e-9 - 40e-6) / PERIOD, places=2)

    def test_bits_before_the_window_do_not_count(self):
        low = self.run_post(bits=bits_after(QUARTER, before=-1))
        high = self.run_post(bits=bits_after(QUARTER, before=1))
        self.assertEqual(low.returncode, 0, low.stderr)
        self.assertEqual(low.stdout, high.stdout)

    def test_window_opening_early_gives_no_figure(self):
        # Clock from 0.6 us: edge 90 comes 39.6 cycles after the step, and 40.1 on falling edges
        self.assert_no_figure(self.run_post(clock_start=0.6e-6), "the window opens")

    def test_short_full_scale_gives_no_figure(self):
        self.assert_no_figure(self.run_post(full_end=30e-6), "full scale held")

    def test_long_full_scale_gives_no_figure(self):
        self.assert_no_figure(self.run_post(full_end=40.5e-6), "full scale held")

    def test_input_below_full_scale_gives_no_figure(self):
        self.assert_no_figure(self.run_post(full=0.4), "input not at")

    def test_stuck_bitstream_gives_no_figure(self):
        self.assert_no_figure(self.run_post(bits=bits_after([-1])), "toggles")

    def test_railed_integrator_in_the_window_gives_no_figure(self):
        self.assert_no_figure(self.run_post(v2_railed=range(80, 100)), "not settled")

    def test_no_clock_gives_no_figure(self):
        self.assert_no_figure(self.run_post(clock=False), "clock edges")

    def test_short_run_gives_no_figure(self):
        self.assert_no_figure(self.run_post(bits=bits_after(QUARTER, cycles=CYCLES - 1)), "clock edges")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_no_figure(runfiles.run_post("full_scale_post.py", folder), "cannot read")


if __name__ == "__main__":
    unittest.main()
