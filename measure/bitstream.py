"""Bit recovery and the triangular-weighted mean of a modulator's bitstream."""

import math


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {missing}")
    index = [header.index(name) for name in names]
    columns = [[] for _ in names]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(row[i]) for i in index]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return columns


def interpolate(time, values, at):
    """Linear interpolation of a sampled waveform; time must rise."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at} outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def rising_edges(time, values, threshold):
    """Times where the waveform crosses the threshold upwards."""
    edges = []
    for i in range(1, len(time)):
        if values[i - 1] < threshold <= values[i]:
            fraction = (threshold - values[i - 1]) / (values[i] - values[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return edges


def sample_bits(time, difference, edges, delay):
    """One bit a clock edge: +1 where q - qb is positive a fixed delay after the edge."""
    bits = []
    for edge in edges:
        level = interpolate(time, difference, edge + delay)
        if level == 0:
            raise MeasureError(f"bit undecided at {edge + delay}")
        bits.append(1 if level > 0 else -1)
    return bits


def triangle(length):
    """Symmetric triangular window with positive weights."""
    half = length / 2
    return [1 - abs(k + 0.5 - half) / half for k in range(length)]


def weighted_mean(bits, length=256):
    """Triangular-weighted mean of the last `length` bits, each +1 or -1."""
    if len(bits) < length:
        raise MeasureError(f"{len(bits)} bits, the window needs {length}")
    window = bits[-length:]
    if any(bit not in (1, -1) for bit in window):
        raise MeasureError("bits must be +1 or -1")
    weights = triangle(length)
    return sum(w * b for w, b in zip(weights, window)) / sum(weights)


def toggles(bits):
    return sum(1 for a, b in zip(bits, bits[1:]) if a != b)
