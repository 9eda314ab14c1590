import math
import os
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

PASSIVES = [f"{element}_{side}_{unit}" for element, unit in (("rin", "ohm"), ("rd1", "ohm"), ("r2", "ohm"),
                                                              ("rd2", "ohm"), ("c1", "f"), ("c2", "f"))
            for side in "pn"] + ["t_transfer_ohm", "t_load_ohm"]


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
        self.assertEqual(found["rin_p_ohm"], 399368)
        self.assertEqual(found["rd2_n_ohm"], 775048)
        self.assertEqual(found["t_transfer_ohm"], 48.4394e6)
        self.assertAlmostEqual(found["c1_p_f"], 7.8025e-12, delta=1e-18)

    def test_missing_figure_fails(self):
        text = read_case("passives.log").replace("rd1_p_ohm = 278323\n", "")
        with self.assertRaisesRegex(BlockError, "no figure for rd1_p_ohm"):
            blocks.parse_figures(text, PASSIVES)

    def test_garbled_line_fails(self):
        for garbled in ("rd1_p_ohm = 2783x23", "rd1_p_ohm = ", "rd1_p_ohm = 278323 ohm"):
            text = read_case("passives.log").replace("rd1_p_ohm = 278323", garbled)
            with self.assertRaisesRegex(BlockError, "rd1_p_ohm has no number"):
                blocks.parse_figures(text, PASSIVES)

    def test_nan_fails(self):
        for value in ("nan", "-nan", "inf"):
            text = read_case("passives.log").replace("rd1_p_ohm = 278323", f"rd1_p_ohm = {value}")
            with self.assertRaisesRegex(BlockError, "rd1_p_ohm is"):
                blocks.parse_figures(text, PASSIVES)

    def test_figure_printed_twice_fails(self):
        text = read_case("passives.log") + "rin_p_ohm = 1\n"
        with self.assertRaisesRegex(BlockError, "printed twice"):
            blocks.parse_figures(text, PASSIVES)

    def test_ngspice_error_fails(self):
        blocks.check_log(read_case("passives.log"), "passives")
        for line in ("Error: no such vector clk", "doAnalyses: TRAN:  Timestep too small"):
            with self.assertRaises(BlockError):
                blocks.check_log(read_case("passives.log") + line + "\n", "passives")


def t_network_ports(arm, shunt):
    """Transfer and load of a T network with equal arms, from nodal analysis of both sides."""
    # nodes resp, resn, sp, sn driven; tp and tn inside
    nodes = ["resp", "resn", "sp", "sn", "tp", "tn"]
    index = {name: k for k, name in enumerate(nodes)}
    conductance = np.zeros((6, 6))
    for a, b, resistance in (("resp", "tp", arm), ("tp", "sn", arm), ("resn", "tn", arm),
                             ("tn", "sp", arm), ("tp", "tn", shunt)):
        x, y = index[a], index[b]
        conductance[x, x] += 1 / resistance
        conductance[y, y] += 1 / resistance
        conductance[x, y] -= 1 / resistance
        conductance[y, x] -= 1 / resistance

    def into_network(driven):
        voltage = np.zeros(6)
        voltage[:4] = driven
        voltage[4:] = np.linalg.solve(conductance[4:, 4:], -conductance[4:, :4] @ voltage[:4])
        return conductance @ voltage

    # current that a held node takes from the network is minus what flows into the network
    across = into_network([0.5, -0.5, 0, 0])
    transfer = 1 / (-across[index["sn"]] + across[index["sp"]])
    load = into_network([0, 0, -0.5, 0.5])
    return transfer, 1 / (load[index["sn"]] - load[index["sp"]])


class TNetwork(unittest.TestCase):
    def test_design_values(self):
        transfer, load = t_network_ports(1e6, 43e3)
        self.assertAlmostEqual(transfer / 48.51e6, 1, delta=0.001)
        self.assertAlmostEqual(load / 1.021e6, 1, delta=0.001)
        arm, shunt = blocks.t_network(transfer, load)
        self.assertAlmostEqual(arm / 1e6, 1, delta=1e-9)
        self.assertAlmostEqual(shunt / 43e3, 1, delta=1e-9)

    def test_other_values(self):
        for arm, shunt in ((0.5e6, 100e3), (2e6, 10e3), (1.2e6, 1.2e6)):
            found = blocks.t_network(*t_network_ports(arm, shunt))
            self.assertAlmostEqual(found[0] / arm, 1, delta=1e-9)
            self.assertAlmostEqual(found[1] / shunt, 1, delta=1e-9)

    def test_swapped_figures_fail(self):
        transfer, load = t_network_ports(1e6, 43e3)
        with self.assertRaisesRegex(BlockError, "no shunt"):
            blocks.t_network(load, transfer)

    def test_garbled_figures_fail(self):
        transfer, load = t_network_ports(1e6, 43e3)
        for pair in ((-transfer, load), (transfer, -load), (0, load), (transfer, float("nan")),
                     (float("inf"), load)):
            with self.assertRaises(BlockError):
                blocks.t_network(*pair)


