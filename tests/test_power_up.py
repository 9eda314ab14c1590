import os
import tempfile
import unittest

from bench import power_up_post
from measure.bitstream import MeasureError, read_wrdata

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
DIGITAL = 1.8
LEAD = 10e-6
UP = 11e-6
PATTERN = [1, 1, -1, 1, 1, -1, 1, -1] * 48


def write_run(folder, bits=PATTERN, early_vdd=False, early_clock=False, railed=False,
              refp_ua=65.0, peak_ua=80.0):
    """A power_up.txt: references from 0, vdd from LEAD to UP, then one bit a period."""
    rows = []

    # Lead: a charging peak at 0.5 us, then a steady reference current
    for t in [k * 0.25e-6 for k in range(41)]:
        vdd = 0.5 if early_vdd and 4e-6 <= t <= 6e-6 else 0.0
        refp = peak_ua if t == 0.5e-6 else (refp_ua if t >= 1e-6 else refp_ua * t / 1e-6)
        rows.append([t, 0, 0, 0, 0.5, 0.5, 0.45, 0.45, 0.45, 0.6, vdd, (refp - 2) * 1e-6, -refp * 1e-6, 0.23e-6])

    # vdd rising, then the clocked run
    start = LEAD + 0.5e-6 if early_clock else UP
    rows.append([LEAD + 0.4e-6, 0, 0, 0, 0.5, 0.5, 0.45, 0.45, 0.45, 0.6, 0.4, 0, 0, 0])
    for n, bit in enumerate(bits):
        edge = start + n * PERIOD
        for offset in (0.0, 1e-9, 20e-9, 21e-9, PERIOD / 2, PERIOD / 2 + 1e-9):
            t = edge + offset
            if rows[-1][0] >= t:
                continue
            clock = 1.0 if 1e-9 <= offset < PERIOD / 2 + 1e-9 else 0.0
            high = (bits[n - 1] if offset < 21e-9 and n > 0 else bit) > 0
            vdd = min(1.0, 0.4 + 0.6 * (t - LEAD - 0.4e-6) / 0.6e-6)
            v1 = 0.95 if railed else 0.5
            rows.append([t, clock, DIGITAL if high else 0.0, DIGITAL, v1, 0.4, 0.47, 0.43, 0.45, 0.6, vdd, -30e-6, -1e-6, 0.5e-6])
    return write_columns(os.path.join(folder, "power_up.txt"), power_up_post.COLUMNS, rows)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class LeadCurrents(unittest.TestCase):
    def test_known_currents(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder), power_up_post.COLUMNS)
            currents = power_up_post.lead_currents(columns)
            self.assertAlmostEqual(currents["vrefp"] * 1e6, 65.0, places=9)
            self.assertAlmostEqual(currents["vrefn"] * 1e6, -0.23, places=9)
            self.assertAlmostEqual(currents["into_vdd"] * 1e6, 63.0, places=9)
            self.assertAlmostEqual(currents["vrefp_peak"] * 1e6, 80.0, places=9)
            self.assertAlmostEqual(currents["vrefn_peak"] * 1e6, 0.23, places=9)

    def test_vdd_up_early_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder, early_vdd=True), power_up_post.COLUMNS)
            with self.assertRaises(MeasureError):
                power_up_post.lead_currents(columns)


class StartTimes(unittest.TestCase):
    def test_known_times(self):
        # v1p railed until the edge of cycle 5 after vdd is up; vbn 1 % high until cycle 3
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder), power_up_post.COLUMNS)
        time = columns[0]
        for k, t in enumerate(time):
            if UP <= t <= UP + 5 * PERIOD + 0.5e-9:
                columns[4][k] = 0.95
            if UP <= t <= UP + 3 * PERIOD + 0.5e-9:
                columns[9][k] = 0.606
        bias, start = power_up_post.start_times(columns, 1.0)
        self.assertAlmostEqual(bias / PERIOD, 3.0, places=6)
        self.assertAlmostEqual(start / PERIOD, 5.0, places=6)

    def test_nothing_railed_after_vdd(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder), power_up_post.COLUMNS)
        self.assertEqual(power_up_post.start_times(columns, 1.0), (0.0, 0.0))


class Post(unittest.TestCase):
    def run_post(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **options)
            return runfiles.run_post("power_up_post.py", folder)

    def test_quarter_scale(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["vrefp_lead_ua"], 65.0, places=3)
        self.assertLess(values["error_pct_fs"], 0.5)

    def test_clock_before_vdd_gives_no_value(self):
        result = self.run_post(early_clock=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct_fs", result.stdout)

    def test_vdd_up_early_gives_no_value(self):
        result = self.run_post(early_vdd=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("vrefp_lead_ua", result.stdout)

    def test_railed_integrator_gives_no_value(self):
        result = self.run_post(railed=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct_fs", result.stdout)

    def test_stuck_bitstream_gives_no_value(self):
        result = self.run_post(bits=[1] * 384)
        self.assertNotEqual(result.returncode, 0)

    def test_short_run_fails(self):
        self.assertNotEqual(self.run_post(bits=PATTERN[:300]).returncode, 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(runfiles.run_post("power_up_post.py", folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
