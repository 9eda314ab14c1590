"""Time-domain model of the modulator's loop, in differential quantities."""

from dataclasses import dataclass, field, replace
import math

import numpy as np

PERIOD = 781.25e-9
FULL_SCALE = 0.5
BOLTZMANN = 1.380649e-23


@dataclass
class Amplifier:
    """An OTA as one pole: DC gain, unity-gain bandwidth and differential output limits."""
    gain: float = 1e6
    bandwidth_hz: float = 1e12
    high: float = math.inf
    low: float = -math.inf
    noise_v: float = 0.0


@dataclass
class Parameters:
    """Element values, amplifiers, references and noise densities at one corner.

    Resistances and capacitances are per side, references and limits differential. Noise
    densities of resistors are per-side current densities in A/rtHz, amplifier noise is
    the differential input-referred density in V/rtHz."""
    period: float = PERIOD
    alpha: float = 0.1
    beta: float = 0.6
    rin: float = 400e3
    rsource: float = 0.0
    rd1: float = 280e3
    c1: float = 7.8e-12
    r2: float = 400e3
    rd2: float = 775e3
    c2: float = 5e-12
    rg_arm: float = 1e6
    rg_shunt: float = 43e3
    resonator: bool = True
    ota1: Amplifier = field(default_factory=Amplifier)
    ota2: Amplifier = field(default_factory=Amplifier)
    # effective DAC references, indexed by (bit, previous bit)
    vref1: dict = field(default_factory=lambda: {(1, 1): 0.7, (1, 0): 0.7, (0, 0): 0.7, (0, 1): 0.7})
    vref2: dict = field(default_factory=lambda: {(1, 1): 0.7, (1, 0): 0.7, (0, 0): 0.7, (0, 1): 0.7})
    comparator_delay: float = 0.0
    noise_rin: float = 0.0
    noise_rd1: float = 0.0
    noise_r2: float = 0.0
    noise_rd2: float = 0.0
    noise_arm: float = 0.0
    noise_shunt: float = 0.0
    steps_on: int = 5
    steps_off: int = 4


def ideal_parameters(**changes):
    """Nominal RC, ideal amplifiers and DAC, no noise, no source resistance."""
    return replace(Parameters(), **changes)


def thermal_current(resistance, temperature_c):
    """Per-side thermal current density of a resistor, A/rtHz (4kT/R), for tests."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / resistance)


# Continuous-time equations
#
# Each integrator holds vc = q/C across C, between its summing node vs and its output
# vo, so vo = vs - vc, and the OTA pole gives tau dvo/dt = -A0 (vs + en) - vo with
# tau = A0/(2 pi GBW). The charge grows with every current into the summing node:
#   C1 dvc1/dt = (u - vs1)/(Rin + Rsource) + (-d1 - vs1)/Rd1 [phi] + iT + noise
#   C2 dvc2/dt = (vo1 - vs2)/R2 + (d2 - vs2)/Rd2 [phi] + noise
# The first DAC is crossed (a 1 subtracts from a positive input) and so is the resonator,
# whose T network carries -vo2 to vs1 through two arms with half the shunt at its centre
# in differential terms. State x = (vc1, vo1, vc2, vo2); inputs w = (u, d1, d2, en1, en2,
# in1, in2), where d1, d2 are the signed effective references and in1, in2 noise currents.

STATE = 4
INPUTS = 7


def _derivative(p, x, w, dac_on):
    vc1, vo1, vc2, vo2 = x
    u, d1, d2, en1, en2, in1, in2 = w
    vs1 = vo1 + vc1
    vs2 = vo2 + vc2

    i1 = (u - vs1) / (p.rin + p.rsource) + in1
    if p.resonator:
        half_shunt = p.rg_shunt / 2
        centre = (-vo2 / p.rg_arm + vs1 / p.rg_arm) / (2 / p.rg_arm + 1 / half_shunt)
        i1 += (centre - vs1) / p.rg_arm
    i2 = (vo1 - vs2) / p.r2 + in2
    if dac_on:
        i1 += (-d1 - vs1) / p.rd1
        i2 += (d2 - vs2) / p.rd2

    tau1 = p.ota1.gain / (2 * math.pi * p.ota1.bandwidth_hz)
    tau2 = p.ota2.gain / (2 * math.pi * p.ota2.bandwidth_hz)
    dvo1 = (-p.ota1.gain * (vs1 + en1) - vo1) / tau1
    dvo2 = (-p.ota2.gain * (vs2 + en2) - vo2) / tau2
    return np.array([i1 / p.c1, dvo1, i2 / p.c2, dvo2])


def _linear_system(p, dac_on):
    """M and N of dx/dt = M x + N w, read off the equations by unit vectors."""
    zero_x = np.zeros(STATE)
    zero_w = np.zeros(INPUTS)
    m = np.column_stack([_derivative(p, unit, zero_w, dac_on) for unit in np.eye(STATE)])
    n = np.column_stack([_derivative(p, zero_x, unit, dac_on) for unit in np.eye(INPUTS)])
    return m, n


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discretise(p, dac_on, step):
    """Exact update over one step with inputs held: x' = phi x + gamma w."""
    m, n = _linear_system(p, dac_on)
    augmented = np.zeros((STATE + INPUTS, STATE + INPUTS))
    augmented[:STATE, :STATE] = m * step
    augmented[:STATE, STATE:] = n * step
    exponential = expm(augmented)
    return exponential[:STATE, :STATE], exponential[:STATE, STATE:]


