import contextlib
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
import unittest

import numpy as np

from model import blocks
from model.blocks import BlockError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CASES = os.path.join(ROOT, "tests", "cases", "blocks")
PERIOD = blocks.PERIOD
BOLTZMANN = 1.380649e-23

PASSIVES = ["rin_ohm", "rd1_ohm", "r2_ohm", "rd2_ohm", "rarm_ohm", "rshunt_ohm",
            "c1_plate_f", "c2_plate_f"]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def write_raw(path, vectors, points):
    """An ngspice ASCII raw file of real vectors."""
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for k, name in enumerate(names):
            prefix = f" {point}" if k == 0 else ""
            lines.append(f"{prefix}\t{vectors[name][point]:.12e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Figures(unittest.TestCase):
    def test_known_output(self):
        found = blocks.parse_figures(read_case("passives.log"), PASSIVES)
        self.assertEqual(found["rin_ohm"], 399368)
        self.assertEqual(found["rd2_ohm"], 728843)
        self.assertAlmostEqual(found["c1_plate_f"], 1.95063e-12, delta=1e-18)

    def test_missing_figure_fails(self):
        text = read_case("passives.log").replace("rd1_ohm = 279567\n", "")
        with self.assertRaisesRegex(BlockError, "no figure for rd1_ohm"):
            blocks.parse_figures(text, PASSIVES)

    def test_garbled_line_fails(self):
        for garbled in ("rd1_ohm = 2795x67", "rd1_ohm = ", "rd1_ohm = 279567 ohm"):
            text = read_case("passives.log").replace("rd1_ohm = 279567", garbled)
            with self.assertRaisesRegex(BlockError, "rd1_ohm has no number"):
                blocks.parse_figures(text, PASSIVES)

    def test_nan_fails(self):
        for value in ("nan", "-nan", "inf"):
            text = read_case("passives.log").replace("rd1_ohm = 279567", f"rd1_ohm = {value}")
            with self.assertRaisesRegex(BlockError, "rd1_ohm is"):
                blocks.parse_figures(text, PASSIVES)

    def test_figure_printed_twice_fails(self):
        text = read_case("passives.log") + "rin_ohm = 1\n"
        with self.assertRaisesRegex(BlockError, "printed twice"):
            blocks.parse_figures(text, PASSIVES)

    def test_ngspice_error_fails(self):
        blocks.check_log(read_case("passives.log"), "passives")
        for line in ("Error: no such vector clk", "doAnalyses: TRAN:  Timestep too small"):
            with self.assertRaises(BlockError):
                blocks.check_log(read_case("passives.log") + line + "\n", "passives")


class Plausibility(unittest.TestCase):
    def setUp(self):
        self.shapes = blocks.loop_geometry()
        self.ranges = blocks.passive_ranges(self.shapes)

    def test_measured_values_pass(self):
        found = blocks.parse_figures(read_case("passives.log"), PASSIVES)
        values = {name: found[name] for name in PASSIVES if name.endswith("_ohm")}
        values["c1_f"] = 4 * found["c1_plate_f"]
        values["c2_f"] = 4 * found["c2_plate_f"]
        blocks.check_range(values, self.ranges)

    def test_implausible_value_fails(self):
        low, high = self.ranges["rd1_ohm"]
        for value in (140e3, 560e3):
            self.assertFalse(low <= value <= high)
            with self.assertRaisesRegex(BlockError, "rd1_ohm"):
                blocks.check_range({"rd1_ohm": value}, {"rd1_ohm": (low, high)})


@contextlib.contextmanager
def edited_integrators(name, edit):
    """The loop geometry read from copies of the integrators, one of them edited."""
    with tempfile.TemporaryDirectory() as folder:
        for integrator in ("integrator1.spice", "integrator2.spice"):
            shutil.copy(os.path.join(blocks.NETLIST, integrator), folder)
        path = os.path.join(folder, name)
        with open(path) as handle:
            text = edit(handle.read())
        with open(path, "w") as handle:
            handle.write(text)
        saved, blocks.NETLIST = blocks.NETLIST, folder
        try:
            yield
        finally:
            blocks.NETLIST = saved


class Geometry(unittest.TestCase):
    def test_read_from_the_netlists(self):
        shapes = blocks.loop_geometry()
        self.assertEqual(shapes["rd2"], (0.35, 778.02, 1))
        self.assertEqual(shapes["rshunt"], (0.35, 42.18, 1))
        self.assertEqual(shapes["c1"], (31.08, 31.08, 4))
        self.assertEqual(shapes["c2"], (24.85, 24.85, 4))

    def test_changed_rd2_reaches_the_parameters(self):
        with edited_integrators("integrator2.spice", lambda text: text.replace("l=778.02", "l=651.2")):
            shapes = blocks.loop_geometry()
        self.assertEqual(shapes["rd2"], (0.35, 651.2, 1))
        self.assertEqual(blocks.geometry_params(shapes)["rd2_l"], 651.2)

    def test_sides_that_differ_fail(self):
        def edit(text):
            return text.replace("xrdn dacn sp vss sky130_fd_pr__res_high_po w=0.35 l=778.02",
                                "xrdn dacn sp vss sky130_fd_pr__res_high_po w=0.35 l=700")
        with edited_integrators("integrator2.spice", edit):
            with self.assertRaisesRegex(BlockError, "differ"):
                blocks.loop_geometry()

    def test_capacitor_sides_that_differ_fail(self):
        def edit(text):
            return "".join(line + "\n" for line in text.splitlines() if not line.startswith("xc1n4 "))
        with edited_integrators("integrator1.spice", edit):
            with self.assertRaisesRegex(BlockError, "plates of c1"):
                blocks.loop_geometry()

    def test_multiplier_fails(self):
        with edited_integrators("integrator1.spice", lambda text: text.replace("l=278.77 $", "l=278.77 m=2 $")):
            with self.assertRaisesRegex(BlockError, "other than w and l"):
                blocks.loop_geometry()

    def test_header_settings(self):
        self.assertEqual(blocks.header_settings(os.path.join(CASES, "header_tt.spice")), (27.0, 1.0))


class Gain(unittest.TestCase):
    def single_pole(self, gain, pole):
        frequency = np.logspace(-2, 9, 221)
        return frequency, gain / (1 + 1j * frequency / pole)

    def test_dc_gain_and_unity_gain_frequency(self):
        frequency, gain = self.single_pole(734, 8e3)
        self.assertAlmostEqual(blocks.dc_gain(frequency, gain), 734, delta=0.01)
        self.assertAlmostEqual(blocks.unity_gain_frequency(frequency, gain) / (734 * 8e3), 1, delta=0.005)

    def test_gain_that_never_falls_fails(self):
        frequency = np.logspace(-2, 9, 221)
        with self.assertRaises(BlockError):
            blocks.unity_gain_frequency(frequency, np.full(221, 700 + 0j))

    def test_gain_not_flat_at_the_lowest_frequency_fails(self):
        frequency, gain = self.single_pole(734, 1e-3)
        with self.assertRaises(BlockError):
            blocks.dc_gain(frequency, gain)


class Noise(unittest.TestCase):
    """The OTA's devices give 50 nV/rtHz at the input plus flicker, a resistor adds its own."""

    def vectors(self, flicker):
        frequency = np.logspace(1, 4, 61)
        density = np.sqrt((50e-9) ** 2 + flicker / frequency)
        noise_gain = 1000 / (1 + 1000 * 0.01)
        ota_first = 0.6 * density * noise_gain
        ota_second = 0.8 * density * noise_gain
        resistor = np.full(61, 3e-6)
        parts = {
            "onoise.m.xint1.xota.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt": ota_first,
            "onoise.m.xint1.xota.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.5 * ota_first,
            "onoise_r.xint1.xota.xcore.xr1.rbody": ota_second,
            "onoise_r.xint1.xota.xcore.xr1.rbody_thermal": ota_second,
            "onoise_r.xint1.xrinp.rbody": resistor,
        }
        total = np.sqrt(ota_first ** 2 + ota_second ** 2 + resistor ** 2)
        return dict(frequency=frequency, onoise_spectrum=total, inoise_spectrum=total, **parts)

    def noise(self, vectors, beta=-0.01):
        frequency = np.logspace(-2, 9, 221)
        return blocks.ota_noise(vectors, ".xint1.xota.", frequency, np.full(221, 1000 + 0j),
                                frequency, np.full(221, beta + 0j))

    def test_flat_density(self):
        average, at_1khz = self.noise(self.vectors(0.0))
        self.assertAlmostEqual(average / 50e-9, 1, delta=0.002)
        self.assertAlmostEqual(at_1khz / 50e-9, 1, delta=0.002)

    def test_flicker_averaged_over_the_band(self):
        flicker = (100e-9) ** 2 * 1e3
        average, at_1khz = self.noise(self.vectors(flicker))
        expected = math.sqrt((50e-9) ** 2 + flicker * math.log(10e3 / 20) / (10e3 - 20))
        self.assertAlmostEqual(average / expected, 1, delta=0.005)
        self.assertAlmostEqual(at_1khz / math.sqrt((50e-9) ** 2 + (100e-9) ** 2), 1, delta=0.005)

    def test_feedback_factor_enters(self):
        average, _ = self.noise(self.vectors(0.0), beta=-0.02)
        self.assertAlmostEqual(average / (50e-9 * 21 / 11), 1, delta=0.002)

    def test_parts_that_do_not_add_up_fail(self):
        vectors = self.vectors(0.0)
        vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
        with self.assertRaisesRegex(BlockError, "add up"):
            self.noise(vectors)

    def test_no_device_of_the_ota_fails(self):
        vectors = self.vectors(0.0)
        with self.assertRaisesRegex(BlockError, "no noise"):
            blocks.ota_noise(vectors, ".xint2.xota.", [1, 1e9], np.array([1000 + 0j] * 2),
                             [1, 1e9], np.array([-0.01 + 0j] * 2))

    def test_raw_file(self):
        vectors = self.vectors(0.0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise1.raw")
            write_raw(path, vectors, 61)
            found = blocks.read_raw(path)
            self.assertEqual(sorted(found), sorted(vectors))
            self.assertAlmostEqual(found["frequency"][60], 1e4, delta=1e-6)
            with open(path) as handle:
                lines = handle.read().splitlines()
            with open(path, "w") as handle:
                handle.write("\n".join(lines[:-5]) + "\n")
            with self.assertRaisesRegex(BlockError, "values for 61 points"):
                blocks.read_raw(path)


class Limits(unittest.TestCase):
    def outputs(self, high_plus, low_plus, high_minus, low_minus):
        time_points = np.linspace(0, 36.5e-6, 3651)
        edge = blocks.STEP_START + blocks.STEP_HIGH
        plus = np.where(time_points < blocks.STEP_START, 0.45,
                        np.where(time_points < edge,
                                 np.maximum(low_plus, 0.45 - 0.1e6 * (time_points - blocks.STEP_START)),
                                 np.minimum(high_plus, low_plus + 0.1e6 * (time_points - edge))))
        minus = np.where(time_points < blocks.STEP_START, 0.45,
                         np.where(time_points < edge,
                                  np.minimum(high_minus, 0.45 + 0.1e6 * (time_points - blocks.STEP_START)),
                                  np.maximum(low_minus, high_minus - 0.1e6 * (time_points - edge))))
        return time_points, plus, minus

    def test_worst_side_in_both_orders(self):
        for levels in ((0.95, 0.02, 0.97, 0.04), (0.97, 0.04, 0.95, 0.02)):
            high, low = blocks.output_limits(*self.outputs(*levels), 1.0)
            self.assertAlmostEqual(high, 0.95, delta=1e-9)
            self.assertAlmostEqual(low, 0.04, delta=1e-9)

    def test_output_still_moving_fails(self):
        time_points, plus, minus = self.outputs(0.95, -2.0, 0.95, 0.02)
        with self.assertRaisesRegex(BlockError, "still moving"):
            blocks.output_limits(time_points, plus, minus, 1.0)


class Comparator(unittest.TestCase):
    def waveforms(self, delays, bits, first=1):
        """clk edges every period from 200 ns, q and qb switching after the given delays."""
        time_points = np.arange(0, 200e-9 + (len(bits) + 1.5) * PERIOD, 0.1e-9)
        clock = np.where(((time_points - 200e-9) % PERIOD < PERIOD / 2) & (time_points >= 200e-9), 1.0, 0.0)
        q = np.full(len(time_points), float(first))
        qb = 1 - q
        for k, (bit, (q_delay, qb_delay)) in enumerate(zip(bits, delays), start=1):
            edge = 200e-9 + k * PERIOD
            q[time_points >= edge + q_delay] = float(bit)
            qb[time_points >= edge + qb_delay] = float(1 - bit)
        return time_points, clock, q, qb

    def test_worst_edge_in_both_orders(self):
        bits = [0, 1, 0]
        for delays, worst in ((((3e-9, 4e-9), (9e-9, 6e-9), (2e-9, 2e-9)), 9e-9),
                              (((9e-9, 6e-9), (3e-9, 4e-9), (2e-9, 2e-9)), 9e-9),
                              (((3e-9, 4e-9), (2e-9, 2e-9), (5e-9, 12e-9)), 12e-9)):
            found = blocks.comparator_delay(*self.waveforms(delays, bits), 1.0, bits)
            self.assertAlmostEqual(found, worst, delta=0.2e-9)

    def test_wrong_bit_fails(self):
        bits = [0, 1, 0]
        waveforms = self.waveforms(((3e-9, 3e-9),) * 3, bits)
        with self.assertRaises(BlockError):
            blocks.comparator_delay(*waveforms, 1.0, [1, 0, 1])

    def test_bit_that_never_switches_fails(self):
        bits = [0, 1, 0]
        time_points, clock, q, qb = self.waveforms(((3e-9, 3e-9),) * 3, bits)
        with self.assertRaises(BlockError):
            blocks.comparator_delay(time_points, clock, q, np.zeros(len(q)), 1.0, bits)


class Pulses(unittest.TestCase):
    def waveforms(self, bits, height, late=0.0):
        """Return-to-open current from 0.1 Ts to 0.6 Ts, signed by the bit, and a summing node
        that follows it at 1 mV per uA. late adds charge to a pulse that follows the other bit."""
        time_points = np.linspace(0, len(bits) * PERIOD, len(bits) * 782 + 1)
        current = np.zeros(len(time_points))
        for k, bit in enumerate(bits):
            phase = time_points - k * PERIOD
            on = (phase >= 0.1 * PERIOD) & (phase < 0.6 * PERIOD)
            extra = late if k and bits[k - 1] != bit else 0.0
            current[on] = (1 if bit else -1) * (height + extra)
        edges = [k * PERIOD for k in range(len(bits) + 1)]
        return time_points, current / 2, -current / 2, 1e3 * current, np.zeros(len(time_points)), edges

    def test_known_areas_and_waveform(self):
        bits = [blocks.PATTERN[k % 6] for k in range(blocks.DAC_CYCLES)]
        time_points, plus, minus, sum_plus, sum_minus, edges = self.waveforms(bits, 2.5e-6, late=0.1e-6)
        found = blocks.dac_figures(time_points, plus, minus, sum_plus, sum_minus, edges, bits)
        area = 2.5e-6 * 0.5 * PERIOD
        self.assertAlmostEqual(found["q11_c"] / area, 1, delta=0.005)
        self.assertAlmostEqual(found["q00_c"] / -area, 1, delta=0.005)
        self.assertAlmostEqual(found["q10_c"] / (area * 2.6 / 2.5), 1, delta=0.005)
        self.assertAlmostEqual(found["q01_c"] / (-area * 2.6 / 2.5), 1, delta=0.005)
        self.assertEqual(len(found["vs11_v"]), blocks.WAVEFORM_POINTS)
        self.assertAlmostEqual(found["vs11_v"][30], 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(found["vs11_v"][5], 0.0, delta=1e-9)
        self.assertAlmostEqual(found["vs00_v"][30], -2.5e-3, delta=1e-9)

    def test_wrong_sign_fails(self):
        bits = [blocks.PATTERN[k % 6] for k in range(blocks.DAC_CYCLES)]
        time_points, plus, minus, sum_plus, sum_minus, edges = self.waveforms(bits, 2.5e-6)
        with self.assertRaises(BlockError):
            blocks.dac_figures(time_points, minus, plus, sum_plus, sum_minus, edges, bits)


class Command(unittest.TestCase):
    def run_command(self, **settings):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(settings)
        return subprocess.run([sys.executable, "-m", "model.blocks"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def test_without_the_environment_fails(self):
        done = self.run_command()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_command(SIGNOFF_DIR=folder, SIGNOFF_HEADER=os.path.join(folder, "absent.spice"),
                                    SIGNOFF_NETLIST=os.path.join(CASES, "no_cells.spice"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("absent.spice", done.stderr)
        self.assertNotIn(" = ", done.stdout)


class NgspiceError(unittest.TestCase):
    def test_error_in_a_run_fails(self):
        saved, blocks.MODEL = blocks.MODEL, CASES
        try:
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(BlockError, "broken: .*vmissing"):
                    blocks.run_deck(folder, "broken", None, os.path.join(ROOT, "tests", "cases", "deck", "header.spice"),
                                    os.path.join(CASES, "no_cells.spice"))
        finally:
            blocks.MODEL = saved


class ResistorNoise(unittest.TestCase):
    """A lone 400k res_high_po at 27 C, simulated: its open-circuit noise is 4kTR."""

    def test_lone_resistor(self):
        pdk = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write(read_case("header_tt.spice").replace("$PDK_ROOT", pdk))
            params = blocks.geometry_params(blocks.loop_geometry())
            started = time.monotonic()
            output, _ = blocks.run_deck(folder, "resistor_noise", params, header,
                                        os.path.join(CASES, "no_cells.spice"))
            self.assertLess(time.monotonic() - started, 30)
        found = blocks.parse_figures(output, ["lone_noise_v_rthz", "rin_noise_a_rthz"])
        thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 400e3)
        self.assertAlmostEqual(thermal, 81.4e-9, delta=0.1e-9)
        self.assertAlmostEqual(found["lone_noise_v_rthz"] / thermal, 1, delta=0.05)
        self.assertAlmostEqual(found["rin_noise_a_rthz"] / (thermal / 400e3), 1, delta=0.05)


if __name__ == "__main__":
    unittest.main()
