"""Weighted bitstream mean and last decimated word of the whole-circuit run at +0.25 FS."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(1, os.path.dirname(HERE))
from bitstream import (MeasureError, interpolate, read_wrdata, rising_edges,
                       sample_bits, toggles, weighted_mean)
from model.cic import FULL_SCALE, RATIO, span, to_unit

PERIOD = 781.25e-9
CYCLES = 384
WINDOW = 256
INPUT_FS = 0.25
COLUMNS = ["time", "v(clk)", "v(q)", "v(qb)", "v(xdut.v1p)", "v(xdut.v1n)",
           "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.vcm)", "v(xdut.vbn)"]
WORD_COLUMNS = ["time", "v(clk_dig)", "v(reset)", "v(valid)", "v(word)"]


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


def window_mean(columns, edges, supply, target_cm):
    """Weighted mean of the bits in the last WINDOW periods, once the circuit has settled."""
    time = columns[0]
    difference = [q - qb for q, qb in zip(columns[2], columns[3])]
    bits = sample_bits(time, difference, edges, 0.4 * PERIOD)
    problems = settled(columns, edges[CYCLES - WINDOW], supply, target_cm)
    if problems:
        raise MeasureError("not settled when the window opens: " + "; ".join(problems))
    window = bits[-WINDOW:]
    if toggles(window) < WINDOW // 8:
        raise MeasureError(f"bitstream toggles {toggles(window)} times in the window")
    return weighted_mean(bits, WINDOW), toggles(window)


def logic_level(value, what):
    """0 or 1 from a bridged output of 0 or 1 V."""
    if abs(value) < 0.05:
        return 0
    if abs(value - 1) < 0.05:
        return 1
    raise MeasureError(f"{what} at {value:.3f} V, neither 0 nor 1")


def decimated_words(columns, digital_supply):
    """Words of the decimator after the last reset, each with its index and the edge that made it.

    Edge 0 is the last rising edge of clk_dig with reset asserted. Outputs are read a quarter
    period after each later edge, and a word must come after every 64th edge and at no other.
    """
    time, clock, reset, valid, word = columns
    threshold = digital_supply / 2
    edges = [edge for edge in rising_edges(time, clock, threshold) if edge + PERIOD / 4 <= time[-1]]
    held = [interpolate(time, reset, edge) > threshold for edge in edges]
    if not any(held):
        raise MeasureError("reset is never asserted at a clock edge")
    start = len(held) - 1 - held[::-1].index(True)

    words = []
    for count, edge in enumerate(edges[start + 1:], start=1):
        at = edge + PERIOD / 4
        if logic_level(interpolate(time, valid, at), f"valid at {at:.4e} s"):
            if count % RATIO:
                raise MeasureError(f"valid after edge {count} of the run, not after a 64th edge")
            value = interpolate(time, word, at)
            number = round(value)
            if abs(value - number) > 0.05 or not 0 <= number <= FULL_SCALE:
                raise MeasureError(f"word at {at:.4e} s reads {value}")
            words.append((count // RATIO - 1, count, number))
    expected = (len(edges) - 1 - start) // RATIO
    if len(words) != expected:
        raise MeasureError(f"{len(words)} words after reset, expected {expected}")
    return words


def last_full_word(words):
    """The last word whose whole span of bits was decided after reset and inside the run."""
    full = [(index, number) for index, _, number in words if span(index)[0] >= 0]
    if not full:
        raise MeasureError(f"no full word among {len(words)}")
    return full[-1]


def word_error(columns, digital_supply):
    """The last full word and its error in % FS at +0.25 FS."""
    index, number = last_full_word(decimated_words(columns, digital_supply))
    return index, number, 100 * abs(to_unit(number) - INPUT_FS)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.0"))
    digital_supply = float(os.environ.get("SIGNOFF_VDIG", "1.8"))
    target_cm = (float(os.environ.get("SIGNOFF_VREFP", "0.8")) + float(os.environ.get("SIGNOFF_VREFN", "0.1"))) / 2
    try:
        columns = read_wrdata(os.path.join(folder, "sdm_dc.txt"), COLUMNS)
        time = columns[0]
        edges = rising_edges(time, columns[1], supply / 2)
        if len(edges) < CYCLES:
            raise MeasureError(f"{len(edges)} clock edges, expected {CYCLES}")
        edges = edges[:CYCLES]
        mean, window_toggles = window_mean(columns, edges, supply, target_cm)
        digital = read_wrdata(os.path.join(folder, "sdm_dc_word.txt"), WORD_COLUMNS)
        index, word, word_error_pct = word_error(digital, digital_supply)
    except MeasureError as error:
        print(f"sdm_dc_post: {error}", file=sys.stderr)
        return 1
    print(f"mean = {mean:.5f}")
    print(f"toggles = {window_toggles}")
    print(f"error_pct_fs = {100 * abs(mean - INPUT_FS):.4f}")
    print(f"word_index = {index}")
    print(f"word = {word}")
    print(f"word_error_pct_fs = {word_error_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
