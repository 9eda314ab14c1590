"""The model's record-to-record range of SNDR, HD2 and HD3 against the transistor-level spectrum.

Usage: python3 -m model.spectrum_check MODEL_RUNS SPECTRUM_RUNS [--corner tt,ff_hot] [--plot PNG]
(MODEL_RUNS holds the model bench's folder for each corner with its figures.json, SPECTRUM_RUNS
the spectrum bench's folder for each corner with its post.log and bits.npy)"""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

from measure.spectrum import SpectrumError, harmonic, power_spectrum, sndr
from model.loop import PERIOD, simulate
from model.parameters import ParameterError, from_blocks

RECORD = 4096
SETTLE = 256
RECORDS = 64
TONE_BIN = 9
BAND_BINS = 32
LEVEL_DBFS = -6.0
VCM = 0.45
POINTS = (5, 50, 95)
NAMES = ("sndr_db", "hd2_dbc", "hd3_dbc")

# post.log prints two decimals
PRINTED_TOLERANCE = 0.006


class CheckError(RuntimeError):
    pass


def corner_parameters(folder):
    path = os.path.join(folder, "figures.json")
    try:
        with open(path) as handle:
            figures = json.load(handle)["figures"]
        return from_blocks(figures, VCM)
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: {error}") from error


def record_input(records, settle=SETTLE):
    """The -6 dBFS tone at bin 9 of 4096, one sample a period, in units of full scale."""
    n = np.arange(settle + records * RECORD)
    return 10 ** (LEVEL_DBFS / 20) * np.sin(2 * np.pi * TONE_BIN * n / RECORD)


def model_records(p, records=RECORDS, settle=SETTLE):
    """Bits (+1 or -1) of the model's records, noise off, one row a record.

    The records are consecutive stretches of one run after its settling. The input repeats
    exactly every record, so the records differ only by the state that the loop has reached
    at each start, which is the spread that one transistor record is drawn from."""
    bits = simulate(p, record_input(records, settle), noise=False)["bits"]
    return 2.0 * bits[settle:].reshape(records, RECORD) - 1


def record_figures(bits):
    """SNDR, HD2 and HD3 of one record in the spectrum bench's terms."""
    return (sndr(bits, TONE_BIN, BAND_BINS)[2],
            harmonic(bits, TONE_BIN, 2, BAND_BINS),
            harmonic(bits, TONE_BIN, 3, BAND_BINS))


def model_range(p, records=RECORDS, settle=SETTLE):
    """5, 50 and 95 % points of each figure over the records, with the records' figures and bits."""
    bits = model_records(p, records, settle)
    distinct = len({row.tobytes() for row in bits})
    if distinct < 2:
        raise CheckError(f"the model's {records} records are all the same bitstream")
    values = np.array([record_figures(row) for row in bits])
    points = {name: np.percentile(values[:, column], POINTS) for column, name in enumerate(NAMES)}
    return {"points": points, "values": values, "bits": bits, "distinct": distinct}


def read_printed(path):
    """name = number lines of a post's log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    printed = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            printed[name] = float(value)
        except ValueError as error:
            raise CheckError(f"{path}: {name} = {value} is not a number") from error
    missing = [name for name in NAMES if name not in printed or not math.isfinite(printed[name])]
    if missing:
        raise CheckError(f"{path} gives no {', '.join(missing)}")
    return printed


def transistor_record(folder):
    """The spectrum run's record and figures. The figures are taken again from bits.npy and
    must agree with what its post printed, so that both come from the same record."""
    path = os.path.join(folder, "bits.npy")
    try:
        bits = np.load(path, allow_pickle=False)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if bits.shape != (RECORD,) or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise CheckError(f"{path} is not a record of {RECORD} bits of +1 or -1")
    printed = read_printed(os.path.join(folder, "post.log"))
    try:
        figures = dict(zip(NAMES, record_figures(bits)))
    except SpectrumError as error:
        raise CheckError(f"{path}: {error}") from error
    for name in NAMES:
        if abs(figures[name] - printed[name]) > PRINTED_TOLERANCE:
            raise CheckError(f"{folder}: {name} is {figures[name]:.3f} from bits.npy "
                             f"but post.log printed {printed[name]:.2f}")
    return {"bits": bits, "figures": figures}


def placement(value, points):
    """Where a figure lies against the model's 5 to 95 % range."""
    if value < points[0]:
        return "below"
    if value > points[-1]:
        return "above"
    return "inside"


