"""Bias start-up: worst settling time over the supply cases, each against its own final current."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bitstream import MeasureError, read_wrdata
from settle import SettleError, design_current, final_value, settle_time, supply_settled, worst

# Core constants of netlist/bias.spice; n is fitted to IB at tt
SLOPE = 1.1686
RATIO = 8
CASES = ["ramp1", "ramp10", "ramp1000", "dip"]
COLUMNS = ["time", "v(sup1)", "v(sup2)", "v(sup3)", "v(sup4)", "i(vib1)", "i(vib2)", "i(vib3)",
           "i(vib4)", "i(vibp)", "i(vsup2)", "i(vrp2)", "v(vcm2)", "v(rep)", "i(vrep)"]
AVERAGE = 20e-6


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
            current = columns[f"i(vib{number})"]
            final = final_value(time, current, AVERAGE)
            print(f"final_{name}_pct = {100 * (final / target - 1):.3f}")
            try:
                settles.append(settle_time(time, current, event, target, span=AVERAGE))
            except SettleError as error:
                raise SettleError(f"{name}: {error}") from error
            print(f"settle_{name}_us = {1e6 * settles[-1]:.3f}")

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
