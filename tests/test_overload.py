import os
import tempfile
import unittest

from bench import overload_post
from measure.bitstream import MeasureError

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
DIGITAL = 1.95
PATTERN = [1, 1, -1, 1, 1, -1, 1, -1] * 48
OVERLOAD = range(48, 88)


def write_run(folder, bits=PATTERN, overload=OVERLOAD, v1_railed=range(50, 96), v2_railed=range(49, 92)):
    """An overload.txt: one bit a period, +1.2 FS over the overload cycles, rails where asked."""
    start = 1e-6
    rows = [[0.0] * len(overload_post.COLUMNS)]
    for n, bit in enumerate(bits):
        edge = start + n * PERIOD
        for offset in (0.0, 1e-9, 20e-9, 21e-9, PERIOD / 2, PERIOD / 2 + 1e-9):
            clock = 1.0 if 1e-9 <= offset < PERIOD / 2 + 1e-9 else 0.0
            high = (bits[n - 1] if offset < 21e-9 and n > 0 else bit) > 0
            v1 = 0.95 if n in v1_railed else 0.5
            v2 = 0.05 if n in v2_railed else 0.43
            differential = 0.6 if n in overload else 0.125
            rows.append([edge + offset, clock, DIGITAL if high else 0.0, DIGITAL, v1, 0.4, 0.47, v2, 0.45, 0.6,
                         0.45 + differential / 2, 0.45 - differential / 2])
    return write_columns(os.path.join(folder, "overload.txt"), overload_post.COLUMNS, rows)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Spans(unittest.TestCase):
    def test_span_above(self):
        time = [0, 1, 2, 3, 4, 5]
        self.assertEqual(overload_post.span_above(time, [0, 0, 1, 1, 1, 0], 0.5), (2, 4))

    def test_two_spans_fail(self):
        with self.assertRaises(MeasureError):
            overload_post.span_above([0, 1, 2, 3, 4], [1, 0, 1, 0, 0], 0.5)

    def test_no_span_fails(self):
        with self.assertRaises(MeasureError):
            overload_post.span_above([0, 1], [0, 0], 0.5)

    def test_outside_band(self):
        time = [0, 1, 2, 3, 4]
        values = [0.5, 0.95, 0.5, 0.05, 0.5]
        self.assertEqual(overload_post.outside(time, values, 0.1, 0.9, 0, 4), [1, 3])
        self.assertEqual(overload_post.outside(time, values, 0.1, 0.9, 2, 2.5), [])


class Post(unittest.TestCase):
    def run_post(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **options)
            return runfiles.run_post("overload_post.py", folder)

    def test_recovery_and_mean(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["overload_cycles"], 39.5, places=2)
        self.assertAlmostEqual(values["v1_railed_cycles"], 2.0, places=2)
        self.assertAlmostEqual(values["v2_railed_cycles"], 1.0, places=2)
        self.assertAlmostEqual(values["v1_recovery_cycles"], 8.0, places=2)
        self.assertAlmostEqual(values["v2_recovery_cycles"], 4.0, places=2)
        self.assertLess(values["error_pct_fs"], 0.5)

    def test_no_overload_gives_no_value(self):
        result = self.run_post(overload=range(0))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct_fs", result.stdout)

    def test_short_overload_gives_no_value(self):
        self.assertNotEqual(self.run_post(overload=range(48, 60)).returncode, 0)

    def test_integrator_that_never_railed_gives_no_value(self):
        result = self.run_post(v1_railed=range(0))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("v1 never reached a rail", result.stderr)

    def test_rail_at_start_up_alone_does_not_count(self):
        self.assertNotEqual(self.run_post(v2_railed=range(0, 10)).returncode, 0)

    def test_integrator_still_railed_gives_no_value(self):
        result = self.run_post(v2_railed=range(49, 140))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("v2 still on a rail", result.stderr)

    def test_railed_again_in_the_window_gives_no_value(self):
        self.assertNotEqual(self.run_post(v1_railed=list(range(50, 96)) + [300]).returncode, 0)

    def test_stuck_bitstream_gives_no_value(self):
        self.assertNotEqual(self.run_post(bits=[1] * 384).returncode, 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(runfiles.run_post("overload_post.py", folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
