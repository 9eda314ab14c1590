import os
import sys
import tempfile
import unittest

from bench import power_down_post
from measure.bitstream import MeasureError, read_wrdata

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
START = 1e-6
SUPPLY = 1.0
DIGITAL = 1.8
WINDOW_START = START + 23 * PERIOD


def waveform(vdd_ua=0.3, vrefp_ua=0.02, vrefn_ua=-0.01, vdig_ua=0.05, early_ua=2.0,
             g=None, a=None, vbn=None, vbp=None, bit_high=None, vdd=None, vdig=None,
             step=PERIOD / 20):
    """Rows of a power_down.txt: 32 cycles after a 1 us ramp. Each node argument is
    (time from, time to, level) and overrides its resting level in that stretch."""
    def level(override, rest, t):
        if override and override[0] <= t <= override[1]:
            return override[2]
        return rest

    switch = START + 12.5 * PERIOD
    rows = []
    for k in range(int(round((START + 32 * PERIOD) / step)) + 1):
        t = k * step
        phase = ((t - START) / PERIOD) % 1 if t >= START else 0.9
        clk = SUPPLY if t >= START and phase < 0.5 else 0.0
        drawn = early_ua if t < switch else vdd_ua
        rows.append((t, clk, level(bit_high, 0.0, t), level(vdig, DIGITAL, t), level(vdd, SUPPLY, t),
                     level(g, SUPPLY - 0.001, t), level(a, 0.001, t), level(vbn, 0.002, t),
                     level(vbp, SUPPLY - 0.001, t), -drawn * 1e-6, -vrefp_ua * 1e-6,
                     -vrefn_ua * 1e-6, -vdig_ua * 1e-6))
    return rows


def write(folder, rows, header=None):
    write_columns(os.path.join(folder, "power_down.txt"), header or power_down_post.COLUMNS, rows)


def run(folder, **settings):
    return runfiles.run_post("power_down_post.py", folder, **{"vdig": str(DIGITAL), **settings})


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Stopped(unittest.TestCase):
    def setUp(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveform(g=(WINDOW_START + PERIOD, WINDOW_START + 2 * PERIOD, 0.97)))
            self.columns = read_wrdata(os.path.join(folder, "power_down.txt"), power_down_post.COLUMNS)

    def test_distances_from_the_rails(self):
        distances = power_down_post.off_rail(self.columns, WINDOW_START, START + 31 * PERIOD)
        self.assertAlmostEqual(distances["g"], 0.03, places=9)
        self.assertAlmostEqual(distances["a"], 0.001, places=9)
        self.assertAlmostEqual(distances["vbn"], 0.002, places=9)
        self.assertAlmostEqual(distances["vbp"], 0.001, places=9)

    def test_window_without_samples_fails(self):
        with self.assertRaises(MeasureError):
            power_down_post.off_rail(self.columns, 1.0, 2.0)


class Post(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def refused(self, **options):
        write(self.folder, waveform(**options))
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("pd_ua", result.stdout)

    def test_known_currents(self):
        write(self.folder, waveform())
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        # 0.3 uA from vdd, 0.02 uA from vrefp, 0.01 uA back into vrefn and 0.05 uA from vdig
        self.assertAlmostEqual(values["vdd_ua"], 0.3, places=4)
        self.assertAlmostEqual(values["vrefp_ua"], 0.02, places=4)
        self.assertAlmostEqual(values["vrefn_ua"], -0.01, places=4)
        self.assertAlmostEqual(values["vdig_ua"], 0.05, places=4)
        self.assertAlmostEqual(values["pd_ua"], 0.38, places=4)
        self.assertAlmostEqual(values["g_off_rail_mv"], 1.0, places=3)

    def test_settling_before_the_window_is_left_out(self):
        write(self.folder, waveform(early_ua=50.0, g=(0, START + 10 * PERIOD, 0.4),
                                    vbn=(0, START + 10 * PERIOD, 0.6)))
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result)["pd_ua"], 0.38, places=4)

    def test_dead_supply_gives_no_value(self):
        # every node of an unpowered modulator sits at 0 V and draws nothing
        self.refused(vdd=(0, 1, 0.0), g=(0, 1, 0.0), vbp=(0, 1, 0.0), vdd_ua=0.0, vrefp_ua=0.0,
                     vrefn_ua=0.0, vdig_ua=0.0)

    def test_sagging_digital_supply_gives_no_value(self):
        self.refused(vdig=(WINDOW_START + PERIOD, WINDOW_START + 2 * PERIOD, 0.9 * DIGITAL))

    def test_missing_digital_supply_setting_fails(self):
        write(self.folder, waveform())
        environment = dict(os.environ, SIGNOFF_DIR=self.folder, SIGNOFF_VDD="1.0")
        environment.pop("SIGNOFF_VDIG", None)
        result = runfiles.subprocess.run([sys.executable, "-m", "bench.power_down_post"], cwd=runfiles.ROOT,
                                         env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("pd_ua", result.stdout)

    def test_core_running_gives_no_value(self):
        self.refused(g=(0, 1, 0.6), a=(0, 1, 0.4))

    def test_g_off_its_rail_gives_no_value(self):
        self.refused(g=(WINDOW_START + PERIOD, WINDOW_START + 2 * PERIOD, SUPPLY - 0.08))

    def test_a_off_its_rail_gives_no_value(self):
        self.refused(a=(WINDOW_START + PERIOD, WINDOW_START + 2 * PERIOD, 0.08))

    def test_vbn_off_its_rail_gives_no_value(self):
        self.refused(vbn=(WINDOW_START + PERIOD, WINDOW_START + 2 * PERIOD, 0.08))

    def test_vbp_off_its_rail_gives_no_value(self):
        self.refused(vbp=(WINDOW_START + PERIOD, WINDOW_START + 2 * PERIOD, SUPPLY - 0.08))

    def test_bit_high_gives_no_value(self):
        self.refused(bit_high=(WINDOW_START + 3 * PERIOD, WINDOW_START + 3.5 * PERIOD, DIGITAL))

    def test_short_run_fails(self):
        write(self.folder, [row for row in waveform() if row[0] < START + 20 * PERIOD])
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("pd_ua", result.stdout)

    def test_missing_file_fails(self):
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("pd_ua", result.stdout)

    def test_missing_column_fails(self):
        write(self.folder, [row[:-1] for row in waveform()], power_down_post.COLUMNS[:-1])
        self.assertNotEqual(run(self.folder).returncode, 0)

    def test_garbled_line_fails(self):
        write(self.folder, waveform())
        with open(os.path.join(self.folder, "power_down.txt"), "a") as handle:
            handle.write("1.0e-4 garbage\n")
        self.assertNotEqual(run(self.folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