def summing_nodes(p, x):
    """Differential summing-node voltages vs1, vs2 of a state."""
    return x[1] + x[0], x[3] + x[2]


def _schedule(p):
    """Steps of one period: (start fraction, length fraction, DAC on)."""
    steps = []
    edges = [0.0, p.alpha, p.beta, 1.0]
    counts = [1, p.steps_on, p.steps_off]
    for start, end, count, on in zip(edges, edges[1:], counts, (False, True, False)):
        for k in range(count):
            steps.append((start + (end - start) * k / count, (end - start) / count, on))
    delay = p.comparator_delay / p.period
    if delay > p.alpha:
        split = []
        for start, length, on in steps:
            if on and start < delay < start + length:
                split.append((start, delay - start, on))
                split.append((delay, start + length - delay, on))
            else:
                split.append((start, length, on))
        steps = split
    return steps


def simulate(p, inputs, seed=1, noise=True, record=False):
    """Run the loop for len(inputs) periods.

    inputs holds one differential input a period in units of full scale (+1 is +0.5 V),
    held through the period. The comparator samples v2 at each period's start and its
    bit reaches the DACs after its delay; until then the DACs hold the previous bit.
    Returns the bits (0 or 1) and the peak outputs, and with record the state at every
    period's start."""
    inputs = np.asarray(inputs, dtype=float)
    cycles = len(inputs)
    schedule = _schedule(p)
    delay = p.comparator_delay / p.period

    updates = []
    for start, length, on in schedule:
        phi, gamma = discretise(p, on, length * p.period)
        updates.append((phi.tolist(), gamma.tolist(), on, start, length * p.period))

    # ZOH noise inputs of one-sided density S over a step h: std sqrt(S/2h) for a
    # differential source, sqrt(S/h) for a differential current made of two sides.
    rng = np.random.default_rng(seed)
    steps_per_period = len(schedule)
    if noise:
        draws = rng.standard_normal((cycles * steps_per_period, 4))
    else:
        draws = np.zeros((cycles * steps_per_period, 4))
    lengths = np.array([u[4] for u in updates] * cycles)
    draws[:, 0] *= p.ota1.noise_v / np.sqrt(2 * lengths)
    draws[:, 1] *= p.ota2.noise_v / np.sqrt(2 * lengths)
    draws[:, 2] *= _node1_noise(p) / np.sqrt(lengths)
    draws[:, 3] *= p.noise_r2 / np.sqrt(lengths)
    on_mask = np.array([u[2] for u in updates] * cycles)
    dac_draws = rng.standard_normal((cycles * steps_per_period, 2)) if noise else np.zeros((cycles * steps_per_period, 2))
    draws[:, 2] += on_mask * dac_draws[:, 0] * p.noise_rd1 / np.sqrt(lengths)
    draws[:, 3] += on_mask * dac_draws[:, 1] * p.noise_rd2 / np.sqrt(lengths)
    draws = draws.tolist()

    high1, low1 = p.ota1.high, p.ota1.low
    high2, low2 = p.ota2.high, p.ota2.low
    x0 = x1 = x2 = x3 = 0.0
    bits = np.zeros(cycles, dtype=np.uint8)
    states = np.zeros((cycles, STATE)) if record else None
    previous = 0
    older = 0
    peak = [0.0, 0.0]
    index = 0
    for cycle in range(cycles):
        if record:
            states[cycle] = (x0, x1, x2, x3)
        bit = 1 if x3 > 0 else 0
        bits[cycle] = bit
        u = inputs[cycle] * FULL_SCALE
        for phi, gamma, on, start, _ in updates:
            if on and start < delay:
                driven, before = previous, older
            else:
                driven, before = bit, previous
            sign = 1.0 if driven else -1.0
            d1 = sign * p.vref1[(driven, before)]
            d2 = sign * p.vref2[(driven, before)]
            e1, e2, n1, n2 = draws[index]
            index += 1
            w = (u, d1, d2, e1, e2, n1, n2)
            y = []
            for row, grow in zip(phi, gamma):
                y.append(row[0] * x0 + row[1] * x1 + row[2] * x2 + row[3] * x3
                         + grow[0] * w[0] + grow[1] * w[1] + grow[2] * w[2] + grow[3] * w[3]
                         + grow[4] * w[4] + grow[5] * w[5] + grow[6] * w[6])
            x0, x1, x2, x3 = y
            # Output clipping: the OTA's output stops at its limit and its summing node
            # leaves virtual ground with the charge on C.
            if x1 > high1:
                x1 = high1
            elif x1 < low1:
                x1 = low1
            if x3 > high2:
                x3 = high2
            elif x3 < low2:
                x3 = low2
            peak[0] = max(peak[0], abs(x1))
            peak[1] = max(peak[1], abs(x3))
        older, previous = previous, bit
    result = {"bits": bits, "peak_v1": peak[0], "peak_v2": peak[1]}
    if record:
        result["states"] = states
    return result


