"""Level shifter delays from the bit at vdd/2 to out at vdig/2, worst edge of each direction."""

import os
import sys

from bench.supply_post import average
from measure.bitstream import MeasureError, interpolate, read_wrdata, rising_edges

MIN_EDGES = 4
RAIL_BAND = 0.1
SKIP_CYCLES = 2
COLUMNS = ["time", "v(clk)", "v(q)", "v(qb)", "v(out)", "i(vdig_source)"]


def crossings(time, values, threshold):
    """Times and directions (+1 rising, -1 falling) where the waveform crosses the threshold."""
    found = []
    for i in range(1, len(time)):
        low, high = values[i - 1], values[i]
        if (low < threshold) == (high < threshold):
            continue
        fraction = (threshold - low) / (high - low)
        found.append((time[i - 1] + fraction * (time[i] - time[i - 1]), 1 if high > low else -1))
    return found


def edge_delays(time, q, qb, out, supply, digital, begin):
    """Delay of every bit change after begin to its out edge, split into rising and falling.

    Each q edge owns the span halfway to its neighbours. In it qb must cross vdd/2 once the
    other way, out must cross vdig/2 exactly once the same way, and out must be within
    RAIL_BAND of that rail at the span's end.
    """
    q_edges = [edge for edge in crossings(time, q, supply / 2) if edge[0] > begin]
    qb_edges = crossings(time, qb, supply / 2)
    out_edges = crossings(time, out, digital / 2)
    bounds = [begin] + [(a[0] + b[0]) / 2 for a, b in zip(q_edges, q_edges[1:])] + [time[-1]]
    delays = {1: [], -1: []}
    for k, (at, direction) in enumerate(q_edges):
        start, stop = bounds[k], bounds[k + 1]
        name = "rising" if direction > 0 else "falling"
        complement = [edge for edge in qb_edges if start <= edge[0] < stop]
        if len(complement) != 1 or complement[0][1] != -direction:
            raise MeasureError(f"q {name} at {at:.4e} s: qb does not cross vdd/2 once the other way")
        inside = [edge for edge in out_edges if start <= edge[0] < stop]
        if len(inside) != 1 or inside[0][1] != direction:
            seen = ", ".join("up" if d > 0 else "down" for _, d in inside) or "none"
            raise MeasureError(f"q {name} at {at:.4e} s: out crossings around it: {seen}")
        level = interpolate(time, out, stop)
        target = digital if direction > 0 else 0.0
        if abs(level - target) > RAIL_BAND * digital:
            raise MeasureError(f"q {name} at {at:.4e} s: out at {level:.3f} V by {stop:.4e} s")

        # The latch moves qb ahead of q when the bit falls, and out can follow qb before q is at
        # vdd/2, so each delay counts from whichever of the pair crossed first
        delays[direction].append(inside[0][0] - min(at, complement[0][0]))
    for direction, name in ((1, "rising"), (-1, "falling")):
        if len(delays[direction]) < MIN_EDGES:
            raise MeasureError(f"{len(delays[direction])} {name} edges of q, expected {MIN_EDGES}")
    return delays[1], delays[-1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    try:
        if "SIGNOFF_VDIG" not in os.environ:
            raise MeasureError("no vdig in the corner")
        digital = float(os.environ["SIGNOFF_VDIG"])
        columns = read_wrdata(os.path.join(folder, "level_shifter.txt"), COLUMNS)
        time, clock, q, qb, out, current = columns
        edges = rising_edges(time, clock, supply / 2)
        if len(edges) < SKIP_CYCLES + 2:
            raise MeasureError(f"{len(edges)} clock edges")

        # The latch can rest near mid-rail at its operating point, so the first decisions are left out
        rise, fall = edge_delays(time, q, qb, out, supply, digital, edges[SKIP_CYCLES])

        # Mean vdig current over whole clock periods, delivered current positive
        delivered = -average(time, current, edges[SKIP_CYCLES], edges[-1])
    except (MeasureError, ValueError) as error:
        print(f"level_shifter_post: {error}", file=sys.stderr)
        return 1
    print(f"rise_ns = {max(rise) * 1e9:.4f}")
    print(f"fall_ns = {max(fall) * 1e9:.4f}")
    print(f"rise_edges = {len(rise)}")
    print(f"fall_edges = {len(fall)}")
    print(f"vdig_ua = {delivered * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
