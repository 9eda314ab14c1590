#!/usr/bin/env python3
"""Icarus bench of the decimator against the model's CIC, on bitstreams of the model's loop."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from model.cic import RATIO, RATIOS, decimate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = ["rtl/decimator_tb.sv", "rtl/decimator.sv"]
FIGURES = ("failures", "unknown_outputs")
TIMEOUT_S = 600

# Each segment stops 37 bits into a frame, so the reset that follows lands mid-frame
TAIL = 37
DC_INPUT = 0.3
DC_WORDS = 128
SINE_AMPLITUDE = 0.5
SINE_CYCLES = 37
SINE_WORDS = 256
ONES_WORDS = 160
LONG_RATIO = max(RATIOS)
RESET, POWER_DOWN = 0, 1


class BenchError(Exception):
    pass


@dataclass
class Segment:
    """A bitstream decimated from its own reset (or power-down) at one ratio."""

    bits: object
    ratio: int
    entry: int = RESET


def sine_halves(parameters, ratio):
    """The model's bits for a -6 dBFS sine at 2.9 kHz, cut in two halves of whole words."""
    from model.loop import simulate

    words = SINE_WORDS * RATIO // ratio
    half = words // 2 * ratio + TAIL
    time = np.arange(2 * half)
    sine = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_CYCLES * time / (words * ratio))
    bits = simulate(parameters, sine, seed=1)["bits"]
    return bits[:half], bits[half:]


def segments():
    """Both ratios in turn, each changed under reset or pd, with a sine cut in two by pd and
    an all-ones stretch at each ratio."""
    from model.loop import ideal_parameters, simulate

    parameters = ideal_parameters()
    dc = simulate(parameters, np.full(DC_WORDS * RATIO + TAIL, DC_INPUT), seed=1)["bits"]
    long_dc = simulate(parameters, np.full(DC_WORDS // 2 * LONG_RATIO + TAIL, -DC_INPUT),
                       seed=2)["bits"]
    sine_first, sine_second = sine_halves(parameters, RATIO)
    long_first, long_second = sine_halves(parameters, LONG_RATIO)

    # A third integrator one bit short wraps within these stretches
    ones = np.ones(ONES_WORDS * RATIO + TAIL, dtype=np.int64)
    long_ones = np.ones(ONES_WORDS // 2 * LONG_RATIO + TAIL, dtype=np.int64)

    return [Segment(dc, RATIO),
            Segment(sine_first, RATIO),
            Segment(sine_second, RATIO, POWER_DOWN),
            Segment(ones, RATIO),
            Segment(long_dc, LONG_RATIO),
            Segment(long_first, LONG_RATIO),
            Segment(long_second, LONG_RATIO, POWER_DOWN),
            Segment(long_ones, LONG_RATIO),
            Segment(dc[:DC_WORDS // 4 * RATIO + TAIL], RATIO),
            Segment(long_dc[:DC_WORDS // 8 * LONG_RATIO + TAIL], LONG_RATIO, POWER_DOWN),
            Segment(sine_first, RATIO, POWER_DOWN)]


def write_segments(folder, streams):
    """Memory files of each segment's bits and the model's words; returns the segment count."""
    for index, segment in enumerate(streams):
        words = decimate(segment.bits, segment.ratio)
        if len(words) == 0:
            raise BenchError(f"segment {index} gives no word")
        if segment.entry not in (RESET, POWER_DOWN):
            raise BenchError(f"segment {index} enters by {segment.entry!r}")
        base = os.path.join(folder, f"segment{index}")
        with open(base + ".txt", "w") as handle:
            handle.write(f"{len(segment.bits)} {len(words)} {segment.ratio} {segment.entry}\n")
        with open(base + "_bits.mem", "w") as handle:
            handle.write("".join(f"{int(bit)}\n" for bit in segment.bits))
        with open(base + "_words.mem", "w") as handle:
            handle.write("".join(f"{int(word):06x}\n" for word in words))
    return len(streams)


def read_counts(text):
    """The testbench's counts, each printed exactly once as 'name = N'."""
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (.*?)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is '{value}'")
        counts[name] = int(value)
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise BenchError(f"testbench printed no {', '.join(missing)}")
    return counts


def run(command, folder, log_name, timeout):
    """Run a tool with its output in folder/log_name; its output, or BenchError."""
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} did not finish in {timeout} s") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return output


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "decimator_sim")))
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the path")
        os.makedirs(folder, exist_ok=True)
        count = write_segments(folder, segments())

        sources = [os.path.join(ROOT, source) for source in SOURCES]
        run(["iverilog", "-g2012", "-Wall", "-o", "decimator_tb.vvp"] + sources,
            folder, "iverilog.log", 120)
        output = run(["vvp", "-n", "decimator_tb.vvp", f"+directory={folder}", f"+segments={count}"],
                     folder, "vvp.log", TIMEOUT_S)
        counts = read_counts(output)
    except (BenchError, ImportError, ValueError, OSError) as error:
        print(f"decimator_sim: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
