"""Comparator decision time at 1 mV, worst edge, and the sign of its decisions at 0.2 to 0.87 V."""

import os
import sys

from bench.level_shifter_post import crossings
from measure.bitstream import MeasureError, interpolate, read_wrdata, rising_edges

PERIOD = 781.25e-9
SKIP_EDGES = 1
SMALL_EDGES = 6
MIN_EACH = 2
LARGE_INPUTS = [-0.2, 0.2, 0.3, -0.3, -0.4, 0.4, 0.5, -0.5, -0.6, 0.6, 0.7, -0.7, -0.87, 0.87]
COLUMNS = ["time", "v(clk)", "v(q)", "v(qb)"]


def expected_bits(count):
    """The deck's input is +1 mV at the first counted edge and changes sign at every edge."""
    return [1 if k % 2 == 0 else 0 for k in range(count)]


def decision_delays(time, clock, q, qb, supply, period=PERIOD, skip=SKIP_EDGES):
    """Delay of every counted clk edge to the later of its q and qb crossings.

    From each edge to the next (or to the end of the run, at least half a period on) q and qb
    must each cross vdd/2 exactly once, q the way of the expected bit and qb the other way,
    and q - qb must hold that bit at the span's end.
    """
    edges = rising_edges(time, clock, supply / 2)
    counted = [edge for edge in edges[skip:SMALL_EDGES] if edge + period / 2 <= time[-1]]
    bits = expected_bits(len(counted))
    if bits.count(1) < MIN_EACH or bits.count(0) < MIN_EACH:
        raise MeasureError(f"{len(counted)} counted clock edges, expected {2 * MIN_EACH}")
    q_edges = crossings(time, q, supply / 2)
    qb_edges = crossings(time, qb, supply / 2)
    delays = []
    for edge, bit in zip(counted, bits):
        stop = min(edge + period, time[-1])
        direction = 1 if bit == 1 else -1
        q_inside = [found for found in q_edges if edge < found[0] < stop]
        qb_inside = [found for found in qb_edges if edge < found[0] < stop]
        if len(q_inside) != 1 or q_inside[0][1] != direction:
            raise MeasureError(f"edge at {edge * 1e9:.1f} ns: q does not switch once towards {bit}")
        if len(qb_inside) != 1 or qb_inside[0][1] != -direction:
            raise MeasureError(f"edge at {edge * 1e9:.1f} ns: qb does not switch once away from {bit}")
        level = interpolate(time, q, stop) - interpolate(time, qb, stop)
        if (level > 0) != (bit == 1):
            raise MeasureError(f"edge at {edge * 1e9:.1f} ns latched the wrong bit")
        delays.append(max(q_inside[0][0], qb_inside[0][0]) - edge)
    return delays


def wrong_signs(time, clock, q, qb, supply, period=PERIOD):
    """Large inputs whose bit, q - qb at clk's falling edge, has the wrong sign.

    Where the deck changes sign, a decision that has not come by then still shows the previous
    bit and counts as wrong. Where it keeps the sign, a comparator that only toggles is wrong.
    """
    edges = rising_edges(time, clock, supply / 2)
    large = edges[SMALL_EDGES:SMALL_EDGES + len(LARGE_INPUTS)]
    if len(large) < len(LARGE_INPUTS) or large[-1] + period / 2 > time[-1]:
        raise MeasureError(f"{len(edges)} clock edges, expected {SMALL_EDGES + len(LARGE_INPUTS)}")
    wrong = []
    for edge, across in zip(large, LARGE_INPUTS):
        level = interpolate(time, q, edge + period / 2) - interpolate(time, qb, edge + period / 2)
        if level == 0 or (level > 0) != (across > 0):
            wrong.append(across)
    return wrong


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    try:
        time, clock, q, qb = read_wrdata(os.path.join(folder, "comparator.txt"), COLUMNS)
        delays = decision_delays(time, clock, q, qb, supply)
        wrong = wrong_signs(time, clock, q, qb, supply)
    except (MeasureError, ValueError) as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    print(f"decision_ns = {max(delays) * 1e9:.4f}")
    print(f"decisions = {len(delays)}")
    print(f"large_wrong = {len(wrong)}")
    for across in wrong:
        print(f"comparator_post: {across:+.2f} V decided with the wrong sign", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
