"""Fits of the behavioural model's parameters to block responses."""

import math

import numpy as np

STEP = 0.05e-9


def paired(first, second, least, what):
    """Two lists as float arrays of one length, at least least long, with numbers only."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or len(first) < least:
        raise ValueError(f"{what} needs two matching lists of {least} points or more")
    if not np.all(np.isfinite(first)) or not np.all(np.isfinite(second)):
        raise ValueError(f"{what} holds a value that is not a number")
    return first, second


def resample(times, values, step=STEP, stop=None):
    """A trace on a uniform grid from its first time to stop."""
    times, values = paired(times, values, 3, "a trace")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the trace's times do not rise")
    stop = times[-1] if stop is None else min(stop, times[-1])
    grid = np.arange(times[0], stop, step)
    return grid, np.interp(grid, times, values)


def lowpass(values, tau, step=STEP):
    """One real pole of time constant tau, starting from rest."""
    if tau <= 0:
        raise ValueError("a time constant must be positive")
    decay = math.exp(-step / tau)
    output = np.empty_like(values)
    level = 0.0
    previous = values[0]
    for index, value in enumerate(values):
        level = decay * level + (1 - decay) * 0.5 * (previous + value)
        output[index] = level
        previous = value
    return output


def amplifier_response(current, gain, tau_rise, tau_input, tau_fall, step=STEP):
    """Amplifier output step for an input current above its standing level, in V."""
    held = lowpass(tau_fall * gain * current, tau_fall, step)
    return lowpass(lowpass(held, tau_rise, step), tau_input, step)


def shaper_response(drive, gain, tau_zero, tau_shaper, tau_third, tau_amp, step=STEP):
    """Shaper output above its baseline for an amplifier excursion drive, holder left out.

    The pole-zero network passes gain * (d/dt + 1/tau_zero) of the drive; the
    derivative is taken through the shaper's pole as (drive - lowpass) / tau.
    """
    slow = lowpass(drive, tau_shaper, step)
    stage = gain * ((drive - slow) / tau_shaper + slow / tau_zero)
    return lowpass(lowpass(stage, tau_third, step), tau_amp, step)


def minimize(cost, start, scale, iterations=400, tolerance=1e-10):
    """Nelder-Mead simplex search for the minimum of cost."""
    points = [np.asarray(start, dtype=float)]
    for axis, size in enumerate(scale):
        point = points[0].copy()
        point[axis] += size
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = np.mean(points[:-1], axis=0)

        # reflect, expand or contract the worst point
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                reflected, value = expanded, expanded_value
            points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for k in range(1, len(points)):
                    points[k] = points[0] + 0.5 * (points[k] - points[0])
                    values[k] = cost(points[k])
    best = int(np.argmin(values))
    return points[best], values[best]


def linear_gains(columns, target):
    """Least-squares weights of the columns that best make target."""
    matrix = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return weights


def fit_poles(response, times, stimulus, output, start, scale, iterations, block):
    """Gain and time constants that make response(stimulus, 1, *taus) best match output.

    The gain is the least-squares projection for each set of time constants, and the
    time constants come from a simplex search on their logarithms. Returns the gain,
    the time constants and the relative rms residual.
    """
    grid, stimulus = resample(times, stimulus)
    _, output = resample(times, output, stop=grid[-1] + STEP / 2)
    if np.max(np.abs(output)) <= 0:
        raise ValueError(f"the {block} output did not move")

    def solve(logs):
        unit = response(stimulus, 1.0, *np.exp(logs))
        gain = float(np.dot(unit, output) / np.dot(unit, unit))
        return gain, float(np.sum((gain * unit - output) ** 2))

    logs, _ = minimize(lambda logs: solve(logs)[1], np.log(start), scale, iterations=iterations)
    gain, error = solve(logs)
    return gain, [float(value) for value in np.exp(logs)], math.sqrt(error / np.sum(output ** 2))


def fit_amplifier(times, current, output, start=(10e-9, 5e-9, 70e-9)):
    """gain (V/C), tau_rise, tau_input and tau_fall of the amplifier from its response to a current pulse.

    current is the input current above its standing level and output the
    excursion of the amplifier output, positive for holes.
    """
    gain, (tau_rise, tau_input, tau_fall), residual = fit_poles(
        amplifier_response, times, current, output, start, [0.5, 0.5, 0.5], 600, "amplifier")
    return {"gain_csa": gain, "tau_rise": tau_rise, "tau_input": tau_input, "tau_fall": tau_fall, "residual": residual}


def fit_shaper(times, drive, output, start=(17e-9, 8e-9, 8e-9, 100e-9)):
    """gain (s), tau_zero and the three poles of the shaper from its response to a drive.

    drive is the excursion at the pole-zero network's input, positive for
    holes, and output the shaper output above its baseline.
    """
    gain, (tau_zero, tau_shaper, tau_third, tau_amp), residual = fit_poles(
        shaper_response, times, drive, output, start, [0.4, 0.4, 0.4, 0.7], 800, "shaper")
    if gain <= 0:
        raise ValueError("the shaper fit gave a gain that is not positive")
    return {"gain_shaper": gain, "tau_zero": tau_zero, "tau_shaper": tau_shaper, "tau_third": tau_third,
            "tau_amp": tau_amp, "residual": residual}


def follower_bias(offset, conductances):
    """Bias current and slope n UT of a weak-inversion follower from its output conductance.

    conductances are the output conductances with a dc current of -offset, 0 and
    +offset pushed into the output, which leaves the follower that much less to carry.
    Its conductance is then (bias - pushed) / slope.
    """
    if offset <= 0:
        raise ValueError("the pushed current must be positive")
    pulled, rest, pushed = (float(value) for value in conductances)
    if not all(math.isfinite(value) and value > 0 for value in (pulled, rest, pushed)):
        raise ValueError("the follower's conductances must be positive numbers")
    if not pulled > rest > pushed:
        raise ValueError("the follower's conductance does not fall as its current falls")
    slope = 2 * offset / (pulled - pushed)
    return rest * slope, slope


def input_capacitance(offsets, peak, at, below, above):
    """Input capacitance of a comparator beyond its level far below the trip.

    It peaks at offset 'at' from the trip and falls off as a Lorentzian below that
    (the pair's gate charge grows slowly as its tail comes down from far below the
    trip) and as sech^2 above it, where the tail follows the input.
    """
    offsets = np.asarray(offsets, dtype=float) - at
    low = 1 / (1 + (np.minimum(offsets, 0) / below) ** 2)
    high = 1 / np.cosh(np.maximum(offsets, 0) / above) ** 2
    return peak * np.where(offsets < 0, low, high)


def fit_input_capacitance(offsets, capacitances, start=(-0.05, 0.1, 0.1)):
    """Peak, position and widths of input_capacitance that best match measured capacitances.

    offsets are input voltages from the trip and capacitances the comparator's input
    capacitance there less its value far below the trip. Returns the parameters and
    the rms residual as a share of the peak.
    """
    offsets, capacitances = paired(offsets, capacitances, 6, "the capacitance fit")
    if np.max(capacitances) <= 0:
        raise ValueError("the input capacitance never rises above its level far below the trip")

    # The search runs on capacitances scaled to their largest, since its tolerance is relative.
    scale = float(np.max(capacitances))
    scaled = capacitances / scale

    def solve(point):
        shape = input_capacitance(offsets, 1.0, point[0], *np.exp(point[1:]))
        peak = float(np.dot(shape, scaled) / np.dot(shape, shape))
        return peak, float(np.sum((peak * shape - scaled) ** 2))

    point, _ = minimize(lambda point: solve(point)[1], np.array([start[0], *np.log(start[1:])]), [0.02, 0.3, 0.3],
                        iterations=600)
    peak, error = solve(point)
    if peak <= 0:
        raise ValueError("the capacitance fit gave a peak that is not positive")
    error *= scale ** 2
    peak *= scale
    below, above = (float(value) for value in np.exp(point[1:]))
    return {"input_cap": peak, "input_at": float(point[0]), "input_below": below, "input_above": above,
            "residual": math.sqrt(error / len(offsets)) / peak}


def decay_time(times, values):
    """Time constant of an exponential decay toward zero, from a log-linear fit."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or len(times) < 3:
        raise ValueError("a decay needs matching time and value lists of three points or more")
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("a decay must stay above zero")
    slope = np.polyfit(times, np.log(values), 1)[0]
    if slope >= 0:
        raise ValueError("the trace does not decay")
    return float(-1 / slope)


