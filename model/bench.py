"""Model bench: block runs at the corner, then SNDR at -6 dBFS in 10 kHz and in 5 kHz."""

import json
import os
import sys

import numpy as np

from measure.spectrum import SpectrumError, sndr
from model.blocks import BlockError, MeasureError, characterise
from model.loop import PERIOD, simulate
from model.parameters import FIGURES, ParameterError, from_blocks, input_noise
from model.spectrum import sine, tone

CYCLES = 65536
BAND_HZ = 10e3
NARROW_BAND_HZ = 5e3
TONE_HZ = 2.5e3
LEVEL_DBFS = -6.0
SEED = 1


class BenchError(RuntimeError):
    pass


def corner_setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def block_figures(folder):
    """Transistor block runs at this corner, through the corner's header and netlist."""
    return characterise(folder, corner_setting("HEADER"), corner_setting("NETLIST"))


def corner_vcm():
    return (float(corner_setting("VREFP")) + float(corner_setting("VREFN"))) / 2


def sndr_run(p, level_dbfs=LEVEL_DBFS, noise=True, seed=SEED, cycles=CYCLES):
    """SNDR of the model's bitstream for a coherent tone near 2.5 kHz."""
    sample_rate = 1 / PERIOD
    bin_index, _ = tone(cycles, TONE_HZ, sample_rate)
    band_bins = int(BAND_HZ * cycles / sample_rate)
    narrow_bins = int(NARROW_BAND_HZ * cycles / sample_rate)
    amplitude = 10 ** (level_dbfs / 20)
    result = simulate(p, sine(cycles, bin_index, amplitude), seed=seed, noise=noise)
    bits = 2.0 * result["bits"] - 1
    signal, noise_power, ratio = sndr(bits, bin_index, band_bins)
    narrow = sndr(bits, bin_index, narrow_bins)[2]
    return {"sndr_db": ratio, "sndr_5khz_db": narrow, "signal": signal, "noise": noise_power,
            "bits": result["bits"],
            "peak_v1": result["peak_v1"], "peak_v2": result["peak_v2"], "bin": bin_index}


def main():
    try:
        folder = corner_setting("DIR")
        figures = block_figures(folder)
        p = from_blocks(figures, corner_vcm())
        noisy = sndr_run(p)
        quiet = sndr_run(p, noise=False)
    except (BenchError, BlockError, MeasureError, ParameterError, SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    noise_rms = input_noise(p, BAND_HZ)
    signal_rms = 10 ** (LEVEL_DBFS / 20) * 0.5 / np.sqrt(2)
    np.save(os.path.join(folder, "bits.npy"), noisy["bits"])
    with open(os.path.join(folder, "figures.json"), "w") as handle:
        json.dump({"figures": figures, "bin": noisy["bin"], "cycles": CYCLES}, handle, indent=1)

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"sqnr_db = {quiet['sndr_db']:.2f}")
    print(f"noise_uv = {noise_rms * 1e6:.2f}")
    print(f"noise_db = {20 * np.log10(signal_rms / noise_rms):.2f}")
    print(f"peak_v1_v = {noisy['peak_v1']:.4f}")
    print(f"peak_v2_v = {noisy['peak_v2']:.4f}")
    print(f"sndr_db = {noisy['sndr_db']:.2f}")
    print(f"sndr_5khz_db = {noisy['sndr_5khz_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
