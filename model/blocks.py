"""Block runs at one corner that give the loop model its parameters."""

import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from measure.bitstream import MeasureError, interpolate, read_wrdata, rising_edges
from measure.pulse import isi, period_areas
from model.deck import ROOT, DeckError, compose
from model.parameters import FIGURES as PLAUSIBLE

MODEL = os.path.join(ROOT, "model")
PERIOD = 781.25e-9
BOLTZMANN = 1.380649e-23
TIMEOUT = 600

# Network figures that passives.sp prints for each side
SIDES = ("rin", "rd1", "r2", "rd2")
CAPACITORS = ("c1", "c2")
SIDE_MISMATCH = 0.01
NOISE_TOLERANCE = 0.02

# Input steps of ota_integrator.sp, which must match its tstep, trise and tfall
STEP_START = 0.5e-6
STEP_HIGH = 12e-6
STEP_LOW = 24e-6

# dac_pulse.sp runs the bits 1 0 0 1 1 0 1 0 0 from its first clock edge
PATTERN = [1, 0, 0, 1, 1, 0]
DAC_CYCLES = 9
ONE_AFTER_ONE = 4
ZERO_AFTER_ZERO = 8
WAVEFORM_POINTS = 100

COMPARATOR_CYCLES = 4

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=(.*)$")
FAILURE = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|singular matrix", re.I)


class BlockError(Exception):
    pass


# Reading ngspice output

def parse_figures(text, names):
    """Values printed as `name = number` for every name asked for, each exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise BlockError(f"line {number}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BlockError(f"line {number}: {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(found[name]):
            raise BlockError(f"line {number}: {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError("no figure for " + ", ".join(missing))
    return found


def check_log(text, deck):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BlockError(f"{deck}: {line.strip()}")


def read_raw(path):
    """Real vectors of an ngspice ASCII raw file, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    points, names, start = None, [], None
    for index, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise BlockError(f"{path} is not real data")
        elif line.startswith("Variables:"):
            cursor = index + 1
            while cursor < len(lines) and not lines[cursor].startswith("Values:"):
                names.append(lines[cursor].split()[1])
                cursor += 1
            start = cursor + 1
            break
    if not points or not names or start is None:
        raise BlockError(f"{path} has no header")
    try:
        values = [float(line.split()[-1]) for line in lines[start:] if line.strip()]
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from error
    if len(values) != points * len(names):
        raise BlockError(f"{path}: {len(values)} values for {points} points of {len(names)} vectors")
    data = np.array(values).reshape(points, len(names))
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def columns(path, names):
    try:
        return [np.array(column) for column in read_wrdata(path, names)]
    except MeasureError as error:
        raise BlockError(str(error)) from error


# Corner settings

