import math
import os
import tempfile
import unittest

from measure import pulse
from measure.bitstream import MeasureError, interpolate

import runfiles
from runfiles import write_columns

PERIOD = 781.25e-9
PATTERN = [1, 0, 0, 1, 1, 0]


class Charge(unittest.TestCase):
    def test_constant_current(self):
        time = [0.0, 1e-6, 2e-6]
        self.assertAlmostEqual(pulse.charge(time, [1e-6] * 3, 0.0, 2e-6), 2e-12, delta=1e-20)

    def test_window_between_samples(self):
        # A ramp of 1 uA/us integrated from 0.5 us to 1.5 us is 1 pC
        time = [0.0, 1e-6, 2e-6]
        current = [0.0, 1e-6, 2e-6]
        self.assertAlmostEqual(pulse.charge(time, current, 0.5e-6, 1.5e-6), 1e-12, delta=1e-20)

    def test_window_outside_fails(self):
        with self.assertRaises(MeasureError):
            pulse.charge([0.0, 1e-6], [0.0, 0.0], 0.0, 2e-6)


def pulses(bits, height, late=0.0):
    """A return-to-open current: height for half a period from 0.1 Ts, signed by the bit.

    late delays the pulse edge of a bit that follows a different one, as an NRZ DAC does."""
    time, current = [0.0], [0.0]
    for k, bit in enumerate(bits):
        start = k * PERIOD
        sign = 1 if bit else -1
        shift = late if k and bits[k - 1] != bit else 0.0
        for offset, level in ((0.1, 0), (0.1, 1), (0.6, 1), (0.6, 0)):
            time.append(start + offset * PERIOD + (1e-9 if (offset, level) in ((0.1, 1), (0.6, 0)) else 0))
            current.append(sign * height * level)
        if shift:
            # Move the rising edge by `shift`
            time[-3] += shift
            time[-4] += shift
    time.append(len(bits) * PERIOD)
    current.append(0.0)
    return time, current


class Areas(unittest.TestCase):
    def test_known_area(self):
        bits = [1, 0, 1]
        time, current = pulses(bits, 2e-6)
        edges = [k * PERIOD for k in range(4)]
        areas = pulse.period_areas(time, current, edges)
        for area, bit in zip(areas, bits):
            self.assertAlmostEqual(area, (1 if bit else -1) * 2e-6 * PERIOD / 2, delta=1e-18)

    def test_swapped_edges_fail(self):
        time, current = pulses([1, 0], 1e-6)
        with self.assertRaises(MeasureError):
            pulse.period_areas(time, current, [PERIOD, 0.0])

    def test_one_edge_fails(self):
        with self.assertRaises(MeasureError):
            pulse.period_areas([0.0, 1.0], [0.0, 0.0], [0.5])


class Isi(unittest.TestCase):
    def areas(self, one_after_zero=1.0, zero_after_one=-1.0):
        bits = PATTERN * 2
        values = []
        for k, bit in enumerate(bits):
            before = bits[k - 1] if k else None
            if bit == 1:
                values.append(one_after_zero if before == 0 else 1.0)
            else:
                values.append(zero_after_one if before == 1 else -1.0)
        return values, bits

    def test_matched(self):
        result = pulse.isi(*self.areas())
        self.assertEqual(result["isi_pct"], 0.0)
        self.assertEqual(result["isi0_pct"], 0.0)

    def test_larger_after_zero(self):
        result = pulse.isi(*self.areas(one_after_zero=1.004))
        self.assertAlmostEqual(result["isi_pct"], 0.4, places=9)
        self.assertEqual(result["isi0_pct"], 0.0)

    def test_smaller_after_zero(self):
        result = pulse.isi(*self.areas(one_after_zero=0.996))
        self.assertAlmostEqual(result["isi_pct"], 0.4, places=9)

    def test_zero_pair_both_orders(self):
        self.assertAlmostEqual(pulse.isi(*self.areas(zero_after_one=-1.003))["isi0_pct"], 0.3, places=9)
        self.assertAlmostEqual(pulse.isi(*self.areas(zero_after_one=-0.997))["isi0_pct"], 0.3, places=9)
        self.assertEqual(pulse.isi(*self.areas(zero_after_one=-0.997))["isi_pct"], 0.0)

    def test_wrong_sign_fails(self):
        areas, bits = self.areas()
        with self.assertRaises(MeasureError):
            pulse.isi([-a for a in areas], bits)

    def test_missing_transition_fails(self):
        with self.assertRaises(MeasureError):
            pulse.isi([1.0] * 6, [1] * 6)


