"""Weighted mean of the 256 cycles that start 50 us after pd falls, with the wake-up times."""

import os
import sys

from bench.sdm_dc_post import COLUMNS as SDM_COLUMNS
from bench.sdm_dc_post import PERIOD, WINDOW, bit_levels, print_window
from bench.power_up_post import print_restart, start_times
from measure.bitstream import MeasureError, read_wrdata, rising_edges, sample_bits, toggles, weighted_mean

DELAY = 50e-6
HELD = 20e-6
HELD_TOLERANCE = 0.1e-6
QUIET = 5e-6
VBN_OFF = 0.05
BIT_LOW = 0.1
COLUMNS = SDM_COLUMNS + ["v(pd)"]


def pd_pulse(columns):
    """Rise and fall of the one pd pulse, each where pd crosses half of the highest vdig. A
    threshold that followed vdig up its ramp would catch pd, held at 0 V, on the first sample."""
    time, digital, pd = columns[0], columns[3], columns[10]
    half = max(digital) / 2
    level = [value - half for value in pd]
    rises = rising_edges(time, level, 0.0)
    falls = rising_edges(time, [-value for value in level], 0.0)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"pd rises {len(rises)} and falls {len(falls)} times, expected one pulse")
    if abs(falls[0] - rises[0] - HELD) > HELD_TOLERANCE:
        raise MeasureError(f"pd high for {1e6 * (falls[0] - rises[0]):.3f} us")
    return rises[0], falls[0]


def check_powered_down(columns, fall):
    """Fails unless vbn sits at vss and the bit is 0 over the last QUIET before pd falls."""
    time, bit, digital, vbn = columns[0], columns[2], columns[3], columns[9]
    inside = [k for k, t in enumerate(time) if fall - QUIET <= t <= fall]
    if not inside:
        raise MeasureError("no samples before pd falls")
    highest = max(vbn[k] for k in inside)
    if highest > VBN_OFF:
        raise MeasureError(f"vbn at {highest:.3f} V in power-down")
    if any(bit[k] > BIT_LOW * digital[k] for k in inside):
        raise MeasureError("bit not 0 in power-down")


def wake_mean(columns, fall, supply):
    """Weighted mean and toggles of the WINDOW cycles from the first clock edge DELAY after fall."""
    time = columns[0]
    edges = [edge for edge in rising_edges(time, columns[1], supply / 2) if edge >= fall + DELAY]
    if len(edges) < WINDOW:
        raise MeasureError(f"{len(edges)} clock edges after the window opens, expected {WINDOW}")
    bits = sample_bits(time, bit_levels(columns), edges[:WINDOW], 0.4 * PERIOD)
    if toggles(bits) < WINDOW // 8:
        raise MeasureError(f"bitstream toggles {toggles(bits)} times in the window")
    return weighted_mean(bits, WINDOW), toggles(bits)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    try:
        columns = read_wrdata(os.path.join(folder, "wake_up.txt"), COLUMNS)
        rise, fall = pd_pulse(columns)
        check_powered_down(columns, fall)
        mean, window_toggles = wake_mean(columns, fall, supply)
        bias_time, start_time = start_times(columns, supply, up=fall)
    except MeasureError as error:
        print(f"wake_up_post: {error}", file=sys.stderr)
        return 1
    period_edges = rising_edges(columns[0], columns[1], supply / 2)
    last = max(edge for edge in period_edges if edge <= fall)
    print(f"pd_fall_phase = {(fall - last) / PERIOD:.4f}")
    print_restart(bias_time, start_time)
    print_window(mean, window_toggles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
