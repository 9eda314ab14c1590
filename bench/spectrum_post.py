"""SNDR, HD2 and HD3 in 10 kHz of the whole-circuit sine run, read at the shifter's output."""

import os
import sys

import numpy as np

from measure.spectrum import SpectrumError, harmonic, sndr

PERIOD = 781.25e-9
SETTLE = 256
RECORD = 4096
TONE_BIN = 9
BAND_BINS = 32
COLUMNS = ["time", "v(clk)", "v(bit)", "v(vdig)"]


class MeasureError(Exception):
    pass


def read_columns(path):
    """time, clk, bit and vdig from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {missing}")
    if table.shape[1] != len(header) or table.shape[0] < 2:
        raise MeasureError(f"{path} holds no waveform of {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    return [table[:, header.index(name)] for name in COLUMNS]


def record_bits(time, clock, bit, digital, supply):
    """The RECORD bits after SETTLE cycles: +1 or -1 from the shifted bit 0.4 period after each
    rising clock edge, against half its own supply."""
    above = clock >= supply / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) < SETTLE + RECORD:
        raise MeasureError(f"{len(rising)} clock edges, expected {SETTLE + RECORD}")
    fraction = (supply / 2 - clock[rising]) / (clock[rising + 1] - clock[rising])
    edges = time[rising] + fraction * (time[rising + 1] - time[rising])
    at = edges[SETTLE:SETTLE + RECORD] + 0.4 * PERIOD
    if at[-1] > time[-1]:
        raise MeasureError("the run ends before the last bit of the record")
    level = np.interp(at, time, bit - digital / 2)
    if np.any(level == 0):
        raise MeasureError("a bit is undecided")
    return np.where(level > 0, 1.0, -1.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    try:
        time, clock, bit, digital = read_columns(os.path.join(folder, "spectrum.txt"))
        bits = record_bits(time, clock, bit, digital, supply)
        np.save(os.path.join(folder, "bits.npy"), bits)
        _, _, ratio = sndr(bits, TONE_BIN, BAND_BINS)
        second = harmonic(bits, TONE_BIN, 2, BAND_BINS)
        third = harmonic(bits, TONE_BIN, 3, BAND_BINS)
    except (MeasureError, SpectrumError) as error:
        print(f"spectrum_post: {error}", file=sys.stderr)
        return 1
    print(f"mean = {np.mean(bits):.5f}")
    print(f"sndr_db = {ratio:.2f}")
    print(f"hd2_dbc = {second:.2f}")
    print(f"hd3_dbc = {third:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
