import json
import os
import subprocess
import sys
import tempfile
import unittest

from flow import run as flow
from flow.run import FlowError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

TIMING = """Startpoint: bit_in (input port clocked by clk_dig)
          319.636   slack (MET)
setup_slack_ns = 319.6356
hold_slack_ns = 0.2592
slew_violations = 0
capacitance_violations = 2
fanout_violations = 0
[INFO ANT-0002] Found 0 net violations.
antenna_violations = 1
"""


def corner(setup, hold, slew=0, capacitance=0, fanout=0, antenna=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "slew_violations": slew,
            "capacitance_violations": capacitance, "fanout_violations": fanout,
            "antenna_violations": antenna}


class ReadTiming(unittest.TestCase):
    def test_figures_read(self):
        figures = flow.read_timing(TIMING)
        self.assertAlmostEqual(figures["setup_slack_ns"], 319.6356)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.2592)
        self.assertEqual(figures["capacitance_violations"], 2)
        self.assertEqual(figures["antenna_violations"], 1)

    def test_missing_figure_fails(self):
        with self.assertRaises(FlowError):
            flow.read_timing(TIMING.replace("hold_slack_ns = 0.2592\n", ""))
        with self.assertRaises(FlowError):
            flow.read_timing("")

    def test_garbled_figure_fails(self):
        with self.assertRaises(FlowError):
            flow.read_timing(TIMING.replace("0.2592", "nan"))
        with self.assertRaises(FlowError):
            flow.read_timing(TIMING.replace("0.2592", "fast"))
        with self.assertRaises(FlowError):
            flow.read_timing(TIMING.replace("capacitance_violations = 2", "capacitance_violations = 1.5"))

    def test_unconstrained_slack_fails(self):
        with self.assertRaises(FlowError):
            flow.read_timing(TIMING.replace("319.6356", "1e+30"))

    def test_repeated_figure_fails(self):
        with self.assertRaises(FlowError):
            flow.read_timing(TIMING + "setup_slack_ns = 3.0\n")


class Summary(unittest.TestCase):
    def test_worst_of_both_corners_in_both_orders(self):
        slow = corner(310.0, 2.0)
        fast = corner(350.0, 0.25)
        for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            setup, hold, violations = flow.summarize(corners, 0)
            self.assertEqual((setup, hold, violations), (310.0, 0.25, 0))

    def test_negative_slack_kept(self):
        setup, hold, _ = flow.summarize({"slow": corner(-1.5, 0.3), "fast": corner(2.0, -0.02)}, 0)
        self.assertEqual((setup, hold), (-1.5, -0.02))

    def test_violations_add_up(self):
        slow = corner(300.0, 1.0, slew=3, capacitance=1, antenna=2)
        fast = corner(300.0, 1.0, fanout=1, antenna=2)
        for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            self.assertEqual(flow.summarize(corners, 5)[2], 5 + 2 + 4)

    def test_no_corner_fails(self):
        with self.assertRaises(FlowError):
            flow.summarize({}, 0)


class RoutingDrc(unittest.TestCase):
    def test_report_entries_counted(self):
        report = ("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
                  "violation type: Metal Spacing\n\tsrcs: net3\n")
        self.assertEqual(flow.count_drc(report), 2)
        self.assertEqual(flow.count_drc(""), 0)

    def test_metric_read(self):
        metrics = json.dumps({"detailedroute__route__drc_errors__iter:0": 101,
                              "detailedroute__route__drc_errors": 3})
        self.assertEqual(flow.read_drc_metric(metrics), 3)

    def test_missing_or_garbled_metric_fails(self):
        for text in ("{}", "not json", json.dumps({"detailedroute__route__drc_errors": "ERR"})):
            with self.assertRaises(FlowError):
                flow.read_drc_metric(text)


class ClockPower(unittest.TestCase):
    def test_current_read(self):
        text = "Total 1.185e-05 2.99e-06 3.8e-09 1.485e-05 100.0%\npd_clock_ua = 8.2508\n"
        self.assertAlmostEqual(flow.read_power(text), 8.2508)

    def test_missing_repeated_or_garbled_fails(self):
        for text in ("", "pd_clock_ua = 8.2\npd_clock_ua = 8.2\n", "pd_clock_ua = nan\n",
                     "pd_clock_ua = -1\n", "pd_clock_ua = 0\n", "pd_clock_ua = eight\n"):
            with self.assertRaises(FlowError):
                flow.read_power(text)


class MissingTool(unittest.TestCase):
    def test_no_openroad_gives_no_value(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=folder, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, "-m", "flow.run"], cwd=ROOT,
                                    env=environment, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("slack", result.stdout)
            self.assertNotIn("violations", result.stdout)


if __name__ == "__main__":
    unittest.main()
