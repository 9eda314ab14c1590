import os
import re
import tempfile
import unittest

from bench import comparator_post
from measure.bitstream import interpolate

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
START = 200e-9
CYCLES = 20
SUPPLY = 1.0
RAMP = 1e-9


def deck_inputs():
    """Values across that the deck's input takes after its six 1 mV edges, in order."""
    values = []
    with open(os.path.join(runfiles.ROOT, "bench", "comparator.sp")) as handle:
        for line in handle:
            match = re.match(r"\+ \{tchange\+(\d+)\*ts\} \S+ \{tchange\+\d+\*ts\+2n\} (\S+?)\)?$", line.strip())
            if match and int(match.group(1)) >= 5:
                values.append(float(match.group(2)))
    return values


DECK_INPUTS = deck_inputs()


def ramp(points, at, low, high):
    """A 1 ns edge from low to high whose midpoint is at `at`."""
    points.append((at - RAMP / 2, low))
    points.append((at + RAMP / 2, high))


def write_run(folder, delays_ns=(5.0,), qb_lag_ns=2.0, first_bit=0, inverted=False, stuck_after=None,
              glitch_at=None, wrong_large=(), large_delay_ns=None, toggling=False):
    """A comparator.txt as the bench writes it: clk rises at START and every period after.

    At the k-th clock edge q moves to the k-th bit after delays_ns[k] (the last value repeats)
    and qb follows it qb_lag_ns later. The first edge, which the post leaves out, latches
    first_bit, the 1 mV edges alternate from a 1, and each large input latches its sign, or
    the other bit where toggling asks for a bit that only alternates.
    inverted latches every counted 1 mV bit the wrong way, stuck_after stops q and qb from that
    edge on, and glitch_at adds a pulse on q after that edge. wrong_large lists large inputs,
    by their place in the deck's list, latched the wrong way, and large_delay_ns sets the delay
    of every large input's decision.
    """
    end = START + CYCLES * PERIOD
    clock, q, qb = [(0.0, 0.0)], [(0.0, SUPPLY * (1 - first_bit))], [(0.0, SUPPLY * first_bit)]
    for k in range(CYCLES):
        edge = START + k * PERIOD
        ramp(clock, edge, 0.0, SUPPLY)
        ramp(clock, edge + PERIOD / 2, SUPPLY, 0.0)
        if stuck_after is not None and k >= stuck_after:
            continue
        bit = first_bit if k == 0 else k % 2
        large = k - comparator_post.SMALL_EDGES
        if large >= 0 and not toggling:
            bit = 1 if DECK_INPUTS[large] > 0 else 0
        if inverted and 0 < k < comparator_post.SMALL_EDGES:
            bit = 1 - bit
        if large in wrong_large:
            bit = 1 - bit
        delay = delays_ns[min(k, len(delays_ns) - 1)] * 1e-9
        if large >= 0 and large_delay_ns is not None:
            delay = large_delay_ns * 1e-9
        target = SUPPLY * bit
        if q[-1][1] != target:
            ramp(q, edge + delay, q[-1][1], target)
            ramp(qb, edge + delay + qb_lag_ns * 1e-9, qb[-1][1], SUPPLY - target)
        if glitch_at == k:
            at = edge + delay + 20e-9
            level = q[-1][1]
            ramp(q, at, level, SUPPLY - level)
            ramp(q, at + 5e-9, SUPPLY - level, level)
    for points in (clock, q, qb):
        points.append((end, points[-1][1]))

    times = sorted({t for points in (clock, q, qb) for t, _ in points})
    signals = []
    for points in (clock, q, qb):
        at = [t for t, _ in points]
        values = [v for _, v in points]
        signals.append([interpolate(at, values, t) for t in times])
    rows = list(zip(times, *signals))
    return write_columns(os.path.join(folder, "comparator.txt"), comparator_post.COLUMNS, rows)