def decaying_pulses(constants, height=1e-6, delay=5e-9, step=0.25e-9):
    """Pulses from 0.1 to 0.6 Ts of alternating sign, each decaying with its own time constant
    once the switches open `delay` after 0.6 Ts."""
    time, current = [], []
    periods = len(constants)
    for n in range(int(periods * PERIOD / step) + 1):
        t = n * step
        k = min(int(t // PERIOD), periods - 1)
        phase = t - k * PERIOD
        sign = 1 if k % 2 == 0 else -1
        off = 0.6 * PERIOD + delay
        if phase < 0.1 * PERIOD:
            level = 0.0
        elif phase < off:
            level = height
        else:
            level = height * math.exp(-(phase - off) / constants[k])
        time.append(t)
        current.append(sign * level)
    edges = [k * PERIOD for k in range(periods + 1)]
    return time, current, edges


class TailTimeConstant(unittest.TestCase):
    def test_known_constants_both_signs(self):
        time, current, edges = decaying_pulses([5e-9, 8e-9, 8e-9, 5e-9])
        found = pulse.tail_time_constant(time, current, edges, 0.5, 0.6)
        for expected, value in zip([5e-9, 8e-9, 8e-9, 5e-9], found):
            self.assertAlmostEqual(value, expected, delta=0.05e-9)

    def test_switch_delay_is_not_counted(self):
        time, current, edges = decaying_pulses([6e-9, 6e-9], delay=12e-9)
        found = pulse.tail_time_constant(time, current, edges, 0.5, 0.6)
        self.assertAlmostEqual(max(found), 6e-9, delta=0.05e-9)

    def test_no_decay_fails(self):
        time, current, edges = decaying_pulses([1.0, 1.0])
        with self.assertRaises(MeasureError):
            pulse.tail_time_constant(time, current, edges, 0.5, 0.6)

    def test_no_pulse_fails(self):
        time, current, edges = decaying_pulses([5e-9, 5e-9], height=0.0)
        with self.assertRaises(MeasureError):
            pulse.tail_time_constant(time, current, edges, 0.5, 0.6)


def write_run(folder, cycles=24, late=0.0, flip=None, railed=False, supply=1.0):
    """A dac_isi wrdata file: clock, latched bits, both DAC currents, v1 and the Rin replica."""
    start = 200e-9
    bits = [PATTERN[k % 6] for k in range(cycles)]
    shown = list(bits)
    if flip is not None:
        shown[flip] = 1 - shown[flip]
    pulse_time, pulse_current = pulses(bits, 1.25e-6, late)
    marks = set(pulse_time)
    for k in range(cycles + 1):
        for offset in (0.0, 1e-9, 5e-9, 6e-9, PERIOD / 2, PERIOD / 2 + 1e-9):
            marks.add(k * PERIOD + offset)
    names = ["time", "v(clk)", "v(q)", "v(qb)", "i(vmeasp)", "i(vmeasn)", "v(v1p)", "v(v1n)", "i(vrinend)"]
    rows = [[0.0, 0.0, 0.0, supply, 0.0, 0.0, 0.45, 0.45, 0.1 / 400e3]]
    total = 0.0
    last_t, last_i = 0.0, 0.0
    for mark in sorted(marks):
        if mark <= 0 or mark > (cycles + 0.5) * PERIOD:
            continue
        i = interpolate(pulse_time, pulse_current, min(mark, pulse_time[-1]))
        total += (mark - last_t) * (i + last_i) / 2
        last_t, last_i = mark, i
        k = int(mark // PERIOD)
        phase = mark - k * PERIOD
        clock = supply if 1e-9 <= phase < PERIOD / 2 + 1e-9 else 0.0
        if phase < 6e-9 and k > 0:
            bit = shown[k - 1]
        else:
            bit = shown[min(k, cycles - 1)]
        q, qb = (supply, 0.0) if bit else (0.0, supply)
        swing = total / 7.8e-12 / 2
        plus = 0.45 + swing + (0.5 if railed else 0.0)
        rows.append([start + mark, clock, q, qb, i / 2, -i / 2, plus, 0.45 - swing, 0.1 / 400e3])
    return write_columns(os.path.join(folder, "dac_isi.txt"), names, rows)


def run_post(folder):
    return runfiles.run_post("dac_isi_post.py", folder)



def figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


class Post(unittest.TestCase):
    def test_return_to_open_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = figures(result)
            self.assertLess(values["isi_pct"], 1e-6)
            self.assertLess(values["isi0_pct"], 1e-6)
            # 1.25 uA for half a period, with no factor of 2 on the differential current
            self.assertAlmostEqual(values["area_fc"], 1.25e-6 * PERIOD / 2 * 1e15, delta=0.01)
            self.assertAlmostEqual(values["fs_v"], 0.25, delta=1e-4)

    def test_late_pulse_after_a_change(self):
        # A pulse that starts 3.9 ns late after a change loses 1 % of its area
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, late=0.01 * PERIOD / 2)
            values = figures(run_post(folder))
            self.assertAlmostEqual(values["isi_pct"], 1.0, delta=0.01)
            self.assertAlmostEqual(values["isi0_pct"], 1.0, delta=0.01)

    def test_bit_off_pattern_gives_no_value(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, flip=10)
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("isi_pct", result.stdout)

    def test_railed_integrator_gives_no_value(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, railed=True)
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("isi_pct", result.stdout)

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, cycles=20)
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_run(folder)
            with open(path, "a") as handle:
                handle.write("2.0e-5 0.5 garbage\n")
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
