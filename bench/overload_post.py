"""Recovery of the whole circuit from a +1.2 FS overload, judged on the last 256 cycles."""

import os
import sys

from bench.sdm_dc_post import COLUMNS as SDM_COLUMNS
from bench.sdm_dc_post import CYCLES, PERIOD, WINDOW, bit_levels, print_window, window_mean
from measure.bitstream import MeasureError, read_wrdata, rising_edges, sample_bits

FULL_SCALE = 0.5
OVERLOAD_CYCLES = 40
RAIL = 0.1
COLUMNS = SDM_COLUMNS + ["v(inp_source)", "v(inn_source)"]


def span_above(time, values, level):
    """Start and end of the one stretch where the waveform lies above level."""
    above = [t for t, v in zip(time, values) if v > level]
    if not above:
        raise MeasureError(f"the waveform never exceeds {level}")
    start, stop = above[0], above[-1]
    if any(v <= level for t, v in zip(time, values) if start < t < stop):
        raise MeasureError(f"the waveform exceeds {level} more than once")
    return start, stop


def outside(time, values, low, high, start, stop):
    """Times between start and stop where the waveform is at or beyond low or high."""
    return [t for t, v in zip(time, values) if start <= t <= stop and not low < v < high]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    target_cm = (float(os.environ.get("SIGNOFF_VREFP", "0.8")) + float(os.environ.get("SIGNOFF_VREFN", "0.1"))) / 2
    low, high = RAIL, supply - RAIL
    try:
        columns = read_wrdata(os.path.join(folder, "overload.txt"), COLUMNS)
        time = columns[0]
        edges = rising_edges(time, columns[1], supply / 2)
        if len(edges) < CYCLES:
            raise MeasureError(f"{len(edges)} clock edges, expected {CYCLES}")
        edges = edges[:CYCLES]
        window_open, end = edges[CYCLES - WINDOW], time[-1]

        # Overload span from the input itself
        differential = [p - n for p, n in zip(columns[10], columns[11])]
        start, stop = span_above(time, differential, FULL_SCALE)
        if stop - start < (OVERLOAD_CYCLES - 0.5) * PERIOD:
            raise MeasureError(f"overload lasted {(stop - start) / PERIOD:.1f} cycles")
        if stop >= window_open:
            raise MeasureError("the overload runs into the window")

        # Each integrator must reach a rail, then leave it before the window opens
        reached, recovery = {}, {}
        for name, plus, minus in (("v1", columns[4], columns[5]), ("v2", columns[6], columns[7])):
            railed = outside(time, plus, low, high, start, end) + outside(time, minus, low, high, start, end)
            if not railed:
                raise MeasureError(f"{name} never reached a rail after the overload began")
            reached[name] = (min(railed) - start) / PERIOD
            last = max(railed)
            if last >= window_open:
                raise MeasureError(f"{name} still on a rail at {last:.4e} s, after the window opened")
            recovery[name] = (last - stop) / PERIOD

        bits = sample_bits(time, bit_levels(columns), edges, 0.4 * PERIOD)
        mean, window_toggles = window_mean(columns, edges, supply, target_cm)
        during = [b for e, b in zip(edges, bits) if start <= e <= stop]
    except MeasureError as error:
        print(f"overload_post: {error}", file=sys.stderr)
        return 1
    print(f"overload_cycles = {(stop - start) / PERIOD:.2f}")
    print(f"overload_ones = {during.count(1) / len(during):.4f}")
    print(f"v1_railed_cycles = {reached['v1']:.2f}")
    print(f"v2_railed_cycles = {reached['v2']:.2f}")
    print(f"v1_recovery_cycles = {recovery['v1']:.2f}")
    print(f"v2_recovery_cycles = {recovery['v2']:.2f}")
    print_window(mean, window_toggles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
