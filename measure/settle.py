"""Start-up settling of a bias current, guarded by its design value."""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class SettleError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def design_current(slope, ratio, resistance, celsius):
    """IB = 2*n*VT*ln(K)/R of the PTAT core."""
    if resistance <= 0 or ratio <= 1 or slope <= 0:
        raise SettleError(f"bad design values n={slope} K={ratio} R={resistance}")
    return 2 * slope * thermal_voltage(celsius) * math.log(ratio) / resistance


def check_waveform(time, values):
    if len(time) != len(values):
        raise SettleError(f"{len(time)} times against {len(values)} values")
    if len(time) < 2:
        raise SettleError("waveform too short")
    for i in range(len(time)):
        if not (math.isfinite(time[i]) and math.isfinite(values[i])):
            raise SettleError(f"value not finite at sample {i}")
        if i and time[i] <= time[i - 1]:
            raise SettleError(f"time does not rise at sample {i}")


def supply_settled(time, supply, fraction=0.999):
    """Last time the supply climbs through `fraction` of its final level."""
    check_waveform(time, supply)
    level = fraction * supply[-1]
    if supply[-1] <= 0:
        raise SettleError("supply ends at or below zero")
    crossing = None
    for i in range(1, len(time)):
        if supply[i - 1] < level <= supply[i]:
            share = (level - supply[i - 1]) / (supply[i] - supply[i - 1])
            crossing = time[i - 1] + share * (time[i] - time[i - 1])
    if crossing is None:
        raise SettleError("supply never rises to its final level")
    return crossing


def final_value(time, values, span):
    """Time-weighted mean over the last `span` of the waveform."""
    check_waveform(time, values)
    if not 0 < span <= time[-1] - time[0]:
        raise SettleError(f"span {span} does not fit the waveform")
    start = time[-1] - span
    area = 0.0
    for i in range(1, len(time)):
        if time[i] <= start:
            continue
        left, value = time[i - 1], values[i - 1]
        if left < start:
            value += (values[i] - value) * (start - left) / (time[i] - left)
            left = start
        area += 0.5 * (value + values[i]) * (time[i] - left)
    return area / span


def settle_time(time, current, event, target, tolerance=0.01, guard=0.10, span=20e-6, hold=50e-6):
    """Time from `event` until the current enters and stays within tolerance of its final value.

    The final value is the mean over the last `span`. It must lie within guard of target,
    and the current must stay in its band for at least `hold` before the waveform ends,
    otherwise there is no value. Keep hold well above span, so that a current still
    creeping at the end leaves the band before its own tail mean and finds no value.
    """
    check_waveform(time, current)
    if target <= 0:
        raise SettleError(f"target {target} not positive")
    if not time[0] <= event < time[-1]:
        raise SettleError(f"event at {event} outside the waveform")
    final = final_value(time, current, span)
    if abs(final / target - 1) > guard:
        raise SettleError(f"final current {final:.4g} not within {guard:.0%} of {target:.4g}")
    low, high = final - tolerance * abs(final), final + tolerance * abs(final)

    last_out = None
    for i in range(len(time)):
        if time[i] >= event and not low <= current[i] <= high:
            last_out = i
    if last_out is None:
        entry = event
    elif last_out == len(time) - 1:
        raise SettleError(f"current ends outside {tolerance:.0%} of its final value {final:.4g}")
    else:
        before, after = current[last_out], current[last_out + 1]
        edge = high if before > high else low
        share = (edge - before) / (after - before)
        entry = time[last_out] + share * (time[last_out + 1] - time[last_out])
    if time[-1] - entry < hold:
        raise SettleError(f"in the band for {time[-1] - entry:.3g} s only")
    return entry - event


def worst(times):
    """Longest of several settling times; every case must have a value."""
    if not times:
        raise SettleError("no settling times")
    if any(value is None for value in times):
        raise SettleError("a case has no settling time")
    return max(times)
