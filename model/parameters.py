"""Model parameters at a corner from the block runs' figures."""

import math
from dataclasses import replace

from model.loop import Amplifier, Parameters, pulse_areas

SOURCE_OHM = 1e3
KEYS = ((1, 1), (1, 0), (0, 0), (0, 1))

# figure name, lowest and highest plausible value
FIGURES = {
    "rin_ohm": (250e3, 600e3), "rd1_ohm": (150e3, 450e3), "r2_ohm": (250e3, 600e3),
    "rd2_ohm": (300e3, 1.5e6), "rarm_ohm": (0.6e6, 1.5e6), "rshunt_ohm": (20e3, 70e3),
    "c1_f": (5e-12, 11e-12), "c2_f": (3e-12, 7e-12),
    **{f"{ota}_{name}": limits for ota in ("ota1", "ota2") for name, limits in (
        ("a0", (1, 1e5)), ("ugb_hz", (10e3, 100e6)), ("out_high_v", (0.3, 1.2)),
        ("out_low_v", (0.0, 0.7)), ("noise_v_rthz", (1e-9, 1e-5)))},
    **{f"{name}_noise_a_rthz": (1e-15, 1e-11) for name in ("rin", "rd1", "r2", "rd2", "rarm", "rshunt")},
    "comparator_delay_s": (1e-11, 300e-9),
    **{f"dac{dac}_q{bit}{before}_c": (0.2e-12, 3e-12) for dac in (1, 2) for bit, before in KEYS},
}


class ParameterError(ValueError):
    pass


def checked(figures):
    """Every figure present, finite and plausible; DAC areas as magnitudes."""
    values = {}
    for name, (low, high) in FIGURES.items():
        if name not in figures:
            raise ParameterError(f"block runs gave no {name}")
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is not a number")
        if name.startswith("dac"):
            value = abs(value)
        if not low <= value <= high:
            raise ParameterError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
        values[name] = float(value)
    return values


def amplifier(values, name, vcm):
    """One-pole OTA whose differential output stops where either side reaches its limit."""
    swing = min(values[f"{name}_out_high_v"] - vcm, vcm - values[f"{name}_out_low_v"])
    if swing <= 0:
        raise ParameterError(f"{name} has no output range about {vcm} V")
    return Amplifier(gain=values[f"{name}_a0"], bandwidth_hz=values[f"{name}_ugb_hz"],
                     high=2 * swing, low=-2 * swing, noise_v=values[f"{name}_noise_v_rthz"])


def from_blocks(figures, vcm, rsource=SOURCE_OHM, rounds=6):
    """Parameters of the model, with each DAC's effective references fitted.

    The references are scaled until the model's own pulse area after each previous bit,
    at zero input and with its own summing-node excursion, matches the transistors'."""
    values = checked(figures)
    p = Parameters(
        rin=values["rin_ohm"], rsource=rsource, rd1=values["rd1_ohm"], c1=values["c1_f"],
        r2=values["r2_ohm"], rd2=values["rd2_ohm"], c2=values["c2_f"],
        rg_arm=values["rarm_ohm"], rg_shunt=values["rshunt_ohm"],
        ota1=amplifier(values, "ota1", vcm), ota2=amplifier(values, "ota2", vcm),
        comparator_delay=values["comparator_delay_s"],
        noise_rin=values["rin_noise_a_rthz"], noise_rd1=values["rd1_noise_a_rthz"],
        noise_r2=values["r2_noise_a_rthz"], noise_rd2=values["rd2_noise_a_rthz"],
        noise_arm=values["rarm_noise_a_rthz"], noise_shunt=values["rshunt_noise_a_rthz"])
    return fit_references(p, values, rounds)


def fit_references(p, values, rounds=6):
    for dac in (1, 2):
        measured = {key: values[f"dac{dac}_q{key[0]}{key[1]}_c"] for key in KEYS}
        references = dict(getattr(p, f"vref{dac}"))
        for _ in range(rounds):
            p = replace(p, **{f"vref{dac}": references})
            areas = pulse_areas(p, dac)
            references = {key: references[key] * measured[key] / abs(areas[key]) for key in KEYS}
        p = replace(p, **{f"vref{dac}": references})
        areas = pulse_areas(p, dac)
        worst = max(abs(abs(areas[key]) / measured[key] - 1) for key in KEYS)
        if worst > 1e-6:
            raise ParameterError(f"DAC {dac} references did not converge ({worst:.2e})")
    return p


def input_noise(p, band_hz=10e3):
    """Input-referred in-band noise of the first integrator's sources, V rms differential.

    Resistor currents into vs1 refer to the input through Rin + Rsource. The OTA's noise
    at vs1 sees Rin, the T network and, while phi is high, Rd1, so its gain is the rms of
    the two phases. Second-integrator sources are divided by the first integrator's gain
    at the band edge."""
    rin = p.rin + p.rsource
    duty = p.beta - p.alpha
    arm_norton = p.rg_arm + p.rg_arm * (p.rg_shunt / 2) / (p.rg_arm + p.rg_shunt / 2)
    currents = (p.noise_rin ** 2 + duty * p.noise_rd1 ** 2
                + p.noise_arm ** 2 * (1 + ((p.rg_shunt / 2) / (p.rg_shunt / 2 + p.rg_arm)) ** 2)
                + (p.noise_shunt * (p.rg_shunt / 2) / p.rg_arm) ** 2)
    density = 2 * currents * rin ** 2
    gain_off = 1 + rin / arm_norton
    gain_on = gain_off + rin / p.rd1
    density += p.ota1.noise_v ** 2 * (duty * gain_on ** 2 + (1 - duty) * gain_off ** 2)
    first_gain = 1 / (2 * math.pi * band_hz * rin * p.c1)
    second = 2 * (p.noise_r2 ** 2 + duty * p.noise_rd2 ** 2) * p.r2 ** 2
    second += p.ota2.noise_v ** 2 * (1 + p.r2 / p.rd2) ** 2
    density += second / first_gain ** 2
    return math.sqrt(density * band_hz)
