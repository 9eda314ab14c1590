import os
import subprocess
import sys
import tempfile
import unittest

from bench import mismatch
from measure.bitstream import MeasureError

import runfiles


NAMES = ["time", "v(clk)", "v(bit)", "v(vdig)", "v(xdut.v1p)", "v(xdut.v1n)",
         "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.vcm)", "v(xdut.vbn)"]


def write_samples(folder, means, prefix="tt", shift=0.0):
    """Sample folders as signoff leaves them; sample n ends with vbn = 0.63 + n mV, plus shift."""
    for sample, mean in means.items():
        run = os.path.join(folder, f"{prefix}_sample_{sample}")
        os.makedirs(run)
        with open(os.path.join(run, "post.log"), "w") as handle:
            handle.write(f"mean = {mean:.5f}\ntoggles = 170\nerror_pct_fs = {100 * abs(mean - 0.25):.4f}\n")
        vbn = 0.63 + sample * 1e-3 + shift
        runfiles.write_columns(os.path.join(run, "sdm_dc.txt"), NAMES,
                               [[0.0] + [0.45] * 9, [3e-4] + [0.45] * 8 + [vbn]])
    os.makedirs(os.path.join(folder, prefix))


def run_script(*folders):
    return subprocess.run([sys.executable, "-m", "bench.mismatch", *folders], cwd=runfiles.ROOT,
                          capture_output=True, text=True)


class Spread(unittest.TestCase):
    def test_known_spread(self):
        mean, sigma, low, high = mismatch.spread([1.0, 2.0, 3.0, 4.0])
        self.assertAlmostEqual(mean, 2.5)
        self.assertAlmostEqual(sigma, (5 / 3) ** 0.5)
        self.assertEqual((low, high), (1.0, 4.0))

    def test_one_value_fails(self):
        with self.assertRaises(MeasureError):
            mismatch.spread([1.0])


class Figures(unittest.TestCase):
    def test_offset_and_gain(self):
        # Zero input reads +0.01 (5 mV); +0.25 FS reads 0.2575, so the gain is 0.2475/0.25 = 0.99
        row = mismatch.figures([(3, 0.2575, 0.01)])[0]
        self.assertEqual(row["sample"], 3)
        self.assertAlmostEqual(row["offset_pct_fs"], 1.0)
        self.assertAlmostEqual(row["offset_mv"], 5.0)
        self.assertAlmostEqual(row["error_pct_fs"], 0.75)
        self.assertAlmostEqual(row["gain_error_pct"], -1.0)

    def test_missing_sample_fails(self):
        quarter = {n: (0.25, 0.64) for n in range(1, 17)}
        zero = {n: (0.0, 0.64) for n in range(1, 16)}
        with self.assertRaises(MeasureError):
            mismatch.pair(quarter, zero)

    def test_pairs_and_their_vbn(self):
        quarter = {n: (0.25, 0.64 + n * 1e-3) for n in range(1, 17)}
        zero = {n: (0.0, 0.64 + n * 1e-3 + 2e-6) for n in range(1, 17)}
        pairs, worst = mismatch.pair(quarter, zero)
        self.assertEqual(pairs[4], (5, 0.25, 0.0))
        self.assertAlmostEqual(worst, 2e-6)

    def test_different_draws_fail(self):
        quarter = {n: (0.25, 0.64 + n * 1e-3) for n in range(1, 17)}
        zero = {n: (0.0, 0.64 + (17 - n) * 1e-3) for n in range(1, 17)}
        with self.assertRaises(MeasureError):
            mismatch.pair(quarter, zero)


class Script(unittest.TestCase):
    def test_known_summary(self):
        with tempfile.TemporaryDirectory() as quarter, tempfile.TemporaryDirectory() as zero:
            offsets = {n: 0.002 * (n - 8.5) for n in range(1, 17)}
            write_samples(quarter, {n: 0.25 + offset for n, offset in offsets.items()})
            write_samples(zero, offsets, prefix="tt_vin_0.0")
            result = run_script(quarter, zero)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
            self.assertAlmostEqual(float(values["offset_pct_fs_mean"]), 0.0, places=3)
            self.assertAlmostEqual(float(values["offset_mv_max"]), 500 * 0.002 * 7.5, places=3)
            self.assertAlmostEqual(float(values["gain_error_pct_sigma"]), 0.0, places=2)
            self.assertIn("| 16 |", result.stdout)
            self.assertAlmostEqual(float(values["pairing_vbn_uv"]), 0.0, places=2)

    def test_unpaired_runs_fail(self):
        with tempfile.TemporaryDirectory() as quarter, tempfile.TemporaryDirectory() as zero:
            write_samples(quarter, {n: 0.25 for n in range(1, 17)})
            write_samples(zero, {n: 0.0 for n in range(1, 17)}, shift=0.5e-3)
            result = run_script(quarter, zero)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("different mismatch", result.stderr)

    def test_failed_sample_fails(self):
        with tempfile.TemporaryDirectory() as quarter, tempfile.TemporaryDirectory() as zero:
            write_samples(quarter, {n: 0.25 for n in range(1, 17)})
            write_samples(zero, {n: 0.0 for n in range(1, 17)})
            with open(os.path.join(zero, "tt_sample_5", "post.log"), "w") as handle:
                handle.write("sdm_dc_post: not settled when the window opens\n")
            result = run_script(quarter, zero)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("offset_mv_sigma", result.stdout)

    def test_missing_folder_fails(self):
        self.assertNotEqual(run_script("/nonexistent/a", "/nonexistent/b").returncode, 0)


if __name__ == "__main__":
    unittest.main()
