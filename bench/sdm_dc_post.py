"""Weighted bitstream mean of the whole-circuit run at +0.25 FS."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bitstream import (MeasureError, interpolate, read_wrdata, rising_edges,
                       sample_bits, toggles, weighted_mean)

PERIOD = 781.25e-9
CYCLES = 384
WINDOW = 256
INPUT_FS = 0.25
COLUMNS = ["time", "v(clk)", "v(bit)", "v(vdig)", "v(xdut.v1p)", "v(xdut.v1n)",
           "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.vcm)", "v(xdut.vbn)"]


def settled(columns, at, supply, target_cm):
    """Reasons why the loop is not ready at time `at`; empty when it is."""
    time = columns[0]
    problems = []
    vcm = interpolate(time, columns[8], at)
    if abs(vcm - target_cm) > 0.01:
        problems.append(f"vcm {vcm:.4f} V")
    vbn_open = interpolate(time, columns[9], at)
    vbn_end = columns[9][-1]
    if abs(vbn_open - vbn_end) > 0.005 * vbn_end:
        problems.append(f"vbn {vbn_open:.4f} V against {vbn_end:.4f} V at the end")
    for name, values in zip(COLUMNS[4:8], columns[4:8]):
        level = interpolate(time, values, at)
        if not 0.1 < level < supply - 0.1:
            problems.append(f"{name} railed at {level:.3f} V")
    for name, plus, minus in (("v1", columns[4], columns[5]), ("v2", columns[6], columns[7])):
        common = (interpolate(time, plus, at) + interpolate(time, minus, at)) / 2
        if abs(common - vcm) > 0.1:
            problems.append(f"{name} common mode {common:.3f} V")
    return problems


def bit_levels(columns):
    """The shifted bit against half its own supply, positive for a 1."""
    return [bit - digital / 2 for bit, digital in zip(columns[2], columns[3])]


def window_mean(columns, edges, supply, target_cm):
    """Weighted mean of the bits in the last WINDOW periods, once the circuit has settled."""
    time = columns[0]
    bits = sample_bits(time, bit_levels(columns), edges, 0.4 * PERIOD)
    problems = settled(columns, edges[CYCLES - WINDOW], supply, target_cm)
    if problems:
        raise MeasureError("not settled when the window opens: " + "; ".join(problems))
    window = bits[-WINDOW:]
    if toggles(window) < WINDOW // 8:
        raise MeasureError(f"bitstream toggles {toggles(window)} times in the window")
    return weighted_mean(bits, WINDOW), toggles(window)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    target_cm = (float(os.environ.get("SIGNOFF_VREFP", "0.8")) + float(os.environ.get("SIGNOFF_VREFN", "0.1"))) / 2
    try:
        columns = read_wrdata(os.path.join(folder, "sdm_dc.txt"), COLUMNS)
        time = columns[0]
        edges = rising_edges(time, columns[1], supply / 2)
        if len(edges) < CYCLES:
            raise MeasureError(f"{len(edges)} clock edges, expected {CYCLES}")
        edges = edges[:CYCLES]
        mean, window_toggles = window_mean(columns, edges, supply, target_cm)
    except MeasureError as error:
        print(f"sdm_dc_post: {error}", file=sys.stderr)
        return 1
    print(f"mean = {mean:.5f}")
    print(f"toggles = {window_toggles}")
    print(f"error_pct_fs = {100 * abs(mean - INPUT_FS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
