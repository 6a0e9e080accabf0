"""S-curve fits and trim code choice."""

import csv
import math
from dataclasses import dataclass

import numpy as np

# Counts further than this many binomial sigmas from the curve are a fault, not noise.
NOISE_SIGMAS = 4.0
MINIMUM_POINTS = 5
# A charge step this much larger than the usual one means the scan lost points.
GAP_RATIO = 1.5
FIELDS = ["charge_e", "pulses", "counts"]
CODES = range(16)

_erfc = np.vectorize(math.erfc, otypes=[float])


class ScanError(ValueError):
    """A scan or a set of fits that cannot give a threshold."""


class OutOfReach(ScanError):
    """A target that no trim code reaches."""


@dataclass(frozen=True)
class Fit:
    midpoint: float
    width: float
    midpoint_error: float
    pulses: int


@dataclass(frozen=True)
class Choice:
    code: int
    midpoint: float
    step: float


def normal_cdf(x):
    return 0.5 * _erfc(-np.asarray(x, dtype=float) / math.sqrt(2.0))


def normal_pdf(x):
    x = np.asarray(x, dtype=float)
    return np.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def s_curve(charges, midpoint, width, pulses):
    """Expected counts of a comparator whose threshold has Gaussian noise of the given width."""
    return pulses * normal_cdf((np.asarray(charges, dtype=float) - midpoint) / width)


