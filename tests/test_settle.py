import math
import unittest

from measure.settle import SettleError, design_current, final_value, settle_time, supply_settled, thermal_voltage, worst

STEP = 0.1e-6
TAU = 2e-6
TARGET = 1e-6


def grid(end):
    return [k * STEP for k in range(int(round(end / STEP)) + 1)]


def rising(time, start, final=TARGET, tau=TAU):
    return [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in time]


class DesignCurrent(unittest.TestCase):
    def test_known_value(self):
        # 2 * 1.2 * 25.69 mV * ln 8 / 128k at 25 C
        current = design_current(1.2, 8, 128e3, 25.0)
        self.assertAlmostEqual(thermal_voltage(25.0), 25.693e-3, delta=0.01e-3)
        self.assertAlmostEqual(current, 1.0012e-6, delta=0.001e-6)

    def test_bad_resistance(self):
        with self.assertRaises(SettleError):
            design_current(1.2, 8, 0.0, 27.0)


class Supply(unittest.TestCase):
    def test_ramp_end(self):
        time = grid(20e-6)
        supply = [min(1.0, t / 10e-6) for t in time]
        self.assertAlmostEqual(supply_settled(time, supply), 9.99e-6, delta=0.02e-6)

    def test_dip_end(self):
        time = grid(60e-6)
        supply = [0.3 if 20e-6 <= t < 40e-6 else min(1.0, t / 5e-6) for t in time]
        self.assertAlmostEqual(supply_settled(time, supply), 40e-6, delta=STEP)

    def test_never_rises(self):
        time = grid(10e-6)
        with self.assertRaises(SettleError):
            supply_settled(time, [1.0] * len(time))


class FinalValue(unittest.TestCase):
    def test_ramp_mean_on_uneven_steps(self):
        time = [0.0, 1e-6, 3e-6, 3.5e-6, 7e-6, 10e-6]
        # mean of a ramp over its last 4 us is its value 2 us before the end
        self.assertAlmostEqual(final_value(time, [t * 1e5 for t in time], 4e-6), 0.8, delta=1e-12)

    def test_span_too_long(self):
        time = grid(10e-6)
        with self.assertRaises(SettleError):
            final_value(time, [TARGET] * len(time), 20e-6)


class Settle(unittest.TestCase):
    def test_exponential(self):
        time = grid(100e-6)
        current = rising(time, 5e-6)
        # enters 1 % at tau * ln 100
        self.assertAlmostEqual(settle_time(time, current, 5e-6, TARGET), TAU * math.log(100), delta=0.01e-6)

    def test_overshoot_from_above(self):
        time = grid(100e-6)
        current = [TARGET * (1 + 0.5 * math.exp(-t / TAU)) for t in time]
        self.assertAlmostEqual(settle_time(time, current, 0.0, TARGET), TAU * math.log(50), delta=0.01e-6)

    def test_inside_at_event(self):
        time = grid(100e-6)
        self.assertEqual(settle_time(time, [TARGET] * len(time), 10e-6, TARGET), 0.0)

    def test_rests_5_pct_off(self):
        time = grid(100e-6)
        for final in (0.95 * TARGET, 1.05 * TARGET):
            current = rising(time, 5e-6, final=final)
            self.assertAlmostEqual(settle_time(time, current, 5e-6, TARGET), TAU * math.log(100), delta=0.01e-6)

    def test_rests_15_pct_off(self):
        time = grid(100e-6)
        for final in (0.85 * TARGET, 1.15 * TARGET):
            current = rising(time, 5e-6, final=final)
            with self.assertRaisesRegex(SettleError, "not within 10%"):
                settle_time(time, current, 5e-6, TARGET)

    def test_never_starts(self):
        time = grid(100e-6)
        current = rising(time, 5e-6, final=0.01 * TARGET)
        with self.assertRaisesRegex(SettleError, "not within 10%"):
            settle_time(time, current, 5e-6, TARGET)
        with self.assertRaisesRegex(SettleError, "not within 10%"):
            settle_time(time, [0.0] * len(time), 5e-6, TARGET)

    def test_band_too_short(self):
        time = grid(100e-6)
        # enters at 35 + 9.2 us, 55.8 us before the end
        self.assertAlmostEqual(settle_time(time, rising(time, 35e-6), 35e-6, TARGET), TAU * math.log(100), delta=0.01e-6)
        # enters at 45 + 9.2 us, 45.8 us before the end
        with self.assertRaisesRegex(SettleError, "in the band for"):
            settle_time(time, rising(time, 45e-6), 45e-6, TARGET)

    def test_still_creeping(self):
        time = grid(200e-6)
        # 3 % per 100 us: inside 1 % of the tail mean for about 43 us only
        current = [0.0 if t < 5e-6 else TARGET * (0.95 + 0.03 * (t - 100e-6) / 100e-6) for t in time]
        with self.assertRaisesRegex(SettleError, "in the band for"):
            settle_time(time, current, 5e-6, TARGET)

    def test_garbled(self):
        time = grid(100e-6)
        current = rising(time, 5e-6)
        current[100] = float("nan")
        with self.assertRaises(SettleError):
            settle_time(time, current, 5e-6, TARGET)
        with self.assertRaises(SettleError):
            settle_time(time[:-1], rising(time, 5e-6), 5e-6, TARGET)


class Worst(unittest.TestCase):
    def test_late_case_in_both_orders(self):
        time = grid(100e-6)
        early = settle_time(time, rising(time, 5e-6), 5e-6, TARGET)
        late = settle_time(time, rising(time, 5e-6, tau=3 * TAU), 5e-6, TARGET)
        self.assertAlmostEqual(late, 3 * early, delta=0.05e-6)
        self.assertEqual(worst([early, late]), late)
        self.assertEqual(worst([late, early]), late)

    def test_missing_case(self):
        with self.assertRaises(SettleError):
            worst([1e-6, None])
        with self.assertRaises(SettleError):
            worst([])


if __name__ == "__main__":
    unittest.main()
