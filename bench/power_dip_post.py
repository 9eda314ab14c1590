"""Reference currents while vdd dips to 0.3 V, then the weighted mean once vdd is back."""

import os
import sys

from bench.sdm_dc_post import PERIOD, print_window, window_mean
from bench.power_up_post import COLUMNS as POWER_UP_COLUMNS
from bench.power_up_post import edges_once_up, print_restart, start_times
from bench.supply_post import average
from measure.bitstream import MeasureError, interpolate, read_wrdata, rising_edges

DIP = 1e-6 + 40 * PERIOD
EDGE = 1e-6
HOLD = 20e-6
BACK = DIP + HOLD + 2 * EDGE
LEVEL = 0.3
LEVEL_TOLERANCE = 0.02
QUIET = 10e-6
AFTER = 5e-6
COLUMNS = POWER_UP_COLUMNS


def period_means(time, values, start, stop):
    """Means over every span of one clock period that starts on a quarter-period grid from start
    and ends by stop."""
    integral = [0.0]
    for i in range(1, len(time)):
        integral.append(integral[-1] + (values[i] + values[i - 1]) / 2 * (time[i] - time[i - 1]))
    means = []
    at = start
    while at + PERIOD <= stop:
        means.append((interpolate(time, integral, at + PERIOD) - interpolate(time, integral, at)) / PERIOD)
        at += PERIOD / 4
    if not means:
        raise MeasureError(f"no clock period fits between {start} and {stop}")
    return means


def dip_currents(columns):
    """Mean currents over the last QUIET of the low stretch, and the largest reference currents
    from the start of the fall until AFTER vdd is back, each a mean over one clock period.
    The switch gates kick tens of uA into the references at every phi edge, so the instantaneous
    peak says nothing about the dip."""
    time = columns[0]
    supply_node, supply, refp, refn = columns[10:14]
    low, high = DIP + EDGE, DIP + EDGE + HOLD
    if time[-1] < BACK + AFTER:
        raise MeasureError("the waveform does not cover the dip")
    held = [v for t, v in zip(time, supply_node) if low <= t <= high]
    if not held or max(abs(v - LEVEL) for v in held) > LEVEL_TOLERANCE:
        raise MeasureError(f"vdd not held at {LEVEL} V during the dip")
    start = high - QUIET
    # A delivering source reads negative in ngspice, so these are drawn from each pin
    return {
        "vrefp": -average(time, refp, start, high),
        "vrefn": -average(time, refn, start, high),
        "vdd": -average(time, supply, start, high),
        "vrefp_peak": max(abs(mean) for mean in period_means(time, refp, DIP, BACK + AFTER)),
        "vrefn_peak": max(abs(mean) for mean in period_means(time, refn, DIP, BACK + AFTER)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    target_cm = (float(os.environ.get("SIGNOFF_VREFP", "0.8")) + float(os.environ.get("SIGNOFF_VREFN", "0.1"))) / 2
    try:
        columns = read_wrdata(os.path.join(folder, "power_dip.txt"), COLUMNS)
        time = columns[0]
        currents = dip_currents(columns)

        edges = edges_once_up(columns, rising_edges(time, columns[1], supply / 2), supply, BACK)

        mean, window_toggles = window_mean(columns, edges, supply, target_cm)
        bias_time, start_time = start_times(columns, supply, up=BACK)
    except MeasureError as error:
        print(f"power_dip_post: {error}", file=sys.stderr)
        return 1
    print(f"vrefp_dip_ua = {currents['vrefp'] * 1e6:.4f}")
    print(f"vrefp_peak_ua = {currents['vrefp_peak'] * 1e6:.4f}")
    print(f"vrefn_dip_ua = {currents['vrefn'] * 1e6:.4f}")
    print(f"vrefn_peak_ua = {currents['vrefn_peak'] * 1e6:.4f}")
    print(f"vdd_dip_ua = {currents['vdd'] * 1e6:.4f}")
    print_restart(bias_time, start_time)
    print_window(mean, window_toggles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