def _node1_noise(p):
    """Per-side current density into the first summing node: Rin and the T network.

    The inner arm's own noise reaches vs1 in full; the outer arm's divides between the
    inner arm and the half shunt, and the half shunt's voltage drives the inner arm."""
    total = p.noise_rin ** 2
    if p.resonator:
        half_shunt = p.rg_shunt / 2
        outer_share = half_shunt / (half_shunt + p.rg_arm)
        shunt_share = half_shunt / p.rg_arm
        # shunt noise current of the full shunt appears doubled across its half in
        # differential terms; its voltage over the arm gives the current below
        total += p.noise_arm ** 2 + (outer_share * p.noise_arm) ** 2 + (shunt_share * p.noise_shunt) ** 2
    return math.sqrt(total)


def pulse_areas(p, dac, pattern=(1, 0, 0, 1, 1, 0), repeats=4):
    """Charge a period that one DAC puts into its own integrator at zero input.

    The other inputs are held at zero (the first integrator's T network sees v2 = 0, the
    second integrator's R2 sees v1 = 0), as in the transistor pulse runs. Returns the
    mean area for each (bit, previous bit) after the first pattern."""
    schedule = _schedule(p)
    delay = p.comparator_delay / p.period
    if dac == 1:
        c, rd, r_input, amp, refs = p.c1, p.rd1, p.rin + p.rsource, p.ota1, p.vref1
    else:
        c, rd, r_input, amp, refs = p.c2, p.rd2, p.r2, p.ota2, p.vref2
    tau = amp.gain / (2 * math.pi * amp.bandwidth_hz)

    def derivative(state, reference, on):
        """d/dt of (vc, vo, area/C), the last being the DAC's charge scaled by C."""
        across, output, _ = state
        vs = output + across
        current = -vs / r_input
        if dac == 1 and p.resonator:
            half_shunt = p.rg_shunt / 2
            centre = (vs / p.rg_arm) / (2 / p.rg_arm + 1 / half_shunt)
            current += (centre - vs) / p.rg_arm
        dac_current = (reference - vs) / rd if on else 0.0
        return np.array([(current + dac_current) / c, (-amp.gain * vs - output) / tau, dac_current / c])

    updates = []
    for start, length, on in schedule:
        h = length * p.period
        m = np.column_stack([derivative(unit, 0.0, on) for unit in np.eye(3)])
        n = derivative(np.zeros(3), 1.0, on)
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = m * h
        augmented[:3, 3] = n * h
        exponential = expm(augmented)
        updates.append((exponential[:3, :3], exponential[:3, 3], on, start))

    bits = list(pattern) * repeats
    areas = {}
    previous = older = bits[-1]
    state = np.zeros(3)
    for k, bit in enumerate(bits):
        state[2] = 0.0
        for transition, drive, on, start in updates:
            if on and start < delay:
                driven, before = previous, older
            else:
                driven, before = bit, previous
            sign = 1.0 if driven else -1.0
            reference = sign * refs[(driven, before)]
            state = transition @ state + drive * reference
        if k >= len(pattern):
            areas.setdefault((bit, previous), []).append(state[2] * c)
        older, previous = previous, bit
    return {key: float(np.mean(values)) for key, values in areas.items()}
