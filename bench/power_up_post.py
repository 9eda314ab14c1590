"""Reference current while vdd is held off, then the weighted mean once vdd is up."""

import os
import sys

from bench.sdm_dc_post import COLUMNS as SDM_COLUMNS
from bench.sdm_dc_post import CYCLES, print_window, window_mean
from bench.overload_post import outside
from bench.supply_post import average
from measure.bitstream import MeasureError, interpolate, read_wrdata, rising_edges

LEAD = 10e-6
RAMP = 1e-6
QUIET = 5e-6
OFF_LEVEL = 0.05
RAIL = 0.1
BIAS_BAND = 0.005
COLUMNS = SDM_COLUMNS + ["v(vdd)", "i(vsupply)", "i(vrefp_source)", "i(vrefn_source)"]


def lead_currents(columns):
    """Mean currents over the last QUIET before vdd rises, and the highest vrefp current of the lead."""
    time = columns[0]
    supply_node, supply, refp, refn = columns[10:14]
    lead = [k for k, t in enumerate(time) if t <= LEAD]
    if not lead or time[lead[-1]] < LEAD - QUIET:
        raise MeasureError("the waveform does not cover the lead")
    highest = max(supply_node[k] for k in lead)
    if highest > OFF_LEVEL:
        raise MeasureError(f"vdd reached {highest:.3f} V before it was due to rise")
    # A delivering source reads negative in ngspice, so these are drawn from the references
    # and pushed into the vdd source
    start = LEAD - QUIET
    return {
        "vrefp": -average(time, refp, start, LEAD),
        "vrefn": -average(time, refn, start, LEAD),
        "into_vdd": average(time, supply, start, LEAD),
        "vrefp_peak": max(abs(refp[k]) for k in lead),
        "vrefn_peak": max(abs(refn[k]) for k in lead),
    }


def edges_once_up(columns, edges, supply, up):
    """The CYCLES clock edges that follow up, the moment vdd is back in range; vdd must be
    there by the first of them."""
    after = [edge for edge in edges if edge >= up]
    if len(after) < CYCLES:
        raise MeasureError(f"{len(after)} clock edges once vdd was up, expected {CYCLES}")
    after = after[:CYCLES]
    level = interpolate(columns[0], columns[10], after[0])
    if abs(level - supply) > 0.02 * supply:
        raise MeasureError(f"vdd at {level:.3f} V on the first clock edge once it was up")
    return after


def start_times(columns, supply, up=LEAD + RAMP):
    """Seconds after vdd is up until vbn stays within BIAS_BAND of its final level, and until
    every integrator output has left the rails for good."""
    time = columns[0]
    final = columns[9][-1]
    bias = outside(time, columns[9], final * (1 - BIAS_BAND), final * (1 + BIAS_BAND), up, time[-1])
    railed = [t for values in columns[4:8] for t in outside(time, values, RAIL, supply - RAIL, up, time[-1])]
    return (max(bias, default=up) - up, max(railed, default=up) - up)


def print_restart(bias_time, start_time):
    """How long after vdd or pd came back the bias and the integrators took."""
    print(f"bias_us = {bias_time * 1e6:.2f}")
    print(f"integrators_us = {start_time * 1e6:.2f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    target_cm = (float(os.environ.get("SIGNOFF_VREFP", "0.8")) + float(os.environ.get("SIGNOFF_VREFN", "0.1"))) / 2
    try:
        columns = read_wrdata(os.path.join(folder, "power_up.txt"), COLUMNS)
        time = columns[0]
        currents = lead_currents(columns)

        edges = rising_edges(time, columns[1], supply / 2)
        if edges and edges[0] < LEAD + RAMP:
            raise MeasureError(f"clock running at {edges[0]:.3e} s, before vdd was up")
        edges = edges_once_up(columns, edges, supply, LEAD + RAMP)

        mean, window_toggles = window_mean(columns, edges, supply, target_cm)
        bias_time, start_time = start_times(columns, supply)
    except MeasureError as error:
        print(f"power_up_post: {error}", file=sys.stderr)
        return 1
    print(f"vrefp_lead_ua = {currents['vrefp'] * 1e6:.4f}")
    print(f"vrefp_peak_ua = {currents['vrefp_peak'] * 1e6:.4f}")
    print(f"vrefn_lead_ua = {currents['vrefn'] * 1e6:.4f}")
    print(f"vrefn_peak_ua = {currents['vrefn_peak'] * 1e6:.4f}")
    print(f"into_vdd_ua = {currents['into_vdd'] * 1e6:.4f}")
    print_restart(bias_time, start_time)
    print_window(mean, window_toggles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
