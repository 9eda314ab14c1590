"""Rd2 for the best worst-corner SNDR, from the model bench's runs at each corner.

Usage: python3 -m model.trim RUNS  (RUNS holds one folder a corner, each with the
figures.json that the model bench wrote)"""

import json
import os
import sys
from dataclasses import replace

import numpy as np

from model.bench import sndr_run
from model.parameters import ParameterError, from_blocks

CANDIDATES_KOHM = np.arange(625, 851, 25)
LEVELS_DBFS = (-6.0,)
SEEDS = (1, 2, 3)
VCM = 0.45


def corner_parameters(folder):
    path = os.path.join(folder, "figures.json")
    try:
        with open(path) as handle:
            return from_blocks(json.load(handle)["figures"], VCM)
    except (OSError, KeyError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from error


def scaled(p, rd2):
    """Rd2 changed with its effective references kept: the DAC's current scales as 1/Rd2,
    because its switch resistance is under 1 % of the resistor."""
    return replace(p, rd2=rd2)


def score(p):
    """Mean SNDR over the seeds at -6 dBFS; one seed alone scatters by about 0.5 dB."""
    return float(np.mean([sndr_run(p, level, seed=seed)["sndr_db"] for level in LEVELS_DBFS for seed in SEEDS]))


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    corners = sorted(name for name in os.listdir(argv[1]) if os.path.isdir(os.path.join(argv[1], name)))
    if not corners:
        print(f"trim: no corner runs under {argv[1]}", file=sys.stderr)
        return 1
    try:
        parameters = {corner: corner_parameters(os.path.join(argv[1], corner)) for corner in corners}
    except ParameterError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print("rd2_kohm " + " ".join(f"{corner:>8}" for corner in corners) + "    worst")
    best = None
    for kohm in CANDIDATES_KOHM:
        scores = [score(scaled(parameters[corner], kohm * 1e3)) for corner in corners]
        worst = min(scores)
        print(f"{kohm:8.0f} " + " ".join(f"{value:8.2f}" for value in scores) + f" {worst:8.2f}", flush=True)
        if best is None or worst > best[1]:
            best = (kohm, worst)
    print(f"best_rd2_kohm = {best[0]:.0f}")
    print(f"worst_sndr_db = {best[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
