"""Bias start-up: worst settling time over the supply cases and the restart after power-down,
each against its own final current."""

import os
import sys

from measure.bitstream import MeasureError, read_wrdata, rising_edges
from measure.settle import SettleError, design_current, final_value, settle_time, supply_settled, worst

# Core constants of netlist/bias.spice; n is fitted to IB at tt
SLOPE = 1.1686
RATIO = 8
CASES = ["ramp1", "ramp10", "ramp1000", "dip"]
RESTART = 5
COLUMNS = ["time", "v(sup1)", "v(sup2)", "v(sup3)", "v(sup4)", "v(sup5)", "v(pdin5)", "i(vib1)",
           "i(vib2)", "i(vib3)", "i(vib4)", "i(vib5)", "i(vibp)", "i(vsup2)", "i(vrp2)", "v(vcm2)",
           "v(rep)", "i(vrep)"]
AVERAGE = 20e-6
PD_HELD = 20e-6
PD_HELD_TOLERANCE = 0.1e-6
PD_QUIET = 5e-6
PD_OFF = 0.01


def pd_release(time, pd, current, target):
    """Time at which the one pd pulse falls through half its height. The pulse must last PD_HELD,
    and IB must have stopped (below PD_OFF of target over its last PD_QUIET), else the restart
    was not tested. Returns the fall and the mean IB over that stretch."""
    half = max(pd) / 2
    if half <= 0:
        raise MeasureError("pd never rises")
    rises = rising_edges(time, [value - half for value in pd], 0.0)
    falls = rising_edges(time, [half - value for value in pd], 0.0)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"pd rises {len(rises)} and falls {len(falls)} times, expected one pulse")
    if abs(falls[0] - rises[0] - PD_HELD) > PD_HELD_TOLERANCE:
        raise MeasureError(f"pd high for {1e6 * (falls[0] - rises[0]):.3f} us")
    before = sum(1 for t in time if t <= falls[0])
    stopped = final_value(time[:before], current[:before], PD_QUIET)
    if abs(stopped) > PD_OFF * target:
        raise MeasureError(f"IB at {1e9 * stopped:.2f} nA in power-down")
    return falls[0], stopped


def case_settle(name, time, current, event, target):
    """Prints a case's final current against the design value and its settling time from
    event, and returns that time."""
    final = final_value(time, current, AVERAGE)
    print(f"final_{name}_pct = {100 * (final / target - 1):.3f}")
    try:
        settle = settle_time(time, current, event, target, span=AVERAGE)
    except SettleError as error:
        raise SettleError(f"{name}: {error}") from error
    print(f"settle_{name}_us = {1e6 * settle:.3f}")
    return settle


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
        columns = dict(zip(COLUMNS, read_wrdata(os.path.join(folder, "bias_start.txt"), COLUMNS)))
        time = columns["time"]
        resistance = columns["v(rep)"][-1] / -columns["i(vrep)"][-1]
        target = design_current(SLOPE, RATIO, resistance, celsius)

        settles = []
        for number, name in enumerate(CASES, start=1):
            event = supply_settled(time, columns[f"v(sup{number})"])
            settles.append(case_settle(name, time, columns[f"i(vib{number})"], event, target))

        current = columns[f"i(vib{RESTART})"]
        release, stopped = pd_release(time, columns[f"v(pdin{RESTART})"], current, target)
        print(f"ib_pd_na = {1e9 * stopped:.4g}")
        settles.append(case_settle("restart", time, current, release, target))

        ib = final_value(time, columns["i(vib2)"], AVERAGE)
        ibp = final_value(time, columns["i(vibp)"], AVERAGE)
        supply = -final_value(time, columns["i(vsup2)"], AVERAGE)
        reference = -final_value(time, columns["i(vrp2)"], AVERAGE)
        vcm = final_value(time, columns["v(vcm2)"], AVERAGE)
        result = worst(settles)
    except KeyError as error:
        print(f"bias_start_post: environment lacks {error}", file=sys.stderr)
        return 1
    except (MeasureError, SettleError, ZeroDivisionError) as error:
        print(f"bias_start_post: {error}", file=sys.stderr)
        return 1
    print(f"r_kohm = {resistance / 1e3:.3f}")
    print(f"design_ua = {1e6 * target:.4f}")
    print(f"ib_ua = {1e6 * ib:.4f}")
    print(f"ib_error_pct = {100 * (ib / target - 1):.3f}")
    print(f"ibp_ua = {1e6 * ibp:.4f}")
    print(f"cell_ua = {1e6 * (supply + reference):.4f}")
    print(f"vrefp_ua = {1e6 * reference:.4f}")
    print(f"vcm_v = {vcm:.4f}")
    print(f"settle_us = {1e6 * result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
