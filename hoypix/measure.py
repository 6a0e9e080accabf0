"""Measurements shared by the benches."""

import math

ELECTRON = 1.602176634e-19


def pulse_current(electrons, width=10e-9):
    """Current of a rectangular sensor pulse that carries the given charge."""
    return electrons * ELECTRON / width


def bisect_threshold(fires, low, high, resolution):
    """Find the smallest charge at which fires(charge) is true.

    fires must be false at low and true at high; the search stops once the
    bracket is narrower than resolution and returns its midpoint.
    """
    if resolution <= 0:
        raise ValueError("resolution must be positive")
    if fires(low):
        raise ValueError(f"already fires at the low end ({low})")
    if not fires(high):
        raise ValueError(f"does not fire at the high end ({high})")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if fires(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def pick_code(threshold_0, threshold_15, target):
    """Trim code whose threshold, interpolated between codes 0 and 15, lies nearest the target."""
    span = threshold_15 - threshold_0
    if span == 0:
        raise ValueError("codes 0 and 15 give the same threshold")
    code = round(15 * (target - threshold_0) / span)
    return min(15, max(0, code))


def counts_from_bits(levels, high=0.5):
    """Integer from a list of bit levels, least significant first."""
    if not levels:
        raise ValueError("no bit levels")
    value = 0
    for position, level in enumerate(levels):
        if math.isnan(level):
            raise ValueError(f"bit {position} is not a number")
        value |= (level > high) << position
    return value


def window_errors(expected, observed):
    """Wrong counts over all hits, in either counter."""
    if len(expected) != len(observed):
        raise ValueError(f"{len(expected)} hits expected, {len(observed)} observed")
    errors = 0
    for want, got in zip(expected, observed):
        errors += sum(abs(a - b) for a, b in zip(want, got))
    return errors


def phase_margin(frequency, magnitude_db, phase_deg):
    """Smallest phase margin over the unity-gain crossings of a loop gain.

    Every crossing from above unity to below it counts, so a loop whose gain
    only rises above unity in a band is judged at the band's upper edge. The
    phase at a crossing is read as a lag between 0 and 360 degrees, so a loop
    that has turned past -180 degrees shows a negative margin.
    """
    if not (len(frequency) == len(magnitude_db) == len(phase_deg)) or len(frequency) < 2:
        raise ValueError("loop gain needs matching frequency, magnitude and phase lists")
    unwrapped = [phase_deg[0] - 360 * math.ceil((phase_deg[0] - 180) / 360)]
    for value in phase_deg[1:]:
        step = value - unwrapped[-1]
        step -= 360 * round(step / 360)
        unwrapped.append(unwrapped[-1] + step)
    worst = None
    for k in range(1, len(frequency)):
        if magnitude_db[k] <= 0 < magnitude_db[k - 1]:
            share = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
            phase = unwrapped[k - 1] + share * (unwrapped[k] - unwrapped[k - 1])
            crossing = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
            lag = phase - 360 * math.ceil(phase / 360)
            if worst is None or 180 + lag < worst[0]:
                worst = (180 + lag, crossing)
    if worst is None:
        raise ValueError("loop gain never falls through unity")
    return worst


def settle_time(times, values, tolerance=0.05):
    """Time after which the values stay within tolerance of their last value."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("settling needs matching time and value lists")
    final = values[-1]
    if final == 0:
        raise ValueError("final value is zero")
    band = abs(final) * tolerance
    for k in range(len(values) - 1, -1, -1):
        if abs(values[k] - final) > band:
            if k == len(values) - 1:
                raise ValueError("never settles")
            return times[k + 1]
    return times[0]
