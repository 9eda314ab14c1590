"""DAC pulse areas of the dac_isi run, the ISI in both directions and the full scale they give."""

import os
import sys

from measure.bitstream import MeasureError, interpolate, read_wrdata, rising_edges
from measure.pulse import isi, period_areas, tail_time_constant

PERIOD = 781.25e-9
CYCLES = 24
PATTERN = [1, 0, 0, 1, 1, 0]
WARMUP = len(PATTERN)
SAMPLES = (0.08, 0.35, 0.62, 0.95)
PULSE_ON = 0.5
PHI_FALL = 0.6
C1 = 7.8e-12
RIN_VOLTS = 0.1
FULL_SCALE = 0.5
COLUMNS = ["time", "v(clk)", "v(q)", "v(qb)", "i(vmeasp)", "i(vmeasn)",
           "v(v1p)", "v(v1n)", "i(vrinend)"]


def check_bits(time, q, qb, edges, expected):
    """The latched bit must match the pattern from before phi rises to the end of each period."""
    for k, (edge, bit) in enumerate(zip(edges, expected)):
        for fraction in SAMPLES:
            at = edge + fraction * PERIOD
            level = interpolate(time, q, at) - interpolate(time, qb, at)
            if (level > 0) != (bit == 1) or level == 0:
                raise MeasureError(f"period {k}: q - qb = {level:.3f} V at {fraction} Ts, expected a {bit}")


def check_integrator(time, plus, minus, edges, areas, bits, supply):
    """Outputs off the rails, and each period moves v1 by about area/C1 in the bit's direction."""
    start = edges[0]
    for name, values in (("v1p", plus), ("v1n", minus)):
        levels = [v for t, v in zip(time, values) if t >= start]
        if min(levels) < 0.1 or max(levels) > supply - 0.1:
            raise MeasureError(f"{name} railed, {min(levels):.3f} to {max(levels):.3f} V")
    for k, (a, b) in enumerate(zip(edges, edges[1:])):
        step = (interpolate(time, plus, b) - interpolate(time, minus, b)
                - interpolate(time, plus, a) + interpolate(time, minus, a))
        expected = areas[k] / C1
        if not 0.5 < step / expected < 1.5:
            raise MeasureError(f"period {k}: v1 moved {step:.4f} V for a {bits[k]}, expected {expected:.4f} V")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    try:
        columns = read_wrdata(os.path.join(folder, "dac_isi.txt"), COLUMNS)
        time, clock, q, qb, plus_current, minus_current, v1p, v1n, rin_current = columns
        edges = rising_edges(time, clock, supply / 2)
        if len(edges) < CYCLES + 1:
            raise MeasureError(f"{len(edges)} clock edges, expected {CYCLES + 1}")
        edges = edges[:CYCLES + 1]
        bits = [PATTERN[k % len(PATTERN)] for k in range(CYCLES)]
        check_bits(time, q, qb, edges[:-1], bits)

        difference = [p - m for p, m in zip(plus_current, minus_current)]
        areas = period_areas(time, difference, edges)
        check_integrator(time, v1p, v1n, edges, areas, bits, supply)
        result = isi(areas[WARMUP - 1:], bits[WARMUP - 1:])

        resistance = RIN_VOLTS / (sum(rin_current) / len(rin_current))
        if not 300e3 < resistance < 500e3:
            raise MeasureError(f"Rin replica reads {resistance:.0f} ohm")
    except MeasureError as error:
        print(f"dac_isi_post: {error}", file=sys.stderr)
        return 1

    full_scale = result["one_after_one"] * resistance / PERIOD
    print(f"isi_pct = {result['isi_pct']:.5f}")
    print(f"isi0_pct = {result['isi0_pct']:.5f}")
    print(f"area_fc = {result['one_after_one'] * 1e15:.3f}")
    print(f"area0_fc = {result['zero_after_zero'] * 1e15:.3f}")
    print(f"rin_kohm = {resistance / 1e3:.3f}")
    print(f"fs_v = {full_scale:.5f}")
    print(f"fs_gain = {full_scale / FULL_SCALE:.5f}")

    # The tail is a return-to-open figure and gates no row. A DAC that does not return to open
    # has none, and its ISI figures must still be printed, so that case is reported and skipped.
    try:
        tails = tail_time_constant(time, difference, edges[WARMUP - 1:], PULSE_ON, PHI_FALL)
    except MeasureError as error:
        print(f"dac_isi_post: no tail_ns: {error}", file=sys.stderr)
    else:
        print(f"tail_ns = {max(tails) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