def run(folder, **settings):
    return runfiles.run_post("comparator_post.py", folder, **settings)


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Post(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def assert_no_value(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("decision_ns", result.stdout)

    def test_known_delay(self):
        # The later of the pair is qb, 2 ns behind q
        write_run(self.folder, delays_ns=(5.0,))
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["decision_ns"], 7.0, places=3)
        self.assertEqual(values["decisions"], 5)
        self.assertEqual(values["large_wrong"], 0)

    def test_worst_edge_in_either_order(self):
        # The slow edge is a 1 in one run and a 0 in the other
        for delays in ((5.0, 5.0, 5.0, 17.0, 5.0), (5.0, 17.0, 5.0, 5.0, 5.0, 5.0)):
            write_run(self.folder, delays_ns=delays)
            result = run(self.folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures(result)["decision_ns"], 19.0, places=3)

    def test_threshold_follows_vdd(self):
        # Edges 1 ns long from 0 to 1 V read at 0.45 V: clk and a rising qb cross 0.05 ns
        # early, a falling qb 0.05 ns late
        write_run(self.folder)
        values = figures(run(self.folder, vdd="0.9"))
        self.assertAlmostEqual(values["decision_ns"], 7.1, places=3)

    def test_wrong_bit_gives_no_value(self):
        write_run(self.folder, inverted=True)
        self.assert_no_value(run(self.folder))

    def test_first_edge_latched_wrong_gives_no_value(self):
        # A 1 at the first edge leaves q still at 1 for the first counted edge
        write_run(self.folder, first_bit=1)
        self.assert_no_value(run(self.folder))

    def test_stuck_outputs_give_no_value(self):
        write_run(self.folder, stuck_after=3)
        self.assert_no_value(run(self.folder))

    def test_second_switch_gives_no_value(self):
        write_run(self.folder, glitch_at=2)
        self.assert_no_value(run(self.folder))

    def test_too_few_edges_gives_no_value(self):
        path = write_run(self.folder)
        with open(path) as handle:
            lines = handle.readlines()
        cut = [line for line in lines[1:] if float(line.split()[0]) < START + 2.6 * PERIOD]
        with open(path, "w") as handle:
            handle.writelines([lines[0]] + cut)
        self.assert_no_value(run(self.folder))

    def test_large_inputs_follow_the_deck(self):
        # Each size once of each sign, with both sign changes and repeats
        self.assertEqual(comparator_post.LARGE_INPUTS, DECK_INPUTS)
        self.assertEqual(len(DECK_INPUTS), CYCLES - comparator_post.SMALL_EDGES)
        self.assertEqual(sorted(DECK_INPUTS), sorted([size * sign for size in (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.87)
                                                      for sign in (1, -1)]))
        signs = [1] + [1 if across > 0 else -1 for across in DECK_INPUTS]
        changes = sum(a != b for a, b in zip(signs, signs[1:]))
        self.assertEqual((changes, len(DECK_INPUTS) - changes), (8, 6))

    def test_toggling_comparator_is_wrong_where_the_sign_repeats(self):
        write_run(self.folder, toggling=True)
        self.assertEqual(figures(run(self.folder))["large_wrong"], 6)

    def test_wrong_large_decisions_counted_once_each(self):
        for wrong in ((3,), (0, 13), (4, 5, 6, 7, 8, 9, 10, 11)):
            write_run(self.folder, wrong_large=wrong)
            result = run(self.folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figures(result)["large_wrong"], len(wrong))

    def test_every_large_decision_inverted(self):
        write_run(self.folder, wrong_large=range(len(comparator_post.LARGE_INPUTS)))
        self.assertEqual(figures(run(self.folder))["large_wrong"], len(comparator_post.LARGE_INPUTS))

    def test_large_decision_read_at_the_falling_edge(self):
        # Right by the falling edge at half a period counts as right, after it as wrong
        write_run(self.folder, large_delay_ns=350.0)
        self.assertEqual(figures(run(self.folder))["large_wrong"], 0)
        write_run(self.folder, large_delay_ns=420.0)
        self.assertEqual(figures(run(self.folder))["large_wrong"], 8)

    def test_wrong_large_decisions_leave_the_1mv_figure(self):
        write_run(self.folder, delays_ns=(5.0, 9.0, 5.0), wrong_large=(2,))
        values = figures(run(self.folder))
        self.assertAlmostEqual(values["decision_ns"], 11.0, places=3)
        self.assertEqual(values["large_wrong"], 1)

    def test_run_cut_before_the_last_large_input_gives_no_value(self):
        path = write_run(self.folder)
        with open(path) as handle:
            lines = handle.readlines()
        cut = [line for line in lines[1:] if float(line.split()[0]) < START + (CYCLES - 0.7) * PERIOD]
        with open(path, "w") as handle:
            handle.writelines([lines[0]] + cut)
        self.assert_no_value(run(self.folder))

    def test_missing_file_fails(self):
        self.assert_no_value(run(self.folder))

    def test_garbled_file_fails(self):
        path = write_run(self.folder)
        with open(path, "a") as handle:
            handle.write("1.0e-5 0.5 garbage\n")
        self.assert_no_value(run(self.folder))

    def test_missing_column_fails(self):
        write_columns(os.path.join(self.folder, "comparator.txt"), ["time", "v(clk)", "v(q)"],
                      [(0.0, 0.0, 0.0), (1e-6, 1.0, 1.0)])
        self.assert_no_value(run(self.folder))


if __name__ == "__main__":
    unittest.main()
