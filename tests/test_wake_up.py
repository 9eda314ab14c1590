import os
import tempfile
import unittest

from bench import wake_up_post
from measure.bitstream import MeasureError, read_wrdata, weighted_mean

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
START = 1e-6
DIGITAL = 1.8
FALL = START + 64 * PERIOD + 10e-9
PATTERN = [1, 1, -1, 1, 1, -1, 1, -1]
AFTER = list(range(64 + 64, 64 + 64 + 256))


def bit_of(n, fall):
    """The pattern before pd and from the window on, 0 in power-down and a run of 1s between."""
    edge = START + n * PERIOD
    if fall - 20e-6 <= edge < fall:
        return -1
    if fall <= edge < fall + 50e-6:
        return 1
    return PATTERN[n % len(PATTERN)]


def write_run(folder, held=20e-6, vbn_off=0.0, bit_in_pd=False, cycles=400, pulses=1, fall=FALL):
    """A wake_up.txt: vdig ramping up to START with pd a hair above 0 V, then clk, one pd pulse of
    length held ending at fall, and one bit a period."""
    rise = fall - held
    edges = [rise, fall] + ([rise - 10e-6, rise - 5e-6] if pulses == 2 else [])
    times = sorted({START + n * PERIOD + offset for n in range(cycles)
                    for offset in (0.0, 1e-9, 20e-9, 21e-9, PERIOD / 2, PERIOD / 2 + 1e-9)}
                   | {edge + shift for edge in edges for shift in (-1e-9, 1e-9)})
    rows = [[t, 0.0, 0.0, DIGITAL * t / START, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1e-12 if t == 0 else 0.0]
            for t in (0.0, START / 4, START / 2)]
    for t in times:
        n, offset = divmod(t - START, PERIOD)
        n = int(n)
        clock = 1.0 if 1e-9 - 1e-15 <= offset < PERIOD / 2 + 1e-9 else 0.0
        bit = bit_of(n - 1, fall) if offset < 21e-9 - 1e-15 and n > 0 else bit_of(n, fall)
        powered_down = rise <= t < fall or (pulses == 2 and rise - 10e-6 <= t < rise - 5e-6)
        high = bit > 0 or (bit_in_pd and powered_down)
        vbn = vbn_off if powered_down else 0.6
        v1 = 0.95 if fall <= t < fall + 10e-6 else 0.5
        rows.append([t, clock, DIGITAL if high else 0.0, DIGITAL, v1, 0.4, 0.47, 0.43, 0.45, vbn,
                     DIGITAL if powered_down else 0.0])
    return write_columns(os.path.join(folder, "wake_up.txt"), wake_up_post.COLUMNS, rows)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Pulse(unittest.TestCase):
    def test_pulse_edges(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder), wake_up_post.COLUMNS)
        rise, fall = wake_up_post.pd_pulse(columns)
        self.assertAlmostEqual(fall - rise, 20e-6, delta=25e-9)
        self.assertAlmostEqual(fall, FALL, delta=25e-9)

    def test_short_pulse_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder, held=10e-6), wake_up_post.COLUMNS)
        with self.assertRaises(MeasureError):
            wake_up_post.pd_pulse(columns)

    def test_two_pulses_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = read_wrdata(write_run(folder, pulses=2), wake_up_post.COLUMNS)
        with self.assertRaises(MeasureError):
            wake_up_post.pd_pulse(columns)


class Post(unittest.TestCase):
    def run_post(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **options)
            return runfiles.run_post("wake_up_post.py", folder)

    def test_window_opens_50_us_after_pd_falls(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        opens = next(n for n in range(400) if START + n * PERIOD >= FALL + 50e-6)
        expected = weighted_mean([bit_of(n, FALL) for n in range(opens, opens + 256)])
        self.assertAlmostEqual(values["mean"], expected, places=5)
        self.assertAlmostEqual(values["error_pct_fs"], 100 * abs(expected - 0.25), places=3)
        self.assertAlmostEqual(values["integrators_us"], 10.0, delta=0.5)

    def test_fall_phase(self):
        values = figures(self.run_post(fall=FALL + 0.6 * PERIOD))
        self.assertAlmostEqual(values["pd_fall_phase"], 0.6 + 10e-9 / PERIOD, delta=0.01)

    def test_bias_running_in_power_down_gives_no_value(self):
        result = self.run_post(vbn_off=0.3)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("mean", result.stdout)

    def test_bit_high_in_power_down_gives_no_value(self):
        result = self.run_post(bit_in_pd=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("mean", result.stdout)

    def test_short_run_fails(self):
        result = self.run_post(cycles=300)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("mean", result.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(runfiles.run_post("wake_up_post.py", folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
