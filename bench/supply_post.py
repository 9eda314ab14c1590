"""Mean current of the whole modulator at zero input, from vdd, the reference pins and vdig."""

import os
import sys

from bench.bias_start_post import RATIO, SLOPE
from bench.sdm_dc_post import bit_levels
from measure.bitstream import MeasureError, read_wrdata, rising_edges, sample_bits, toggles
from measure.settle import SettleError, design_current

PERIOD = 781.25e-9
CYCLES = 80
WINDOW = 32
PROBE_TOLERANCE = 0.1
REPLICA_VOLTS = 0.064
COLUMNS = ["time", "v(clk)", "v(bit)", "v(vdig)", "i(vsupply)", "i(vrefp_source)",
           "i(vrefn_source)", "i(vprobe)", "i(vreplica)", "i(vdig_source)"]


def average(time, values, start, stop):
    """Time average of a sampled waveform between start and stop (trapezoids)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} outside the waveform")
    total = 0.0
    for i in range(1, len(time)):
        low, high = max(time[i - 1], start), min(time[i], stop)
        if high <= low:
            continue
        span = time[i] - time[i - 1]
        at_low = values[i - 1] + (values[i] - values[i - 1]) * (low - time[i - 1]) / span
        at_high = values[i - 1] + (values[i] - values[i - 1]) * (high - time[i - 1]) / span
        total += (at_low + at_high) / 2 * (high - low)
    return total / (stop - start)


def total_current(columns, start, stop):
    """Sum of the magnitudes of the mean currents from vdd, vrefp, vrefn and vdig."""
    time = columns[0]
    return sum(abs(average(time, columns[k], start, stop)) for k in (4, 5, 6, 9))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        columns = read_wrdata(os.path.join(folder, "supply.txt"), COLUMNS)
        time = columns[0]
        edges = rising_edges(time, columns[1], supply / 2)
        if len(edges) < CYCLES:
            raise MeasureError(f"{len(edges)} clock edges, expected {CYCLES}")
        start, stop = edges[CYCLES - WINDOW - 1], edges[CYCLES - 1]

        bits = sample_bits(time, bit_levels(columns), edges[CYCLES - WINDOW - 1:CYCLES - 1], 0.4 * PERIOD)
        if toggles(bits) < WINDOW // 4:
            raise MeasureError(f"bitstream toggles {toggles(bits)} times in the window")

        probe = abs(average(time, columns[7], start, stop))
        replica = abs(average(time, columns[8], start, stop))
        if replica <= 0:
            raise MeasureError("no current in the replica resistor")
        design = design_current(SLOPE, RATIO, REPLICA_VOLTS / replica, temperature)
        if abs(probe - design) > PROBE_TOLERANCE * design:
            raise MeasureError(f"bias probe at {probe * 1e6:.3f} uA, design current {design * 1e6:.3f} uA")

        total = total_current(columns, start, stop)
        from_supply = abs(average(time, columns[4], start, stop))
        from_digital = abs(average(time, columns[9], start, stop))
    except (MeasureError, SettleError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    print(f"bias_ua = {probe * 1e6:.4f}")
    print(f"vdd_ua = {from_supply * 1e6:.4f}")
    print(f"vdig_ua = {from_digital * 1e6:.4f}")
    print(f"reference_ua = {(total - from_supply - from_digital) * 1e6:.4f}")
    print(f"total_ua = {total * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