def header_settings(header):
    """Temperature and supply of the corner, from the header's .temp and .param lines."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {header}: {error}") from error
    temp = re.search(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not temp or not vdd:
        raise BlockError(f"{header} lacks .temp or vdd")
    return float(temp.group(1)), float(vdd.group(1))


# Plausibility

def check_range(values, ranges):
    for name, (low, high) in ranges.items():
        if not low <= values[name] <= high:
            raise BlockError(f"{name} = {values[name]:.6g} lies outside {low:.4g} to {high:.4g}")


def both_sides(found, element, unit):
    """Mean of the two sides, which must agree, because the model takes one value for both."""
    plus, minus = found[f"{element}_p_{unit}"], found[f"{element}_n_{unit}"]
    if plus <= 0 or minus <= 0:
        raise BlockError(f"{element} reads {plus:.6g} and {minus:.6g}")
    if abs(plus / minus - 1) > SIDE_MISMATCH:
        raise BlockError(f"{element} differs between the sides: {plus:.6g} and {minus:.6g}")
    return (plus + minus) / 2


def t_network(transfer, load):
    """Arm and shunt of a symmetric T network from its two differential port figures.

    transfer is the voltage at one outer end over the current into the held inner end, with
    both outer ends driven apart; load is what one inner end sees with the outer ends at 0 V.
    With h the half shunt, transfer = 2 arm + arm^2/h and load = arm + arm h/(arm + h),
    which give arm = transfer load/(transfer + load).
    """
    if not (math.isfinite(transfer) and math.isfinite(load)) or transfer <= 0 or load <= 0:
        raise BlockError(f"T network reads {transfer:.6g} ohm across and {load:.6g} ohm of load")
    arm = transfer * load / (transfer + load)
    rest = load - arm
    if not 0 < rest < arm:
        raise BlockError(f"T network of {transfer:.6g} ohm across and {load:.6g} ohm of load has no shunt")
    return arm, 2 * rest * arm / (arm - rest)


# Measurements

def log_interpolate(frequency, values, at):
    return np.interp(np.log(at), np.log(frequency), values)


def dc_gain(frequency, gain):
    """Gain at the lowest frequency, which must sit on the flat part."""
    if abs(np.angle(gain[0], deg=True)) > 1:
        raise BlockError(f"gain at {frequency[0]:.3g} Hz has a phase of {np.angle(gain[0], deg=True):.2f} deg")
    return abs(gain[0])


def unity_gain_frequency(frequency, gain):
    """A0 times the -3 dB frequency, the unity-gain frequency of the single-pole fit.

    The ratio of output to summing node levels out near C1/(C1 + Cload) above the OTA's
    bandwidth, because C1 couples the summing node straight to the output, so the ratio's
    own crossing of 1 says little.
    """
    magnitude = abs(gain)
    corner = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if len(below) == 0 or below[0] == 0:
        raise BlockError("the gain never falls 3 dB")
    k = below[0]
    fraction = math.log(corner / magnitude[k - 1]) / math.log(magnitude[k] / magnitude[k - 1])
    pole = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
    return magnitude[0] * pole


def device_contributions(vectors):
    """Each device's output noise, leaving out the parts that ngspice lists under it."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    whole = [name for name in names
             if not any(other != name and (name.startswith(other + ".") or name.startswith(other + "_"))
                        for other in names)]
    return {name: vectors[name] for name in whole}


def ota_noise(vectors, path, gain_frequency, gain, beta_frequency, beta):
    """Input-referred density of the OTA's own devices, and the band average from 20 Hz to 10 kHz.

    Their output noise is divided by the noise gain A/(1 - A*beta) of the integrator, with A the
    in-place gain and beta the feedback factor from the outputs to the summing nodes.
    """
    frequency = vectors.get("frequency")
    if frequency is None or "onoise_spectrum" not in vectors:
        raise BlockError("noise run without its spectrum")
    parts = device_contributions(vectors)
    total = np.sqrt(sum(value ** 2 for value in parts.values()))
    if np.max(abs(total / vectors["onoise_spectrum"] - 1)) > 0.01:
        raise BlockError("device noise does not add up to the output noise")
    own = [value for name, value in parts.items() if path in name]
    if not own:
        raise BlockError(f"no noise from devices under {path}")
    output = np.sqrt(sum(value ** 2 for value in own))

    def at_noise(source_frequency, values):
        return (log_interpolate(source_frequency, values.real, frequency)
                + 1j * log_interpolate(source_frequency, values.imag, frequency))

    a, b = at_noise(gain_frequency, gain), at_noise(beta_frequency, beta)
    noise_gain = abs(a / (1 - a * b))
    if np.min(noise_gain) < 1:
        raise BlockError("noise gain below 1")
    density = output / noise_gain
    band = np.linspace(20, 10e3, 4000)
    power = np.exp(log_interpolate(frequency, np.log(density ** 2), band))
    average = math.sqrt(np.trapezoid(power, band) / (band[-1] - band[0]))
    at_1khz = math.exp(log_interpolate(frequency, np.log(density), 1e3))
    return average, at_1khz


def stop_level(time_points, values, start, end, centre):
    """Level where the output, driven hard from one side to the other, stops following.

    The linear rate is taken while the output is within 0.1 V of its centre, and the output
    has stopped once it moves at less than a tenth of that rate over 100 ns.
    """
    grid = np.arange(start, end, 20e-9)
    level = np.interp(grid, time_points, values)
    inside = np.nonzero(abs(level - centre) < 0.1)[0]
    if len(inside) < 3:
        raise BlockError(f"output never within 0.1 V of {centre:.3f} V between {start * 1e6:.1f} and {end * 1e6:.1f} us")
    rate = abs(np.polyfit(grid[inside], level[inside], 1)[0])
    slope = abs(level[5:] - level[:-5]) / (grid[5] - grid[0])
    for k in range(inside[-1], len(slope)):
        if slope[k] < rate / 10:
            return level[k + 5]
    raise BlockError(f"output still moving at {end * 1e6:.1f} us")


