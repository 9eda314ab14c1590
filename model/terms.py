"""The loop's DC gain terms at +0.25 FS, from one model bench run's block figures.

Usage: python3 -m model.terms FIGURES_JSON
Each term is the change of the model's mean when that effect is taken out, in order:
the OTAs' finite gain and bandwidth (summing-node excursion), the bench's 1 kOhm
source, then the T network."""

import json
import sys
from dataclasses import replace

import numpy as np

from model.loop import PERIOD, simulate
from model.parameters import checked, fit_references, from_blocks

LEVEL = 0.25
CYCLES = 32768
SETTLE = 512


def mean(p):
    bits = simulate(p, np.full(CYCLES, LEVEL), noise=False)["bits"]
    return float(np.mean(2.0 * bits[SETTLE:] - 1))


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        figures = json.load(handle)["figures"]
    values = checked(figures)
    p = from_blocks(figures, vcm=0.45)
    full_scale = values["dac1_q11_c"] * values["rin_ohm"] / PERIOD
    predicted = LEVEL * 0.5 / full_scale

    ideal = dict(gain=1e6, bandwidth_hz=1e12)
    no_excursion = fit_references(replace(p, ota1=replace(p.ota1, **ideal),
                                          ota2=replace(p.ota2, **ideal)), values)
    no_source = replace(no_excursion, rsource=0.0)
    no_t = fit_references(replace(no_source, resonator=False), values)
    means = [mean(p), mean(no_excursion), mean(no_source), mean(no_t)]

    print(f"pulse-area full scale = {full_scale:.5f} V")
    print(f"predicted_mean = {predicted:.5f}")
    print(f"model_mean = {means[0]:.5f}")
    print(f"gap_pct = {100 * (means[0] / predicted - 1):.3f}")
    for name, (with_term, without) in zip(("excursion", "source", "t_network"), zip(means, means[1:])):
        print(f"{name}_pct_fs = {100 * (with_term - without):.4f}")
    print(f"rest_pct_fs = {100 * (means[3] - predicted):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
