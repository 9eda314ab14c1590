"""Weighted mean at +0.25 FS in the 256 cycles that open 40 cycles after a 200 us supply ramp."""

import os
import sys

from bench.sdm_dc_post import COLUMNS as SDM_COLUMNS
from bench.sdm_dc_post import PERIOD, WINDOW, print_window, window_mean
from measure.bitstream import MeasureError, read_wrdata, rising_edges

RAMP = 200e-6
RAMP_TOLERANCE = 1e-6
DELAY_CYCLES = 40
COLUMNS = SDM_COLUMNS + ["v(supply)"]


def ramp(time, supply):
    """Start and end of the supply ramp, extrapolated from its 10 % and 90 % crossings."""
    final = supply[-1]
    low = rising_edges(time, supply, 0.1 * final)
    high = rising_edges(time, supply, 0.9 * final)
    if final <= 0 or len(low) != 1 or len(high) != 1:
        raise MeasureError("the supply does not ramp once from 0 V")
    length = (high[0] - low[0]) / 0.8
    start, end = low[0] - 0.1 * length, high[0] + 0.1 * length
    if abs(start) > RAMP_TOLERANCE or abs(length - RAMP) > RAMP_TOLERANCE:
        raise MeasureError(f"the supply ramps from {start * 1e6:.2f} us to {end * 1e6:.2f} us")
    return start, end


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    target_cm = (float(os.environ.get("SIGNOFF_VREFP", "0.8")) + float(os.environ.get("SIGNOFF_VREFN", "0.1"))) / 2
    try:
        columns = read_wrdata(os.path.join(folder, "slow_ramp.txt"), COLUMNS)
        time = columns[0]
        start, end = ramp(time, columns[10])

        # The clock runs through the ramp, so the window is placed by time
        edges = rising_edges(time, columns[1], supply / 2)
        edges = [edge for edge in edges if edge >= end + DELAY_CYCLES * PERIOD][:WINDOW]
        if len(edges) < WINDOW:
            raise MeasureError(f"{len(edges)} clock edges in the window, expected {WINDOW}")
        if abs(edges[-1] - edges[0] - (WINDOW - 1) * PERIOD) > PERIOD / 2:
            raise MeasureError(f"the window's clock edges span {(edges[-1] - edges[0]) / PERIOD:.2f} cycles")
        delay = (edges[0] - end) / PERIOD

        mean, window_toggles = window_mean(columns, edges, supply, target_cm)
    except MeasureError as error:
        print(f"slow_ramp_post: {error}", file=sys.stderr)
        return 1
    print(f"ramp_us = {(end - start) * 1e6:.3f}")
    print(f"window_delay_cycles = {delay:.2f}")
    print_window(mean, window_toggles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
