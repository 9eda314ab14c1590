"""Weighted bitstream mean and last decimated word of the whole-circuit run at +0.25 FS."""

import os
import re
import sys

from measure.bitstream import (MeasureError, interpolate, read_wrdata, rising_edges,
                               sample_bits, toggles, weighted_mean)
from model.cic import FULL_SCALE, RATIO, span, to_unit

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


def print_window(mean, window_toggles):
    """The window's weighted mean, its toggles and its error against +0.25 FS."""
    print(f"mean = {mean:.5f}")
    print(f"toggles = {window_toggles}")
    print(f"error_pct_fs = {100 * abs(mean - INPUT_FS):.4f}")


def bit_levels(columns):
    """The shifted bit against half its own supply, positive for a 1."""
    return [bit - digital / 2 for bit, digital in zip(columns[2], columns[3])]


def window_mean(columns, edges, supply, target_cm):
    """Weighted mean of the bits on the last WINDOW edges given, once the circuit has settled."""
    if len(edges) < WINDOW:
        raise MeasureError(f"{len(edges)} clock edges, the window needs {WINDOW}")
    time = columns[0]
    bits = sample_bits(time, bit_levels(columns), edges, 0.4 * PERIOD)
    problems = settled(columns, edges[-WINDOW], supply, target_cm)
    if problems:
        raise MeasureError("not settled when the window opens: " + "; ".join(problems))
    window = bits[-WINDOW:]
    if toggles(window) < WINDOW // 8:
        raise MeasureError(f"bitstream toggles {toggles(window)} times in the window")
    return weighted_mean(bits, WINDOW), toggles(window)


VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
WORD_BITS = [f"word{i}" for i in range(21, -1, -1)]
EVENT_NODES = ["clk_dig_in", "reset_in", "valid_out"] + WORD_BITS


def read_vcd(path, names):
    """Changes of one-bit event nodes in a VCD file that ngspice's eprvcd wrote: name to [(time, value)]."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if "$enddefinitions" not in text:
        raise MeasureError(f"{path} has no VCD header")
    header, body = text.split("$enddefinitions", 1)

    scale = re.search(r"\$timescale\s+(1|10|100)\s*([munpf]?s)\s+\$end", header)
    if not scale:
        raise MeasureError(f"{path} has no timescale")
    unit = int(scale.group(1)) * VCD_UNITS[scale.group(2)]
    codes = {}
    for match in re.finditer(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s+\$end", header):
        width, code, name = match.groups()
        if name in names:
            if width != "1":
                raise MeasureError(f"{name} is {width} bits wide in {path}")
            codes[code] = name
    missing = sorted(set(names) - set(codes.values()))
    if missing:
        raise MeasureError(f"{path} lacks {missing}")

    changes = {name: [] for name in names}
    now = None
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:]) * unit
            except ValueError as error:
                raise MeasureError(f"{path}: bad time {line}") from error
        elif line[0] in "01xzXZ" and len(line) > 1:
            if line[1:] in codes:
                changes[codes[line[1:]]].append((now if now is not None else 0.0, line[0].lower()))
        else:
            raise MeasureError(f"{path}: cannot read '{line}'")
    return changes


def level_at(changes, at, what):
    """0 or 1 that a node holds at time `at`; an unknown or undriven level fails."""
    value = None
    for time, level in changes:
        if time > at:
            break
        value = level
    if value not in ("0", "1"):
        raise MeasureError(f"{what} is {value or 'not yet set'} at {at:.4e} s")
    return int(value)


def decimated_words(nodes, end):
    """Words of the decimator after the last reset: (index, edge count, word) for each.

    Edge 0 is the last rising edge of clk_dig with reset asserted. Outputs are read a quarter
    period after each later edge that lies that far inside the run, and a word must come after
    every 64th edge and at no other.
    """
    clock = nodes["clk_dig_in"]
    edges = [time for (_, before), (time, level) in zip(clock, clock[1:])
             if before == "0" and level == "1" and time + PERIOD / 4 <= end]
    held = [level_at(nodes["reset_in"], edge, "reset") for edge in edges]
    if 1 not in held:
        raise MeasureError("reset is never asserted at a clock edge")
    start = len(held) - 1 - held[::-1].index(1)

    words = []
    for count, edge in enumerate(edges[start + 1:], start=1):
        at = edge + PERIOD / 4
        if level_at(nodes["valid_out"], at, "valid"):
            if count % RATIO:
                raise MeasureError(f"valid after edge {count} of the run, not after a 64th edge")
            number = 0
            for name in WORD_BITS:
                number = 2 * number + level_at(nodes[name], at, name)
            if number > FULL_SCALE:
                raise MeasureError(f"word {number} at {at:.4e} s is above full scale")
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


def word_error(nodes, end):
    """The last full word and its error in % FS at +0.25 FS."""
    index, number = last_full_word(decimated_words(nodes, end))
    return index, number, 100 * abs(to_unit(number) - INPUT_FS)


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
        nodes = read_vcd(os.path.join(folder, "sdm_dc_word.vcd"), EVENT_NODES)
        index, word, word_error_pct = word_error(nodes, time[-1])
    except MeasureError as error:
        print(f"sdm_dc_post: {error}", file=sys.stderr)
        return 1
    print_window(mean, window_toggles)
    print(f"word_index = {index}")
    print(f"word = {word}")
    print(f"word_error_pct_fs = {word_error_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