def output_limits(time_points, plus, minus, supply):
    """Per-side high and low levels where the outputs stop following, worst of the two sides."""
    rise_end = STEP_START + STEP_HIGH
    fall_end = rise_end + STEP_LOW
    highs, lows = [], []
    for values in (plus, minus):
        centre = interpolate(list(time_points), list(values), STEP_START)
        for start, end in ((STEP_START, rise_end), (rise_end, fall_end)):
            level = stop_level(time_points, values, start, end, centre)
            (highs if level > centre else lows).append(level)
    if len(highs) != 2 or len(lows) != 2:
        raise BlockError("each output must reach one limit on each side")
    high, low = min(highs), max(lows)
    if not supply / 2 < high <= supply + 0.05 or not -0.05 <= low < supply / 2:
        raise BlockError(f"output limits {low:.3f} V and {high:.3f} V")
    return high, low


def crossings(time_points, values, threshold):
    above = values >= threshold
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (threshold - values[k]) / (values[k + 1] - values[k])
        found.append(time_points[k] + fraction * (time_points[k + 1] - time_points[k]))
    return found


def comparator_delay(time_points, clock, q, qb, supply, bits):
    """Worst delay from a clk edge to the later of the q and qb crossings, with the bit checked."""
    edges = rising_edges(list(time_points), list(clock), supply / 2)
    if len(edges) < len(bits) + 1:
        raise BlockError(f"{len(edges)} clock edges, expected {len(bits) + 1}")
    q_edges = crossings(time_points, q, supply / 2)
    qb_edges = crossings(time_points, qb, supply / 2)
    worst = 0.0
    for edge, bit in zip(edges[1:], bits):
        window = edge + PERIOD / 2
        q_after = [t for t in q_edges if edge < t < window]
        qb_after = [t for t in qb_edges if edge < t < window]
        if len(q_after) != 1 or len(qb_after) != 1:
            raise BlockError(f"edge at {edge * 1e9:.1f} ns: q and qb did not each switch once")
        level = interpolate(list(time_points), list(q - qb), window)
        if (level > 0) != (bit == 1):
            raise BlockError(f"edge at {edge * 1e9:.1f} ns latched the wrong bit")
        worst = max(worst, q_after[0] - edge, qb_after[0] - edge)
    return worst


def dac_figures(time_points, plus, minus, sum_plus, sum_minus, edges, bits):
    """Charge of each pair of bits, and the summing node difference over two periods."""
    difference = list(plus - minus)
    try:
        areas = period_areas(list(time_points), difference, edges)
        pairs = isi(areas[1:], bits[1:])
    except MeasureError as error:
        raise BlockError(str(error)) from error
    result = {
        "q11_c": pairs["one_after_one"],
        "q10_c": pairs["one_after_zero"],
        "q00_c": pairs["zero_after_zero"],
        "q01_c": pairs["zero_after_one"],
    }
    summing = sum_plus - sum_minus
    for key, period in (("vs11_v", ONE_AFTER_ONE), ("vs00_v", ZERO_AFTER_ZERO)):
        if bits[period] != bits[period - 1] or bits[period] != (1 if key == "vs11_v" else 0):
            raise BlockError(f"period {period} is not the pair {key}")
        start, stop = edges[period], edges[period + 1]
        samples = np.linspace(start, stop, WAVEFORM_POINTS, endpoint=False)
        result[key] = [float(v) for v in np.interp(samples, time_points, summing)]
    return result


# Runs

def run_deck(folder, name, params=None, header=None, netlist=None):
    try:
        text = compose(os.path.join(MODEL, f"{name}.sp"), header, netlist, params)
    except DeckError as error:
        raise BlockError(str(error)) from error
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT, env=dict(os.environ, TMPDIR="/tmp"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"{name}: ngspice did not finish: {error}") from error
    seconds = time.monotonic() - started
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {done.returncode}")
    check_log(output, name)
    return output, seconds