class Sides(unittest.TestCase):
    def test_mean_of_the_sides(self):
        found = {"rin_p_ohm": 400e3, "rin_n_ohm": 402e3}
        self.assertEqual(blocks.both_sides(found, "rin", "ohm"), 401e3)

    def test_sides_that_differ_fail_in_both_orders(self):
        for plus, minus in ((7.8e-12, 5.85e-12), (5.85e-12, 7.8e-12)):
            with self.assertRaisesRegex(BlockError, "differs between the sides"):
                blocks.both_sides({"c1_p_f": plus, "c1_n_f": minus}, "c1", "f")

    def test_negative_side_fails(self):
        with self.assertRaisesRegex(BlockError, "rd1 reads"):
            blocks.both_sides({"rd1_p_ohm": -278e3, "rd1_n_ohm": -278e3}, "rd1", "ohm")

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


def write_networks(folder, edit):
    """A cell netlist in folder holding both networks, the first one edited."""
    texts = []
    for name in ("integrator1_rc.spice", "integrator2_rc.spice"):
        with open(os.path.join(ROOT, "netlist", name)) as handle:
            texts.append(handle.read())
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write(edit(texts[0]) + texts[1])
    return path


class Passives(unittest.TestCase):
    """Both networks at 27 C, simulated: the design values come back from the ports."""

    def run_passives(self, edit=lambda text: text):
        pdk = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write(read_case("header_tt.spice").replace("$PDK_ROOT", pdk))
            started = time.monotonic()
            values, _ = blocks.passives(folder, header, write_networks(folder, edit), 27.0)
            self.assertLess(time.monotonic() - started, 30)
        return values

    def test_design_values(self):
        values = self.run_passives()
        for name, design in (("rin_ohm", 400e3), ("rd1_ohm", 278.5e3), ("r2_ohm", 400e3), ("rd2_ohm", 775e3),
                             ("rarm_ohm", 1e6), ("rshunt_ohm", 43e3), ("c1_f", 7.8e-12), ("c2_f", 5e-12)):
            self.assertAlmostEqual(values[name] / design, 1, delta=0.005, msg=name)
        thermal = math.sqrt(4 * BOLTZMANN * 300.15 / 400e3)
        self.assertAlmostEqual(thermal, 203.6e-15, delta=0.1e-15)
        self.assertAlmostEqual(values["rin_noise_a_rthz"] / thermal, 1, delta=0.005)
        for index in (1, 2):
            self.assertAlmostEqual(values[f"net{index}_noise_ratio"], 1, delta=0.001)

    def test_changed_shunt_reaches_the_figures(self):
        values = self.run_passives(lambda text: text.replace("l=42.18", "l=60"))
        self.assertAlmostEqual(values["rshunt_ohm"] / 60.5e3, 1, delta=0.01)
        self.assertAlmostEqual(values["rarm_ohm"] / 1e6, 1, delta=0.005)

    def test_plate_left_out_on_one_side_fails(self):
        def edit(text):
            return "".join(line + "\n" for line in text.splitlines() if not line.startswith("xc1n4 "))
        with self.assertRaisesRegex(BlockError, "c1 differs between the sides"):
            self.run_passives(edit)

    def test_implausible_value_fails(self):
        with self.assertRaisesRegex(BlockError, "rd1_ohm"):
            self.run_passives(lambda text: text.replace("l=278.77", "l=2787.7"))

    def test_noiseless_input_resistors_fail(self):
        def edit(text):
            for side, node in (("p", "inp sn"), ("n", "inn sp")):
                text = text.replace(f"xrin{side} {node} vss sky130_fd_pr__res_high_po w=0.35 l=400.43",
                                    f"rrin{side} {node} 399368 noisy=0")
            return text
        with self.assertRaisesRegex(BlockError, "network 1 makes"):
            self.run_passives(edit)


if __name__ == "__main__":
    unittest.main()