def crossing(times, values, level, rising=True, after=None):
    """First time that values cross level in the given direction, interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or len(times) < 2:
        raise ValueError("a trace needs matching time and value lists")
    sign = 1.0 if rising else -1.0
    for k in range(1, len(times)):
        if after is not None and times[k] <= after:
            continue
        before, now = sign * (values[k - 1] - level), sign * (values[k] - level)
        if before < 0 <= now:
            share = -before / (now - before)
            return float(times[k - 1] + share * (times[k] - times[k - 1]))
    raise ValueError(f"the trace never crosses {level:.6g} {'upward' if rising else 'downward'}")


def peak(times, values, start, stop):
    """Largest value between start and stop, and its time."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start) & (times <= stop)
    if not np.any(inside):
        raise ValueError("no points between the peak search limits")
    index = np.flatnonzero(inside)[np.argmax(values[inside])]
    return float(values[index]), float(times[index])


def window_counts(times, lower, upper, level):
    """Pulses of the lower comparator during which the upper one stayed low, as the logic counts them."""
    times = np.asarray(times, dtype=float)
    lower = np.asarray(lower, dtype=float) > level
    upper = np.asarray(upper, dtype=float) > level
    if not (times.shape == lower.shape == upper.shape) or len(times) < 2:
        raise ValueError("the comparator traces need matching lengths")
    counted = 0
    inside = False
    vetoed = False
    for low, high in zip(lower, upper):
        if low and not inside:
            inside, vetoed = True, False
        if inside and high:
            vetoed = True
        if inside and not low:
            counted += not vetoed
            inside = False
    return counted


def paralyzable_dead_time(rates, counted):
    """Dead time tau that best fits counted = rate * exp(-rate * tau), by golden-section search."""
    rates = np.asarray(rates, dtype=float)
    counted = np.asarray(counted, dtype=float)
    if rates.shape != counted.shape or len(rates) < 2:
        raise ValueError("the fit needs two rates or more, each with its counted rate")
    if np.any(rates <= 0) or np.any(counted < 0) or np.any(counted > rates * 1.001):
        raise ValueError("a counted rate must lie between zero and its photon rate")

    def cost(tau):
        return float(np.sum((counted - rates * np.exp(-rates * tau)) ** 2))

    low, high = 0.0, 5.0 / float(np.min(rates))
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return 0.5 * (low + high)