def read_scan(path):
    """Charges, counts and pulses per point from a scan file with the columns charge_e, pulses, counts."""
    charges, counts, pulses = [], [], set()
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].lstrip().startswith("#")]
    if not rows:
        raise ScanError(f"{path}: the scan is empty")
    if [field.strip() for field in rows[0]] != FIELDS:
        raise ScanError(f"{path}: the header is {rows[0]}, not {FIELDS}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise ScanError(f"{path}: row {number} has {len(row)} fields, {len(FIELDS)} expected")
        values = []
        for name, field in zip(FIELDS, row):
            if not field.strip():
                raise ScanError(f"{path}: row {number} is missing its {name}")
            try:
                values.append(float(field))
            except ValueError:
                raise ScanError(f"{path}: row {number} has {name} '{field.strip()}', not a number") from None
        charges.append(values[0])
        pulses.add(values[1])
        counts.append(values[2])
    if len(pulses) != 1:
        raise ScanError(f"{path}: the pulses per point differ between rows ({sorted(pulses)})")
    return np.array(charges), np.array(counts), pulses.pop()


def write_scan(path, charges, counts, pulses, title=""):
    with open(path, "w", newline="") as handle:
        if title:
            handle.write(f"# {title}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for charge, count in zip(charges, counts):
            writer.writerow([f"{charge:.1f}", int(pulses), int(count)])


def check_scan(charges, counts, pulses):
    """The scan as float arrays, or a ScanError that names what is wrong with it."""
    if len(charges) != len(counts):
        raise ScanError(f"the scan has {len(charges)} charges but {len(counts)} counts")
    if len(charges) < MINIMUM_POINTS:
        raise ScanError(f"the scan has {len(charges)} points, at least {MINIMUM_POINTS} are needed")
    if pulses is None or not math.isfinite(pulses) or pulses < 1 or pulses != int(pulses):
        raise ScanError(f"the pulses per point ({pulses}) are not a positive whole number")
    try:
        charges = np.array(charges, dtype=float)
        counts = np.array(counts, dtype=float)
    except (TypeError, ValueError):
        raise ScanError("the scan holds a missing or non-numeric point") from None
    for name, values in (("charge", charges), ("count", counts)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise ScanError(f"the {name} at point {bad[0]} is missing or not a number")

    # check counts within 0 to pulses
    wrong = np.flatnonzero((counts < 0) | (counts > pulses) | (counts != np.round(counts)))
    if wrong.size:
        raise ScanError(f"the count {counts[wrong[0]]:g} at {charges[wrong[0]]:.0f} e is not a whole number "
                        f"within 0 to {pulses}")

    # check that charges rise in even steps
    steps = np.diff(charges)
    if np.any(steps <= 0):
        at = np.flatnonzero(steps <= 0)[0]
        raise ScanError(f"the charges do not rise at point {at + 1} ({charges[at]:.0f} then {charges[at + 1]:.0f} e)")
    usual = np.median(steps)
    if np.any(steps > GAP_RATIO * usual):
        at = np.flatnonzero(steps > GAP_RATIO * usual)[0]
        raise ScanError(f"points are missing between {charges[at]:.0f} and {charges[at + 1]:.0f} e")

    # require a threshold inside the scan, crossed upward
    if np.all(counts == 0):
        raise ScanError("the comparator never fired, all counts are zero")
    if np.all(counts == pulses):
        raise ScanError("the comparator fired on every pulse, all counts are full")
    if counts[0] > 0.5 * pulses and counts[-1] < 0.5 * pulses:
        raise ScanError("the counts fall instead of rising with charge")

    # Compare every pair, since a dip can stretch over several points.
    fraction = (counts + 0.5) / (pulses + 1.0)
    variance = pulses * fraction * (1.0 - fraction)
    drop = counts[:, None] - counts[None, :]
    allowed = NOISE_SIGMAS * np.sqrt(variance[:, None] + variance[None, :]) + 1.0
    later = np.triu(np.ones_like(drop, dtype=bool), 1)
    excess = np.where(later, drop - allowed, -np.inf)
    if np.max(excess) > 0:
        first, second = np.unravel_index(np.argmax(excess), excess.shape)
        raise ScanError(f"the counts are not monotonic beyond noise: {counts[first]:g} at {charges[first]:.0f} e "
                        f"but {counts[second]:g} at {charges[second]:.0f} e")
    return charges, counts


def first_guess(charges, counts, pulses):
    """Midpoint and width from the half-way crossing and the 16 and 84 % crossings."""
    fraction = counts / pulses

    # A level that the scan never reaches is taken at its upper end, as one that the first
    # point already passes is taken at its lower end.
    def crossing(level):
        above = np.flatnonzero(fraction >= level)
        if len(above) == 0:
            return charges[-1]
        at = above[0]
        if at == 0:
            return charges[0]
        share = (level - fraction[at - 1]) / (fraction[at] - fraction[at - 1])
        return charges[at - 1] + share * (charges[at] - charges[at - 1])

    midpoint = crossing(0.5)
    width = 0.5 * (crossing(0.84) - crossing(0.16))
    return midpoint, max(width, 0.5 * np.median(np.diff(charges)))


def log_likelihood(intercept, slope, x, counts, pulses):
    eta = np.clip(intercept + slope * x, -30.0, 30.0)
    return float(np.sum(counts * np.log(normal_cdf(eta)) + (pulses - counts) * np.log(normal_cdf(-eta))))


def fit(charges, counts, pulses, iterations=100):
    """Midpoint and width of an S-curve by a binomial maximum-likelihood fit (probit regression)."""
    charges, counts = check_scan(charges, counts, pulses)
    on_slope = np.count_nonzero((counts > 0) & (counts < pulses))
    if on_slope < 2:
        raise ScanError(f"only {on_slope} point lies on the slope, so the width cannot be fitted; scan in finer steps")

    # Work on charges scaled around the scan's centre to keep the matrix well conditioned.
    centre = 0.5 * (charges[0] + charges[-1])
    scale = float(np.median(np.diff(charges)))
    x = (charges - centre) / scale
    midpoint, width = first_guess(charges, counts, pulses)
    slope = scale / width
    intercept = -(midpoint - centre) / width
    likelihood = log_likelihood(intercept, slope, x, counts, pulses)

    # refine by Fisher scoring with step halving
    for _ in range(iterations):
        eta = np.clip(intercept + slope * x, -30.0, 30.0)
        upper, lower = normal_cdf(eta), normal_cdf(-eta)
        density = normal_pdf(eta)
        weight = pulses * density * density / (upper * lower)
        score = (counts - pulses * upper) * density / (upper * lower)
        gradient = np.array([np.sum(score), np.sum(score * x)])
        information = np.array([[np.sum(weight), np.sum(weight * x)],
                                [np.sum(weight * x), np.sum(weight * x * x)]])
        change = np.linalg.solve(information, gradient)
        factor = 1.0
        while True:
            trial = (intercept + factor * change[0], slope + factor * change[1])
            trial_likelihood = log_likelihood(*trial, x, counts, pulses)
            if trial_likelihood >= likelihood - 1e-12 or factor < 1e-6:
                break
            factor *= 0.5
        intercept, slope = trial
        likelihood = trial_likelihood
        if np.max(np.abs(factor * change)) < 1e-10:
            break
    else:
        raise ScanError(f"the S-curve fit did not converge in {iterations} iterations")

    if slope <= 0:
        raise ScanError("the fitted S-curve falls with charge")
    midpoint = centre - intercept / slope * scale
    width = scale / slope
    if not charges[0] <= midpoint <= charges[-1]:
        raise ScanError(f"the midpoint {midpoint:.0f} e lies outside the scan "
                        f"({charges[0]:.0f} to {charges[-1]:.0f} e)")

    # check every point against the curve
    expected = s_curve(charges, midpoint, width, pulses)
    spread = np.sqrt(expected * (1.0 - expected / pulses))
    deviation = np.abs(counts - expected) - NOISE_SIGMAS * spread - 1.0
    if np.max(deviation) > 0:
        at = int(np.argmax(deviation))
        raise ScanError(f"the count {counts[at]:g} at {charges[at]:.0f} e lies off the fitted S-curve "
                        f"({expected[at]:.1f} expected)")

    # take the midpoint error from the inverse information
    covariance = np.linalg.inv(information)
    derivative = np.array([-1.0 / slope, intercept / slope ** 2]) * scale
    error = math.sqrt(max(float(derivative @ covariance @ derivative), 0.0))
    return Fit(float(midpoint), float(width), error, int(pulses))


def check_order(lower, upper):
    """Refuse a lower threshold's fit that lies at or above the upper one's."""
    if lower.midpoint >= upper.midpoint:
        raise ScanError(f"the lower threshold ({lower.midpoint:.0f} e) lies above the upper one "
                        f"({upper.midpoint:.0f} e), so the thresholds or their scans are swapped")


def pick_code(codes, midpoints, target):
    """Code whose midpoint, measured or interpolated between measured codes, lies closest to the target."""
    if len(codes) != len(midpoints):
        raise ScanError(f"{len(codes)} codes but {len(midpoints)} midpoints")
    if len(codes) < 2:
        raise ScanError("at least two codes are needed to pick one")
    if any(code not in CODES or code != int(code) for code in codes):
        raise ScanError(f"the codes {list(codes)} are not all within 0 to 15")
    if len(set(codes)) != len(codes):
        raise ScanError(f"the codes {list(codes)} repeat")
    values = np.array(midpoints, dtype=float)
    if not np.all(np.isfinite(values)) or not math.isfinite(target):
        raise ScanError("a midpoint or the target is not a number")

    # sort by code and check that the trim moves one way
    order = np.argsort(codes)
    measured = np.array(codes, dtype=float)[order]
    values = values[order]
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ScanError("the midpoints do not move one way with the code")

    candidates = np.arange(int(measured[0]), int(measured[-1]) + 1)
    predicted = np.interp(candidates, measured, values)
    best = int(np.argmin(np.abs(predicted - target)))
    local = np.diff(predicted)
    step = float(local[min(best, len(local) - 1)])

    # A target more than half a step beyond the last code cannot be trimmed to.
    ends = sorted([(predicted[0], local[0]), (predicted[-1], local[-1])])
    low, high = ends[0][0] - 0.5 * abs(ends[0][1]), ends[1][0] + 0.5 * abs(ends[1][1])
    if not low <= target <= high:
        raise OutOfReach(f"the target {target:.0f} e lies beyond the trim reach ({predicted.min():.0f} to "
                         f"{predicted.max():.0f} e)")
    return Choice(int(candidates[best]), float(predicted[best]), step)
