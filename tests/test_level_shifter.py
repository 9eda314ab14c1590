import os
import subprocess
import sys
import tempfile
import unittest

from bench import level_shifter_post
from measure.bitstream import interpolate

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
START = 200e-9
CYCLES = 14
SUPPLY = 1.0
DIGITAL = 1.8
RAMP = 1e-9
DECISION = 10e-9


def ramp(points, at, low, high):
    """A 1 ns edge from low to high whose midpoint is at `at`."""
    points.append((at - RAMP / 2, low))
    points.append((at + RAMP / 2, high))


def write_run(folder, rise_ns=(3.0,), fall_ns=(7.0,), qb_lag_ns=0.5, qb_lead_ns=0.3,
              inverted=False, stuck=False, out_high=DIGITAL, q_stuck=False, static_ua=0.1, pulse_ua=5.0):
    """A level_shifter.txt: q toggles 10 ns after each clock edge, starting with a 1.

    The k-th rising or falling edge of out lags q by rise_ns[k] or fall_ns[k] (the last value
    repeats). qb follows q by qb_lag_ns when q rises and leads it by qb_lead_ns when q falls.
    vdig delivers static_ua, plus pulse_ua for 10 ns after each decision.
    """
    end = START + CYCLES * PERIOD
    clock, q, qb, out, current = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, SUPPLY)], [(0.0, 0.0)], [(0.0, -static_ua * 1e-6)]
    rises = falls = 0
    for n in range(CYCLES):
        edge = START + n * PERIOD
        ramp(clock, edge, 0.0, SUPPLY)
        ramp(clock, edge + PERIOD / 2, SUPPLY, 0.0)
        decided = edge + DECISION
        current.append((decided, -static_ua * 1e-6))
        current.append((decided + 1e-12, -(static_ua + pulse_ua) * 1e-6))
        current.append((decided + 10e-9, -(static_ua + pulse_ua) * 1e-6))
        current.append((decided + 10e-9 + 1e-12, -static_ua * 1e-6))
        if q_stuck:
            continue
        one = n % 2 == 0
        if one:
            delay = rise_ns[min(rises, len(rise_ns) - 1)] * 1e-9
            rises += 1
            ramp(q, decided, 0.0, SUPPLY)
            ramp(qb, decided + qb_lag_ns * 1e-9, SUPPLY, 0.0)
        else:
            delay = fall_ns[min(falls, len(fall_ns) - 1)] * 1e-9
            falls += 1
            ramp(q, decided, SUPPLY, 0.0)
            ramp(qb, decided - qb_lead_ns * 1e-9, 0.0, SUPPLY)
        if not stuck:
            high = one != inverted
            ramp(out, decided + delay, out[-1][1], out_high if high else 0.0)
    for points in (clock, q, qb, out, current):
        points.append((end, points[-1][1]))

    times = sorted({t for points in (clock, q, qb, out, current) for t, _ in points})
    signals = []
    for points in (clock, q, qb, out, current):
        at = [t for t, _ in points]
        values = [v for _, v in points]
        signals.append([interpolate(at, values, t) for t in times])
    rows = list(zip(times, *signals))
    return write_columns(os.path.join(folder, "level_shifter.txt"), level_shifter_post.COLUMNS, rows)


def run(folder, **settings):
    settings.setdefault("vdig", str(DIGITAL))
    return runfiles.run_post("level_shifter_post.py", folder, **settings)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Post(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def assert_no_value(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("rise_ns", result.stdout)
        self.assertNotIn("fall_ns", result.stdout)

    def test_known_delays(self):
        write_run(self.folder)
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        # A fall counts from qb, which leads q by 0.3 ns
        self.assertAlmostEqual(values["rise_ns"], 3.0, places=3)
        self.assertAlmostEqual(values["fall_ns"], 7.3, places=3)
        self.assertEqual(values["rise_edges"], 6)
        self.assertEqual(values["fall_edges"], 6)

    def test_out_ahead_of_q_counts_from_qb(self):
        write_run(self.folder, fall_ns=(-1.0,), qb_lead_ns=2.0)
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result)["fall_ns"], 1.0, places=3)

    def test_worst_edge_in_either_order(self):
        # The first two decisions are left out, so the slow edge is the second or the last counted
        for rise, fall in (((2.0, 2.0, 9.0, 2.0), (4.0,) * 6 + (11.0,)), ((2.0,) * 6 + (9.0,), (4.0, 11.0, 4.0))):
            write_run(self.folder, rise_ns=rise, fall_ns=fall)
            result = run(self.folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = figures(result)
            self.assertAlmostEqual(values["rise_ns"], 9.0, places=3)
            self.assertAlmostEqual(values["fall_ns"], 11.3, places=3)

    def test_threshold_follows_vdig(self):
        # Edges 1 ns long from 0 to 1.8 V: read at 1.95/2 the crossing is 0.042 ns later
        write_run(self.folder)
        values = figures(run(self.folder, vdig="1.95"))
        self.assertAlmostEqual(values["rise_ns"], 3.0 + (1.95 / 2 - 0.9) / 1.8 * 1.0, places=3)

    def test_vdig_current(self):
        write_run(self.folder)
        values = figures(run(self.folder))
        self.assertAlmostEqual(values["vdig_ua"], 0.1 + 5.0 * 10e-9 / PERIOD, places=4)

    def test_inverted_out_gives_no_value(self):
        write_run(self.folder, inverted=True)
        self.assert_no_value(run(self.folder))

    def test_out_never_toggles(self):
        write_run(self.folder, stuck=True)
        self.assert_no_value(run(self.folder))

    def test_q_never_toggles(self):
        write_run(self.folder, q_stuck=True)
        self.assert_no_value(run(self.folder))

    def test_out_short_of_its_rail(self):
        write_run(self.folder, out_high=0.85 * DIGITAL)
        self.assert_no_value(run(self.folder))

    def test_out_within_its_rail_band(self):
        write_run(self.folder, out_high=0.95 * DIGITAL)
        self.assertEqual(run(self.folder).returncode, 0)

    def test_missing_vdig_fails(self):
        write_run(self.folder)
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDIG"}
        environment.update(SIGNOFF_DIR=self.folder, SIGNOFF_VDD=str(SUPPLY))
        self.assert_no_value(subprocess.run([sys.executable, "-m", "bench.level_shifter_post"],
                                            cwd=runfiles.ROOT, env=environment,
                                            capture_output=True, text=True))

    def test_missing_file_fails(self):
        self.assert_no_value(run(self.folder))

    def test_garbled_file_fails(self):
        path = write_run(self.folder)
        with open(path, "a") as handle:
            handle.write("1.0e-5 0.5 garbage\n")
        self.assert_no_value(run(self.folder))


if __name__ == "__main__":
    unittest.main()