def passives(folder, header, netlist, temperature):
    """Each network measured at its ports, and the thermal noise of each element."""
    names = [f"{element}_{side}_ohm" for element in SIDES for side in "pn"]
    names += [f"{element}_{side}_f" for element in CAPACITORS for side in "pn"]
    names += ["t_transfer_ohm", "t_load_ohm"]
    output, seconds = run_deck(folder, "passives", None, header, netlist)
    found = parse_figures(output, names)
    values = {f"{element}_ohm": both_sides(found, element, "ohm") for element in SIDES}
    values["rarm_ohm"], values["rshunt_ohm"] = t_network(found["t_transfer_ohm"], found["t_load_ohm"])
    for element in CAPACITORS:
        values[f"{element}_f"] = both_sides(found, element, "f")
    check_range(values, {name: PLAUSIBLE[name] for name in values})

    # Each element's noise is taken as thermal from its measured value, so the network's own
    # noise at each summing node must be exactly that of its conductance there
    kelvin = temperature + 273.15
    for element in ("rin", "rd1", "r2", "rd2", "rarm", "rshunt"):
        values[f"{element}_noise_a_rthz"] = math.sqrt(4 * BOLTZMANN * kelvin / values[f"{element}_ohm"])
    names = [f"net{index}_{figure}" for index in (1, 2) for figure in ("conductance_s", "noise_a_rthz")]
    output, more = run_deck(folder, "resistor_noise", None, header, netlist)
    noise = parse_figures(output, names)
    for index in (1, 2):
        conductance, density = noise[f"net{index}_conductance_s"], noise[f"net{index}_noise_a_rthz"]
        if conductance <= 0:
            raise BlockError(f"network {index} has a conductance of {conductance:.6g} S at its summing node")
        ratio = density / math.sqrt(4 * BOLTZMANN * kelvin * conductance)
        if abs(ratio - 1) > NOISE_TOLERANCE:
            raise BlockError(f"network {index} makes {ratio:.4f} of its thermal noise at its summing node")
        values[f"net{index}_noise_ratio"] = ratio
    return values, {"passives": seconds, "resistor_noise": more}


def otas(folder, header, netlist, supply):
    output, seconds = run_deck(folder, "ota_integrator", None, header, netlist)
    operating = parse_figures(output, ["ota1_op_cm_v", "ota2_op_cm_v", "ota1_op_diff_v",
                                       "ota2_op_diff_v", "vcm_v"])
    for ota in ("ota1", "ota2"):
        if abs(operating[f"{ota}_op_cm_v"] - operating["vcm_v"]) > 0.05:
            raise BlockError(f"{ota} output common mode {operating[f'{ota}_op_cm_v']:.3f} V")
        if abs(operating[f"{ota}_op_diff_v"]) > 0.01:
            raise BlockError(f"{ota} output difference {operating[f'{ota}_op_diff_v']:.4f} V")

    gain_columns = columns(os.path.join(folder, "gain.txt"),
                           ["frequency", "gain1_re", "gain1_im", "gain2_re", "gain2_im"])
    beta_columns = columns(os.path.join(folder, "beta.txt"),
                           ["frequency", "beta1_re", "beta1_im", "beta2_re", "beta2_im"])
    limit_columns = columns(os.path.join(folder, "limits.txt"),
                            ["time", "v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"])
    values = {}
    for index, ota in ((1, "ota1"), (2, "ota2")):
        gain = gain_columns[2 * index - 1] + 1j * gain_columns[2 * index]
        beta = beta_columns[2 * index - 1] + 1j * beta_columns[2 * index]
        values[f"{ota}_a0"] = dc_gain(gain_columns[0], gain)
        values[f"{ota}_ugb_hz"] = unity_gain_frequency(gain_columns[0], gain)
        high, low = output_limits(limit_columns[0], limit_columns[2 * index - 1],
                                  limit_columns[2 * index], supply)
        values[f"{ota}_out_high_v"], values[f"{ota}_out_low_v"] = high, low
        vectors = read_raw(os.path.join(folder, f"noise{index}.raw"))
        average, at_1khz = ota_noise(vectors, f".xint{index}.xota.", gain_columns[0], gain,
                                     beta_columns[0], beta)
        values[f"{ota}_noise_v_rthz"], values[f"{ota}_noise_1khz_v_rthz"] = average, at_1khz
        check_range(values, {
            f"{ota}_a0": (3, 1e5),
            f"{ota}_ugb_hz": (0.1e6, 50e6),
            f"{ota}_noise_v_rthz": (5e-9, 2e-6),
            f"{ota}_noise_1khz_v_rthz": (5e-9, 2e-6),
        })
    return values, {"ota_integrator": seconds}


