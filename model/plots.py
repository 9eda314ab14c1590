"""Datasheet plots from the runs under one signoff output folder.

Usage: python3 -m model.plots RUNS OUT
RUNS is a signoff --out folder's spec/ with model runs at every corner, and ota1_loop
and dac_isi at tt; OUT receives the PNG files."""

import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.bitstream import read_wrdata, rising_edges  # noqa: E402
from measure.spectrum import power_spectrum  # noqa: E402
from model.bench import BAND_HZ, sndr_run  # noqa: E402
from model.loop import PERIOD  # noqa: E402
from model.parameters import from_blocks  # noqa: E402

VCM = 0.45
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)
NARROW_LEVELS_DBFS = (-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0)
SIZE = (5.0, 3.2)


def printed(folder, name):
    """A figure that a command bench printed as 'name = value' in its log."""
    with open(os.path.join(folder, "command.log")) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0] == name and words[1] == "=":
                return float(words[2])
    raise ValueError(f"{folder}/run.log has no {name}")


def model_run(runs, corner):
    with open(os.path.join(runs, "model", corner, "figures.json")) as handle:
        figures = json.load(handle)["figures"]
    return from_blocks(figures, VCM)


def worst_model_run(runs):
    base = os.path.join(runs, "model")
    corners = sorted(os.listdir(base))
    scores = {corner: printed(os.path.join(base, corner), "sndr_db") for corner in corners}
    corner = min(scores, key=scores.get)
    return corner, model_run(runs, corner)


def spectrum_plot(p, corner, out):
    run = sndr_run(p)
    power = power_spectrum(2.0 * run["bits"] - 1)
    frequency = np.arange(len(power)) / (len(run["bits"]) * PERIOD)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-20), linewidth=0.5)
    axes.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS, Hann)")
    axes.set_title(f"model at {corner}, -6 dBFS: SNDR {run['sndr_db']:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_spectrum.png"), dpi=110)
    plt.close(figure)


def level_plot(p, corner, out):
    levels = np.array(LEVELS_DBFS, dtype=float)
    values = [sndr_run(p, level)["sndr_db"] for level in levels]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, values, marker="o", markersize=3)
    axes.axhline(68, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.set_title(f"model at {corner}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_sndr_level.png"), dpi=110)
    plt.close(figure)


def narrow_level_plot(p, corner, out):
    """SNDR against level in the 5 kHz band that the decimator keeps at a ratio of 128."""
    levels = np.array(NARROW_LEVELS_DBFS, dtype=float)
    values = [sndr_run(p, level)["sndr_5khz_db"] for level in levels]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, values, marker="o", markersize=3)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 5 kHz (dB)")
    axes.set_title(f"model at {corner}, ratio 128 (5 kHz band)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "sndr_level_5khz.png"), dpi=110)
    plt.close(figure)


def loop_gain_plot(folder, out):
    # wrdata writes a complex vector as two columns under one name, real then imaginary
    table = np.loadtxt(os.path.join(folder, "ota1_loop_gain.txt"), skiprows=1)
    frequency, gain = table[:, 0], table[:, 1] + 1j * table[:, 2]
    figure, magnitude = plt.subplots(figsize=SIZE)
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="C0")
    magnitude.set_xlabel("frequency (Hz)")
    magnitude.set_ylabel("loop gain (dB)", color="C0")
    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase = magnitude.twinx()
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color="C1")
    phase.set_ylabel("phase (deg)", color="C1")
    magnitude.set_title("ota1 in its integrator, extracted, tt", fontsize=9)
    magnitude.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "ota1_loop_gain.png"), dpi=110)
    plt.close(figure)


def pulse_plot(folder, out):
    names = ["time", "v(clk)", "i(vmeasp)", "i(vmeasn)"]
    time, clock, plus, minus = (np.array(c) for c in read_wrdata(os.path.join(folder, "dac_isi.txt"), names))
    edges = rising_edges(list(time), list(clock), 0.5)
    # The current through the summing node alternates from one time step to the next
    # (trapezoidal integration), so we plot the mean of adjacent steps, which keeps the area
    current = np.abs(plus - minus)
    current = np.concatenate([(current[:-1] + current[1:]) / 2, current[-1:]])

    # pattern 1 0 0 1 1 0 from the first edge: period 9 is a 1 after a 0, period 10 a 1 after a 1
    figure, axes = plt.subplots(figsize=SIZE)
    for period, label in ((9, "1 after 0"), (10, "1 after 1")):
        start, end = edges[period], edges[period + 1]
        keep = (time >= start) & (time <= end)
        axes.plot((time[keep] - start) * 1e9, current[keep] * 1e6, label=label)
    axes.set_xlabel("time after clk (ns)")
    axes.set_ylabel("DAC current (uA, p - n)")
    axes.set_title("first DAC into its integrator, tt", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "dac_pulses.png"), dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    corner, p = worst_model_run(runs)
    spectrum_plot(p, corner, out)
    level_plot(p, corner, out)
    narrow_level_plot(model_run(runs, "tt"), "tt", out)
    loop_gain_plot(os.path.join(runs, "ota1_loop", "tt"), out)
    pulse_plot(os.path.join(runs, "dac_isi", "tt"), out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
