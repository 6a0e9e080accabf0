"""Measurements shared by the benches."""

import math

ELECTRON = 1.602176634e-19


def pulse_current(electrons, width=10e-9):
    """Current of a rectangular sensor pulse that carries the given charge."""
    return electrons * ELECTRON / width


class FalsePosition:
    """Root of a monotonic function by stepping out to a bracket, then Illinois regula falsi.

    The caller asks next() for a point, evaluates it and hands the value to
    feed(), so several searches can share one simulation. falling says that
    the function decreases through its root. The search ends once the value
    is within value_tolerance of zero or the bracket is narrower than
    tolerance, and result is then the root interpolated on the bracket.
    Values at least saturation away from zero carry no slope, so while both
    ends of the bracket are that far out the search halves the bracket.
    """

    def __init__(self, guess, step, tolerance, value_tolerance=0.0, falling=True, limit=30, saturation=math.inf):
        if step <= 0 or tolerance <= 0:
            raise ValueError("step and tolerance must be positive")
        self.sign = -1.0 if falling else 1.0
        self.step = step
        self.tolerance = tolerance
        self.value_tolerance = value_tolerance
        self.limit = limit
        self.saturation = saturation
        self.below = None
        self.above = None
        self.point = guess
        self.result = None
        self.evaluations = 0
        self.retained = None

    @property
    def done(self):
        return self.result is not None

    def next(self):
        if self.done:
            raise ValueError("search already finished")
        return self.point

    def feed(self, value):
        if value is None or math.isnan(value):
            raise ValueError(f"no value at {self.point}")
        if self.done:
            raise ValueError("search already finished")
        self.evaluations += 1
        x = self.point
        # Work on a rising function: below the root its value is negative.
        value = self.sign * value
        if abs(value) <= self.value_tolerance:
            self.result = x
            return
        side = "below" if value < 0 else "above"
        setattr(self, side, [x, value])
        if self.evaluations >= self.limit:
            raise ValueError(f"no root after {self.limit} evaluations")

        # step out until the root is bracketed
        if self.below is None or self.above is None:
            direction = 1.0 if self.above is None else -1.0
            self.point = x + direction * self.step
            self.step *= 2
            return

        # Illinois: halve the value kept at an end that stays twice in a row
        if self.retained == ("above" if side == "below" else "below"):
            kept = getattr(self, self.retained)
            kept[1] *= 0.5
        self.retained = "above" if side == "below" else "below"
        (x_low, v_low), (x_high, v_high) = self.below, self.above
        if min(-v_low, v_high) >= self.saturation:
            root = 0.5 * (x_low + x_high)
            self.retained = None
        else:
            root = x_low - v_low * (x_high - x_low) / (v_high - v_low)
        if abs(x_high - x_low) <= self.tolerance or abs(root - x) <= 0.25 * self.tolerance:
            self.result = root
            return
        self.point = root


def code_for(target, threshold, code, step):
    """Trim code that moves a threshold measured at code to the target, for a step per code."""
    if step == 0:
        raise ValueError("a zero step per code cannot trim")
    return min(15, max(0, code + round((target - threshold) / step)))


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


def settle_time(times, values, tolerance=0.05, tail=0.1):
    """Time after which the values stay within tolerance of their final value.

    The final value is the mean over the last tail of the run, because the last
    sample alone carries the solver's ripple.
    """
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("settling needs matching time and value lists")
    start = times[-1] - tail * (times[-1] - times[0])
    last = [value for time, value in zip(times, values) if time >= start]
    final = sum(last) / len(last)
    if final == 0:
        raise ValueError("final value is zero")
    band = abs(final) * tolerance
    for k in range(len(values) - 1, -1, -1):
        if abs(values[k] - final) > band:
            if k == len(values) - 1:
                raise ValueError("never settles")
            return times[k + 1]
    return times[0]
