import os
import tempfile
import unittest

from bench import supply_post
from bench.bias_start_post import RATIO, SLOPE
from measure.bitstream import MeasureError
from measure.settle import design_current

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
START = 1e-6
RESISTANCE = 128e3
DIGITAL = 1.8


def waveform(early_ua=100.0, late_ua=30.0, toggle=True, probe_scale=1.0, digital_ua=2.0, step=PERIOD / 20):
    """Rows of a supply.txt: 80 cycles after a 1 us ramp, the bit toggling every cycle when asked."""
    design = design_current(SLOPE, RATIO, RESISTANCE, 27.0)
    switch = START + 46.5 * PERIOD
    rows = []
    count = int(round((START + 80 * PERIOD) / step))
    for k in range(count + 1):
        t = k * step
        phase = ((t - START) / PERIOD) % 1 if t >= START else 0.9
        clk = 1.0 if t >= START and phase < 0.5 else 0.0
        cycle = int((t - START - 0.03 * PERIOD) // PERIOD) if t >= START + 0.03 * PERIOD else -1
        bit = (cycle % 2 == 0) if toggle else True
        supply = -(early_ua if t < switch else late_ua) * 1e-6
        rows.append((t, clk, DIGITAL if bit else 0.0, DIGITAL, supply, -1.0e-6, 0.5e-6, design * probe_scale,
                     -0.064 / RESISTANCE, -digital_ua * 1e-6))
    return rows


def write(folder, rows, header=None):
    write_columns(os.path.join(folder, "supply.txt"), header or supply_post.COLUMNS, rows)


def run(folder):
    return runfiles.run_post("supply_post.py", folder, temp="27")


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


class Average(unittest.TestCase):
    def test_ramp_mean_is_its_midpoint(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(supply_post.average(time, [0, 1, 2, 3, 4], 1.0, 3.0), 2.0)

    def test_window_inside_a_sample(self):
        time = [0.0, 4.0]
        self.assertAlmostEqual(supply_post.average(time, [0.0, 4.0], 1.0, 2.0), 1.5)

    def test_pulse_train_weighs_by_time(self):
        time = [0.0, 1.0, 1.0 + 1e-9, 4.0]
        values = [3.0, 3.0, -1.0, -1.0]
        self.assertAlmostEqual(supply_post.average(time, values, 0.0, 4.0), 0.0, places=6)

    def test_window_outside_fails(self):
        with self.assertRaises(MeasureError):
            supply_post.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


class Post(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_total(self):
        write(self.folder, waveform())
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        # 30 uA from vdd, 1 uA out of vrefp, 0.5 uA into vrefn and 2 uA from vdig
        self.assertAlmostEqual(figure(result.stdout, "total_ua"), 33.5, places=2)
        self.assertAlmostEqual(figure(result.stdout, "reference_ua"), 1.5, places=3)
        self.assertAlmostEqual(figure(result.stdout, "vdig_ua"), 2.0, places=3)
        self.assertAlmostEqual(figure(result.stdout, "vdd_ua"), 30.0, places=2)

    def test_start_up_current_is_left_out(self):
        write(self.folder, waveform(early_ua=100.0, late_ua=20.0, digital_ua=0.1))
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "total_ua"), 21.6, places=2)

    def test_stuck_bitstream_gives_no_value(self):
        write(self.folder, waveform(toggle=False))
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("total_ua", result.stdout)

    def test_dead_bias_gives_no_value(self):
        write(self.folder, waveform(probe_scale=0.5))
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("total_ua", result.stdout)

    def test_runaway_bias_gives_no_value(self):
        write(self.folder, waveform(probe_scale=2.0))
        self.assertNotEqual(run(self.folder).returncode, 0)

    def test_missing_file_fails(self):
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("total_ua", result.stdout)

    def test_missing_column_fails(self):
        write(self.folder, [row[:-1] for row in waveform()], supply_post.COLUMNS[:-1])
        self.assertNotEqual(run(self.folder).returncode, 0)

    def test_garbled_line_fails(self):
        write(self.folder, waveform())
        with open(os.path.join(self.folder, "supply.txt"), "a") as handle:
            handle.write("1.0e-4 garbage\n")
        self.assertNotEqual(run(self.folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
