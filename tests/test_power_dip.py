import os
import tempfile
import unittest

from bench import power_dip_post
from measure.bitstream import MeasureError, read_wrdata

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
DIGITAL = 1.8
DIP = power_dip_post.DIP
BACK = power_dip_post.BACK
PATTERN = [1, 1, -1, 1, 1, -1, 1, -1] * 48


def write_run(folder, bits=PATTERN, level=0.3, railed=False, refp_ua=3.0, peak_ua=8.0):
    """A power_dip.txt: vdd up from the start, down to level over the dip, then one bit a period."""
    rows = []

    # Before and during the dip, with both references carrying most as vdd falls
    for t in [k * 0.25e-6 for k in range(int(BACK / 0.25e-6) + 1)]:
        if t < DIP:
            vdd = 1.0
        elif t < DIP + 1e-6:
            vdd = 1.0 - (1.0 - level) * (t - DIP) / 1e-6
        elif t <= DIP + 21e-6 + 1e-12:
            vdd = level
        else:
            vdd = level + (1.0 - level) * (t - DIP - 21e-6) / 1e-6
        low = DIP + 1e-6 - 1e-12 <= t <= DIP + 21e-6 + 1e-12
        falling = DIP <= t <= DIP + 1e-6 + 1e-12
        refp = peak_ua if falling else (refp_ua if low else 1.0)
        rows.append([t, 0, 0, DIGITAL, 0.5, 0.4, 0.47, 0.43, 0.45, 0.6, vdd,
                     -(1.0 if low else 30.0) * 1e-6, -refp * 1e-6, (2.0 if falling else 0.5) * 1e-6])

    # vdd back, then the clocked run
    for n, bit in enumerate(bits):
        edge = BACK + 0.5e-6 + n * PERIOD
        for offset in (0.0, 1e-9, 20e-9, 21e-9, PERIOD / 2, PERIOD / 2 + 1e-9):
            t = edge + offset
            clock = 1.0 if 1e-9 <= offset < PERIOD / 2 + 1e-9 else 0.0
            high = (bits[n - 1] if offset < 21e-9 and n > 0 else bit) > 0
            v1 = 0.95 if railed else 0.5
            rows.append([t, clock, DIGITAL if high else 0.0, DIGITAL, v1, 0.4, 0.47, 0.43, 0.45, 0.6, 1.0,
                         -30e-6, -1e-6, 0.5e-6])
    return write_columns(os.path.join(folder, "power_dip.txt"), power_dip_post.COLUMNS, rows)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class PeriodMeans(unittest.TestCase):
    def test_pulse_train_has_a_flat_period_mean(self):
        time = [k * PERIOD / 40 for k in range(401)]
        values = [10.0 if (k // 20) % 2 == 0 else 0.0 for k in range(401)]
        means = power_dip_post.period_means(time, values, 0.0, time[-1])
        self.assertEqual(len(means), 37)
        for mean in means:
            self.assertAlmostEqual(mean, 5.0, delta=0.5)

    def test_span_shorter_than_a_period_fails(self):
        with self.assertRaises(MeasureError):
            power_dip_post.period_means([0.0, 1e-6], [1.0, 1.0], 0.0, PERIOD / 2)


class DipCurrents(unittest.TestCase):
    def test_known_currents(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder), power_dip_post.COLUMNS)
        currents = power_dip_post.dip_currents(columns)
        # 3 uA from vrefp, 0.5 uA back into vrefn and 1 uA from vdd while vdd is low
        self.assertAlmostEqual(currents["vrefp"] * 1e6, 3.0, places=9)
        self.assertAlmostEqual(currents["vrefn"] * 1e6, -0.5, places=9)
        self.assertAlmostEqual(currents["vdd"] * 1e6, 1.0, places=9)
        self.assertAlmostEqual(currents["vrefp_peak"] * 1e6, 8.0, places=9)
        self.assertAlmostEqual(currents["vrefn_peak"] * 1e6, 2.0, places=9)

    def test_shallow_dip_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder, level=0.6), power_dip_post.COLUMNS)
        with self.assertRaises(MeasureError):
            power_dip_post.dip_currents(columns)


class Post(unittest.TestCase):
    def run_post(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **options)
            return runfiles.run_post("power_dip_post.py", folder)

    def test_quarter_scale(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["vrefp_dip_ua"], 3.0, places=3)
        self.assertAlmostEqual(values["vdd_dip_ua"], 1.0, places=3)
        self.assertLess(values["error_pct_fs"], 0.5)

    def test_no_dip_gives_no_value(self):
        result = self.run_post(level=1.0)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("vrefp_dip_ua", result.stdout)

    def test_railed_integrator_gives_no_value(self):
        result = self.run_post(railed=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct_fs", result.stdout)

    def test_stuck_bitstream_gives_no_value(self):
        self.assertNotEqual(self.run_post(bits=[1] * 384).returncode, 0)

    def test_short_run_fails(self):
        self.assertNotEqual(self.run_post(bits=PATTERN[:300]).returncode, 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(runfiles.run_post("power_dip_post.py", folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