def spectrum_dbfs(bits):
    """Per-bin power of a +-1 record against a full-scale sine (power 0.5), in dB."""
    return 10 * np.log10(np.maximum(power_spectrum(bits), 1e-20) / 0.5)


def median_record(result):
    """The model record whose SNDR lies nearest the 50 % point."""
    sndr_values = result["values"][:, 0]
    index = int(np.argmin(np.abs(sndr_values - result["points"]["sndr_db"][1])))
    return result["bits"][index], sndr_values[index]


def plot(path, corners, results, transistors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.fft.rfftfreq(RECORD, PERIOD)
    shown = frequency <= 20e3
    figure, axes = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 3.4), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        model_bits, model_sndr = median_record(results[corner])
        transistor = transistors[corner]
        axis.plot(frequency[shown] / 1e3, spectrum_dbfs(model_bits)[shown], color="tab:gray", lw=1,
                  label=f"model, median record ({model_sndr:.1f} dB)")
        axis.plot(frequency[shown] / 1e3, spectrum_dbfs(transistor["bits"])[shown], color="tab:blue", lw=1,
                  label=f"transistors ({transistor['figures']['sndr_db']:.1f} dB)")
        axis.axvline(10, color="tab:red", lw=0.8, ls="--")
        axis.text(10.2, -40, "10 kHz", color="tab:red", fontsize=7)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("frequency, kHz", fontsize=8)
        axis.set_xlim(0, 20)
        axis.set_ylim(-130, 0)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6.5, loc="upper right")
    axes[0][0].set_ylabel("dBFS per bin (Hann, 4096 points)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("model_runs")
    parser.add_argument("spectrum_runs")
    parser.add_argument("--corner", default="tt,ff_hot")
    parser.add_argument("--plot")
    parser.add_argument("--records", type=int, default=RECORDS)
    arguments = parser.parse_args(argv[1:])
    corners = [name for name in arguments.corner.split(",") if name]
    if not corners or arguments.records < 20:
        print("spectrum_check: need at least one corner and 20 records", file=sys.stderr)
        return 1

    results, transistors = {}, {}
    try:
        for corner in corners:
            transistors[corner] = transistor_record(os.path.join(arguments.spectrum_runs, corner))
            p = corner_parameters(os.path.join(arguments.model_runs, corner))
            results[corner] = model_range(p, arguments.records)
    except (CheckError, ParameterError, SpectrumError) as error:
        print(f"spectrum_check: {error}", file=sys.stderr)
        return 1

    outside = []
    for corner in corners:
        result = results[corner]
        print(f"{corner}: model over {arguments.records} records ({result['distinct']} distinct), noise off")
        print(f"  {'figure':8} {'5 %':>8} {'50 %':>8} {'95 %':>8} {'transistors':>12}")
        for name in NAMES:
            points = result["points"][name]
            value = transistors[corner]["figures"][name]
            where = placement(value, points)
            print(f"  {name:8} {points[0]:8.2f} {points[1]:8.2f} {points[2]:8.2f} {value:12.2f}  {where}")
            if name == "sndr_db" and where != "inside":
                outside.append(corner)
    if arguments.plot:
        plot(arguments.plot, corners, results, transistors)
        print(f"plot written to {arguments.plot}")
    if outside:
        print(f"verdict: the transistor SNDR lies outside the model's 5 to 95 % range at {', '.join(outside)}")
        return 1
    print("verdict: the transistor SNDR lies inside the model's 5 to 95 % range at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
