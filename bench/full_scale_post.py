"""Weighted mean at +0.25 FS in the 256 cycles that open 40 cycles after 40 us at full scale."""

import os
import sys

from bench.overload_post import span_above
from bench.sdm_dc_post import COLUMNS as SDM_COLUMNS
from bench.sdm_dc_post import INPUT_FS, PERIOD, WINDOW, print_window, window_mean
from measure.bitstream import MeasureError, read_wrdata, rising_edges

FULL_SCALE = 0.5
INPUT = INPUT_FS * FULL_SCALE
SPAN = 40e-6
SPAN_TOLERANCE = 0.1e-6
LEVEL_TOLERANCE = 1e-3
DELAY_CYCLES = 40
CYCLES = 346
COLUMNS = SDM_COLUMNS + ["v(inp_source)", "v(inn_source)"]


def levels_off(time, values, level, start, stop):
    """Times between start and stop where the waveform is more than LEVEL_TOLERANCE from level."""
    return [t for t, v in zip(time, values) if start <= t <= stop and abs(v - level) > LEVEL_TOLERANCE]


def full_scale_span(time, differential):
    """Start and end of the full-scale input, which must last SPAN and drop to INPUT for the rest of the run."""
    start, stop = span_above(time, differential, (FULL_SCALE + INPUT) / 2)
    if abs(stop - start - SPAN) > SPAN_TOLERANCE:
        raise MeasureError(f"full scale held for {(stop - start) * 1e6:.3f} us")

    # Clear of the 10 ns step on either side
    if levels_off(time, differential, FULL_SCALE, start, stop - PERIOD / 4):
        raise MeasureError(f"input not at {FULL_SCALE} V across during the full-scale span")
    if levels_off(time, differential, INPUT, stop + PERIOD / 4, time[-1]):
        raise MeasureError(f"input not at {INPUT} V across after the full-scale span")
    return start, stop


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    target_cm = (float(os.environ.get("SIGNOFF_VREFP", "0.8")) + float(os.environ.get("SIGNOFF_VREFN", "0.1"))) / 2
    try:
        columns = read_wrdata(os.path.join(folder, "full_scale.txt"), COLUMNS)
        time = columns[0]
        differential = [p - n for p, n in zip(columns[10], columns[11])]
        start, stop = full_scale_span(time, differential)

        edges = rising_edges(time, columns[1], supply / 2)
        if len(edges) < CYCLES:
            raise MeasureError(f"{len(edges)} clock edges, expected {CYCLES}")
        edges = edges[:CYCLES]
        delay = (edges[-WINDOW] - stop) / PERIOD
        if delay < DELAY_CYCLES:
            raise MeasureError(f"the window opens {delay:.2f} cycles after full scale, expected {DELAY_CYCLES}")

        mean, window_toggles = window_mean(columns, edges, supply, target_cm)
    except MeasureError as error:
        print(f"full_scale_post: {error}", file=sys.stderr)
        return 1
    print(f"full_scale_us = {(stop - start) * 1e6:.3f}")
    print(f"window_delay_cycles = {delay:.2f}")
    print_window(mean, window_toggles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
