"""DAC pulse areas between clock edges and the intersymbol interference they show."""

from measure.bitstream import MeasureError, interpolate


def charge(time, current, start, stop):
    """Trapezoidal integral of a sampled current from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} outside the waveform")
    total = 0.0
    previous_time = start
    previous_value = interpolate(time, current, start)
    for t, value in zip(time, current):
        if t <= start:
            continue
        if t >= stop:
            break
        total += (t - previous_time) * (value + previous_value) / 2
        previous_time, previous_value = t, value
    total += (stop - previous_time) * (interpolate(time, current, stop) + previous_value) / 2
    return total


def period_areas(time, current, edges):
    """Charge in each period from one clock edge to the next."""
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise MeasureError("clock edges out of order")
    return [charge(time, current, a, b) for a, b in zip(edges, edges[1:])]


def mean(values):
    return sum(values) / len(values)


def isi(areas, bits):
    """Mean area of each bit after each previous bit, and the two ISI figures in percent.

    areas[k] belongs to bits[k], and bits[k - 1] is its predecessor, so the first area
    only serves as history. A 1 must give a positive area and a 0 a negative one.
    """
    if len(areas) != len(bits):
        raise MeasureError(f"{len(areas)} areas for {len(bits)} bits")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("bits must be 0 or 1")
    groups = {(1, 0): [], (1, 1): [], (0, 1): [], (0, 0): []}
    for k in range(1, len(bits)):
        area = areas[k]
        if (area > 0) != (bits[k] == 1) or area == 0:
            raise MeasureError(f"period {k}: area {area:.4e} has the wrong sign for a {bits[k]}")
        groups[(bits[k], bits[k - 1])].append(area)
    missing = [f"{now} after {before}" for (now, before), found in groups.items() if not found]
    if missing:
        raise MeasureError("no period of " + ", ".join(missing))
    means = {key: mean(found) for key, found in groups.items()}
    one_after_zero, one_after_one = means[(1, 0)], means[(1, 1)]
    zero_after_one, zero_after_zero = means[(0, 1)], means[(0, 0)]
    return {
        "one_after_zero": one_after_zero,
        "one_after_one": one_after_one,
        "zero_after_one": zero_after_one,
        "zero_after_zero": zero_after_zero,
        "isi_pct": 100 * abs((one_after_zero - one_after_one) / one_after_one),
        "isi0_pct": 100 * abs((zero_after_one - zero_after_zero) / zero_after_zero),
    }


def tail_time_constant(time, current, edges, on_at, off_at, start=0.6, stop=0.6 / 2.718281828459045):
    """Time constant of each pulse's tail after the switches open.

    The on-current is read at on_at periods after each edge. From off_at on, the tail takes one
    time constant to fall from `start` to `stop` of it, so its decay is timed between the two
    crossings, away from the switching edge and from the summing node's later settling.
    """
    constants = []
    for a, b in zip(edges, edges[1:]):
        period = b - a
        level = interpolate(time, current, a + on_at * period)
        if level == 0:
            raise MeasureError(f"no pulse current {on_at} periods after the edge at {a:.4e} s")
        crossings = []
        for fraction in (start, stop):
            threshold = fraction * abs(level)
            after = crossings[-1] if crossings else a + off_at * period
            found = None
            previous_t, previous_v = None, None
            for t, value in zip(time, current):
                if t < after:
                    continue
                if t > b:
                    break
                magnitude = value if level > 0 else -value
                if magnitude < threshold:
                    if previous_t is None:
                        found = t
                    else:
                        found = previous_t + (previous_v - threshold) / (previous_v - magnitude) * (t - previous_t)
                    break
                previous_t, previous_v = t, magnitude
            if found is None:
                raise MeasureError(f"the tail after the edge at {a:.4e} s never falls below {fraction:.2f} of the pulse")
            crossings.append(found)
        constants.append(crossings[1] - crossings[0])
    return constants
