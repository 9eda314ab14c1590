"""Offset and DC error spread of the modulator from paired sdm_dc mismatch runs."""

import math
import os
import re
import sys

from measure.bitstream import MeasureError

INPUT_FS = 0.25
FULL_SCALE_MV = 500.0
SAMPLES = 16
PAIRING_V = 100e-6


def read_figure(path, name):
    """The value printed as 'name = number' in a post log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        key, _, value = line.partition(" = ")
        if key.strip() == name:
            try:
                return float(value)
            except ValueError as error:
                raise MeasureError(f"{path}: {line!r}") from error
    raise MeasureError(f"{path} prints no {name}")


def final_vbn(path):
    """Last vbn of an sdm_dc.txt waveform."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            last = None
            for line in handle:
                if line.strip():
                    last = line.split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if last is None or "v(xdut.vbn)" not in header or len(last) != len(header):
        raise MeasureError(f"{path} holds no vbn")
    return float(last[header.index("v(xdut.vbn)")])


def sample_runs(folder):
    """Mean and final vbn of every sample's run, by sample number."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise MeasureError(f"cannot list {folder}: {error}") from error
    runs = {}
    for name in names:
        match = re.search(r"_sample_(\d+)$", name)
        if match:
            run = os.path.join(folder, name)
            runs[int(match.group(1))] = (read_figure(os.path.join(run, "post.log"), "mean"),
                                         final_vbn(os.path.join(run, "sdm_dc.txt")))
    return runs


def pair(quarter, zero, count=SAMPLES):
    """(sample, mean at +0.25 FS, mean at zero input) for samples 1..count, and the largest vbn
    difference within a pair."""
    # vbn depends on the bias cell's draw alone, so a pair that differs there drew different mismatch
    missing = sorted(set(range(1, count + 1)) - (set(quarter) & set(zero)))
    if missing:
        raise MeasureError(f"samples {missing} lack a run at one of the inputs")
    worst = max(abs(quarter[n][1] - zero[n][1]) for n in range(1, count + 1))
    if worst > PAIRING_V:
        raise MeasureError(f"vbn differs by {worst * 1e6:.1f} uV within a pair: the runs drew different mismatch")
    return [(n, quarter[n][0], zero[n][0]) for n in range(1, count + 1)], worst


def spread(values):
    """Mean, sample standard deviation, least and greatest value."""
    if len(values) < 2:
        raise MeasureError("a spread needs two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def figures(pairs):
    """Per-sample offset (% FS and mV), DC error at +0.25 FS and gain error, in %."""
    rows = []
    for sample, quarter, zero in pairs:
        rows.append({
            "sample": sample,
            "offset_pct_fs": 100 * zero,
            "offset_mv": FULL_SCALE_MV * zero,
            "error_pct_fs": 100 * (quarter - INPUT_FS),
            "gain_error_pct": 100 * ((quarter - zero) / INPUT_FS - 1),
        })
    return rows


def main(arguments):
    if len(arguments) != 2:
        print("usage: mismatch.py QUARTER_FOLDER ZERO_FOLDER", file=sys.stderr)
        return 2
    try:
        pairs, worst = pair(sample_runs(arguments[0]), sample_runs(arguments[1]))
        rows = figures(pairs)
        summary = {key: spread([row[key] for row in rows])
                   for key in ("offset_pct_fs", "offset_mv", "error_pct_fs", "gain_error_pct")}
    except MeasureError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("| Sample | Offset, % FS | Offset, mV | DC error at +0.25 FS, % FS | Gain error, % |")
    print("|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['sample']} | {row['offset_pct_fs']:+.3f} | {row['offset_mv']:+.2f} | "
              f"{row['error_pct_fs']:+.3f} | {row['gain_error_pct']:+.3f} |")
    print()
    print(f"pairing_vbn_uv = {worst * 1e6:.2f}")
    for key, (mean, sigma, low, high) in summary.items():
        print(f"{key}_mean = {mean:.4f}")
        print(f"{key}_sigma = {sigma:.4f}")
        print(f"{key}_min = {low:.4f}")
        print(f"{key}_max = {high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
