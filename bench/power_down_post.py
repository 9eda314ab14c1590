"""Mean current of the whole modulator in power-down, from vdd, the reference pins and vdig."""

import os
import sys

from bench.supply_post import average
from measure.bitstream import MeasureError, read_wrdata, rising_edges

CYCLES = 32
WINDOW = 8
COLUMNS = ["time", "v(clk)", "v(bit)", "v(vdig)", "v(vdd)", "v(xdut.xbias.g)", "v(xdut.xbias.a)",
           "v(xdut.vbn)", "v(xdut.vbp)", "i(vsupply)", "i(vrefp_source)", "i(vrefn_source)",
           "i(vdig_source)"]
PINS = [("vdd", 9), ("vrefp", 10), ("vrefn", 11), ("vdig", 12)]

# Rails of the stopped bias. 50 mV of gate drive leaves the long lvt core devices below a nA at
# ff_hot, while a core that still runs sits hundreds of mV from both rails.
RAIL = 0.05
BIT_LOW = 0.1
SUPPLY_TOLERANCE = 0.02


def off_rail(columns, start, stop):
    """Largest distance of g and vbp from vdd, and of a and vbn from vss, over the window (V)."""
    time, supply = columns[0], columns[4]
    inside = [k for k, t in enumerate(time) if start <= t <= stop]
    if not inside:
        raise MeasureError("no samples in the window")
    return {
        "g": max(supply[k] - columns[5][k] for k in inside),
        "a": max(columns[6][k] for k in inside),
        "vbn": max(columns[7][k] for k in inside),
        "vbp": max(supply[k] - columns[8][k] for k in inside),
    }


def check_supplies(columns, start, stop, supply, digital):
    """Fails unless vdd and vdig hold their corner's levels over the window, because a dead
    supply would put every node at a rail and draw nothing."""
    time = columns[0]
    for name, values, target in (("vdd", columns[4], supply), ("vdig", columns[3], digital)):
        held = [v for t, v in zip(time, values) if start <= t <= stop]
        if not held or max(abs(v - target) for v in held) > SUPPLY_TOLERANCE * target:
            raise MeasureError(f"{name} not at {target} V over the window")


def check_stopped(columns, start, stop):
    """Fails unless the bias core and outputs sit at their rails and the bit is 0 in the window."""
    distances = off_rail(columns, start, stop)
    away = [f"{name} {1e3 * volts:.1f} mV from its rail" for name, volts in distances.items() if volts > RAIL]
    if away:
        raise MeasureError("bias not stopped: " + ", ".join(away))
    time, bit, digital = columns[0], columns[2], columns[3]
    high = [t for t, level, rail in zip(time, bit, digital) if start <= t <= stop and level > BIT_LOW * rail]
    if high:
        raise MeasureError(f"bit above {BIT_LOW:.0%} of vdig at {high[0]:.4e} s")
    return distances


def pin_currents(columns, start, stop):
    """Mean current drawn from each pin over the window (A). A delivering source reads negative in
    ngspice, so each is negated, and a current returned into a pin comes out negative."""
    time = columns[0]
    return {name: -average(time, columns[k], start, stop) for name, k in PINS}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    try:
        digital = float(os.environ["SIGNOFF_VDIG"])
    except (KeyError, ValueError) as error:
        print(f"power_down_post: no digital supply in the environment: {error}", file=sys.stderr)
        return 1
    try:
        columns = read_wrdata(os.path.join(folder, "power_down.txt"), COLUMNS)
        edges = rising_edges(columns[0], columns[1], supply / 2)
        if len(edges) < CYCLES:
            raise MeasureError(f"{len(edges)} clock edges, expected {CYCLES}")
        start, stop = edges[CYCLES - WINDOW - 1], edges[CYCLES - 1]
        check_supplies(columns, start, stop, supply, digital)
        distances = check_stopped(columns, start, stop)
        currents = pin_currents(columns, start, stop)
    except MeasureError as error:
        print(f"power_down_post: {error}", file=sys.stderr)
        return 1
    for name, volts in distances.items():
        print(f"{name}_off_rail_mv = {1e3 * volts:.3f}")
    for name, current in currents.items():
        print(f"{name}_ua = {1e6 * current:.5f}")
    print(f"pd_ua = {1e6 * sum(abs(current) for current in currents.values()):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
