"""Agreement bench: the whole-circuit deck and the model on the same input and window."""

import os
import re
import subprocess
import sys

import numpy as np

from bench import sdm_dc_post
from measure.bitstream import MeasureError, read_wrdata, rising_edges, weighted_mean
from model.bench import BenchError, block_figures, corner_setting, corner_vcm
from model.blocks import BlockError
from model.deck import DeckError, compose
from model.loop import simulate
from model.parameters import ParameterError, from_blocks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECK = os.path.join(ROOT, "bench", "sdm_dc.sp")
TIMEOUT_S = 40 * 60
ERROR = re.compile(r"^\s*(error|fatal)", re.IGNORECASE | re.MULTILINE)


def transistor_mean(folder, header, netlist):
    """Weighted mean of the sdm_dc deck run here, judged as its own post judges it."""
    deck = os.path.join(folder, "sdm_dc.sp")
    with open(deck, "w") as handle:
        handle.write(compose(DECK, header, netlist))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    log = os.path.join(folder, "sdm_dc.log")
    with open(log, "w") as output:
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                             stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    with open(log) as handle:
        text = handle.read()
    if run.returncode != 0 or ERROR.search(text):
        raise BenchError(f"sdm_dc run failed, see {log}")

    supply = float(corner_setting("VDD"))
    columns = read_wrdata(os.path.join(folder, "sdm_dc.txt"), sdm_dc_post.COLUMNS)
    edges = rising_edges(columns[0], columns[1], supply / 2)
    if len(edges) < sdm_dc_post.CYCLES:
        raise MeasureError(f"{len(edges)} clock edges, expected {sdm_dc_post.CYCLES}")
    mean, _ = sdm_dc_post.window_mean(columns, edges[:sdm_dc_post.CYCLES], supply, corner_vcm())
    return mean


def model_mean(p, level=sdm_dc_post.INPUT_FS, cycles=sdm_dc_post.CYCLES, seed=1):
    """The model's weighted mean over the same window of the same run length."""
    bits = simulate(p, np.full(cycles, level), seed=seed)["bits"]
    return weighted_mean([1 if bit else -1 for bit in bits], sdm_dc_post.WINDOW)


def main():
    try:
        folder = corner_setting("DIR")
        header, netlist = corner_setting("HEADER"), corner_setting("NETLIST")
        measured = transistor_mean(folder, header, netlist)
        p = from_blocks(block_figures(folder), corner_vcm())
        predicted = model_mean(p)
    except (BenchError, BlockError, DeckError, MeasureError, ParameterError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"transistor_mean = {measured:.5f}")
    print(f"model_mean = {predicted:.5f}")
    print(f"delta_pct_fs = {100 * abs(predicted - measured):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