def comparator(folder, header, netlist, supply):
    _, seconds = run_deck(folder, "comparator_delay", None, header, netlist)
    time_points, clock, q, qb = columns(os.path.join(folder, "comparator.txt"),
                                        ["time", "v(clk)", "v(q)", "v(qb)"])
    bits = [1 if k % 2 == 0 else 0 for k in range(COMPARATOR_CYCLES - 1)]
    values = {"comparator_delay_s": comparator_delay(time_points, clock, q, qb, supply, bits)}
    check_range(values, {"comparator_delay_s": (0.2e-9, 100e-9)})
    return values, {"comparator_delay": seconds}


def dacs(folder, header, netlist, supply):
    _, seconds = run_deck(folder, "dac_pulse", None, header, netlist)
    names = ["time", "v(clk)", "v(q)", "v(qb)", "i(vmeas1p)", "i(vmeas1n)", "i(vmeas2p)",
             "i(vmeas2n)", "v(xint1.sp)", "v(xint1.sn)", "v(xint2.sp)", "v(xint2.sn)"]
    data = dict(zip(names, columns(os.path.join(folder, "dac_pulse.txt"), names)))
    time_points = data["time"]
    edges = rising_edges(list(time_points), list(data["v(clk)"]), supply / 2)
    if len(edges) < DAC_CYCLES + 1:
        raise BlockError(f"{len(edges)} clock edges, expected {DAC_CYCLES + 1}")
    edges = edges[:DAC_CYCLES + 1]
    bits = [PATTERN[k % len(PATTERN)] for k in range(DAC_CYCLES)]
    for k, bit in enumerate(bits):
        for fraction in (0.08, 0.35, 0.62, 0.95):
            at = edges[k] + fraction * PERIOD
            level = interpolate(list(time_points), list(data["v(q)"] - data["v(qb)"]), at)
            if (level > 0) != (bit == 1):
                raise BlockError(f"period {k}: the comparator did not hold a {bit}")

    values = {}
    for index in (1, 2):
        found = dac_figures(time_points, data[f"i(vmeas{index}p)"], data[f"i(vmeas{index}n)"],
                            data[f"v(xint{index}.sp)"], data[f"v(xint{index}.sn)"], edges, bits)
        for key, value in found.items():
            values[f"dac{index}_{key}"] = value
        check_range(values, {
            f"dac{index}_q11_c": (50e-15, 5e-12),
            f"dac{index}_q10_c": (50e-15, 5e-12),
            f"dac{index}_q00_c": (-5e-12, -50e-15),
            f"dac{index}_q01_c": (-5e-12, -50e-15),
        })
        for key in ("vs11_v", "vs00_v"):
            peak = max(abs(v) for v in values[f"dac{index}_{key}"])
            if peak > 0.1:
                raise BlockError(f"dac{index}_{key} reaches {peak:.3f} V")
    return values, {"dac_pulse": seconds}


def characterise(folder, header, netlist):
    """Every model parameter at the corner of the header, in SI units."""
    os.makedirs(folder, exist_ok=True)
    temperature, supply = header_settings(header)
    values, seconds = {}, {}
    for found, taken in (passives(folder, header, netlist, temperature),
                         otas(folder, header, netlist, supply),
                         comparator(folder, header, netlist, supply),
                         dacs(folder, header, netlist, supply)):
        values.update(found)
        seconds.update(taken)
    values["run_seconds"] = seconds
    return values


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"blocks: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        values = characterise(folder, header, netlist)
    except (BlockError, MeasureError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump(values, handle, indent=1)
    for name, value in values.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        elif name.startswith("dac"):
            print(f"{name[:-2]}_peak_v = {max(value, key=abs):.6g}")
    for name, seconds in values["run_seconds"].items():
        print(f"{name} run: {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
