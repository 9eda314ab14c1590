import math
import os
import tempfile
import unittest

from bench import bias_start_post
from bench.bias_start_post import RATIO, SLOPE
from measure.bitstream import MeasureError, read_wrdata
from measure.settle import design_current

import runfiles
from runfiles import write_columns

STEP = 0.05e-6
END = 300e-6
RESISTANCE = 128e3
TARGET = design_current(SLOPE, RATIO, RESISTANCE, 27.0)
UP = 11e-6
DIP_BACK = 200e-6 + 22e-6
PD_RISE = 100e-6
PD_FALL = 120e-6
DIGITAL = 1.8


def grid():
    return [k * STEP for k in range(int(round(END / STEP)) + 1)]


def rising(t, start, tau):
    return 0.0 if t < start else TARGET * (1 - math.exp(-(t - start) / tau))


def ramp(t):
    return min(1.0, max(0.0, (t - 1e-6) / 10e-6))


def dip(t):
    if 200e-6 <= t < 201e-6:
        return 1.0 - 0.7 * (t - 200e-6) / 1e-6
    if 201e-6 <= t < 221e-6:
        return 0.3
    if 221e-6 <= t < DIP_BACK:
        return 0.3 + 0.7 * (t - 221e-6) / 1e-6
    return ramp(t)


def write_run(folder, restart_tau=3e-6, pd_held=20e-6, stopped=True, restarts=True):
    """A bias_start.txt: every supply case settles with a 1 us time constant from its supply,
    the restart case with restart_tau from pd falling."""
    fall = PD_RISE + pd_held
    rows = []
    for t in grid():
        pd = DIGITAL if PD_RISE <= t < fall else 0.0
        if t < PD_RISE:
            restart = rising(t, UP, 1e-6)
        elif t < fall:
            restart = TARGET if not stopped else 0.0
        else:
            restart = rising(t, fall, restart_tau) if restarts else 0.0
        dipped = rising(t, DIP_BACK, 1e-6) if t >= 200e-6 else rising(t, UP, 1e-6)
        rows.append([t, ramp(t), ramp(t), ramp(t), dip(t), ramp(t), pd,
                     rising(t, UP, 1e-6), rising(t, UP, 1e-6), rising(t, UP, 1e-6), dipped, restart,
                     TARGET, -3.2e-6, -0.23e-6, 0.45, 0.064, -0.064 / RESISTANCE])
    return write_columns(os.path.join(folder, "bias_start.txt"), bias_start_post.COLUMNS, rows)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Release(unittest.TestCase):
    def columns(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **options)
            return dict(zip(bias_start_post.COLUMNS,
                            read_wrdata(os.path.join(folder, "bias_start.txt"), bias_start_post.COLUMNS)))

    def test_fall_time(self):
        columns = self.columns()
        fall, stopped = bias_start_post.pd_release(columns["time"], columns["v(pdin5)"], columns["i(vib5)"], TARGET)
        self.assertAlmostEqual(fall, PD_FALL, delta=STEP)
        self.assertEqual(stopped, 0.0)

    def test_short_pulse_fails(self):
        columns = self.columns(pd_held=10e-6)
        with self.assertRaises(MeasureError):
            bias_start_post.pd_release(columns["time"], columns["v(pdin5)"], columns["i(vib5)"], TARGET)

    def test_running_bias_fails(self):
        columns = self.columns(stopped=False)
        with self.assertRaises(MeasureError):
            bias_start_post.pd_release(columns["time"], columns["v(pdin5)"], columns["i(vib5)"], TARGET)


class Post(unittest.TestCase):
    def run_post(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **options)
            return runfiles.run_post("bias_start_post.py", folder, temp="27")

    def test_restart_is_the_worst_case(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        # A time constant of tau enters 1 % after tau * ln 100
        self.assertAlmostEqual(values["settle_restart_us"], 3 * math.log(100), delta=0.05)
        self.assertAlmostEqual(values["settle_ramp10_us"], math.log(100) + 0.01, delta=0.05)
        self.assertAlmostEqual(values["settle_us"], values["settle_restart_us"], places=6)

    def test_supply_case_is_the_worst_case(self):
        values = figures(self.run_post(restart_tau=0.5e-6))
        self.assertAlmostEqual(values["settle_restart_us"], 0.5 * math.log(100), delta=0.05)
        supply_cases = [values[f"settle_{name}_us"] for name in bias_start_post.CASES]
        self.assertAlmostEqual(values["settle_us"], max(supply_cases), places=6)
        self.assertGreater(values["settle_us"], values["settle_restart_us"])

    def test_bias_running_in_power_down_gives_no_value(self):
        result = self.run_post(stopped=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_no_restart_gives_no_value(self):
        result = self.run_post(restarts=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = runfiles.run_post("bias_start_post.py", folder, temp="27")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_run(folder)
            with open(path, "a") as handle:
                handle.write("1.0e-4 garbage\n")
            result = runfiles.run_post("bias_start_post.py", folder, temp="27")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
