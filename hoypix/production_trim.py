"""Production trim: test-pulse S-curves and a code for each comparator."""

import math
import os
from pathlib import Path

import numpy as np

from .scurve import ScanError, check_order, fit, pick_code
from .spice import corner, run_bench
from .thresholds import CODE_STEP_V, LOWER_E, SIDES, UPPER_E, Search

NOMINAL = {"lo": LOWER_E, "hi": UPPER_E}
NAMES = {"lo": "lower", "hi": "upper"}

# Per-pulse charge jitter that gives the S-curves their width. 190 e rms is the
# channel's ENC, an estimate from .noise taken from the noise bench's figure on the
# extracted core at tt. The transistors themselves are silent in transient.
ENC_E = 190.0
JITTER_SEED = 20261

# scan grid
PULSES = 64
STEP_E = 100.0
SPAN_E = 1500.0
FLOOR_E = 200.0
SHIFTS = 2
SCAN_CODES = (8, 0, 15)

# The header turns mismatch off outside sampled rows, and its fixed seed then draws the sample.
MISMATCH = ".param MC_MM_SWITCH=1"


def scan_points(centre, span=SPAN_E, step=STEP_E, floor=FLOOR_E):
    """Nominal charges of a scan around a centre, kept above a floor."""
    low = max(floor, centre - span)
    return low + step * np.arange(int(round((centre + span - low) / step)) + 1)


def jitter(points, pulses, seed):
    """Injected charge of every pulse, one row per scan point."""
    draws = np.random.default_rng(seed).standard_normal((len(points), pulses))
    return np.asarray(points, dtype=float)[:, None] + ENC_E * draws


def counts_from_boundary(injected, boundary):
    """Counts per scan point for a comparator that fires on every pulse at or above the boundary charge."""
    return np.count_nonzero(np.asarray(injected) >= boundary, axis=1)


class Bisection:
    """Where a comparator's threshold lies among the sorted charges of a scan's pulses.

    A silent comparator fires exactly when a pulse's charge lies above its
    threshold, so a pulse above one that fired fires too, and a pulse below one
    that stayed quiet stays quiet. The pulses are therefore sent in bisection
    order, and each one whose outcome follows from those already sent is
    counted without a transient of its own.
    """

    def __init__(self, charges):
        self.charges = np.sort(np.asarray(charges, dtype=float).ravel())
        if self.charges.size == 0 or not np.all(np.isfinite(self.charges)):
            raise ScanError("a scan needs finite pulse charges")
        self.quiet = -1
        self.fired = self.charges.size
        self.sent = 0

    @property
    def done(self):
        return self.fired - self.quiet <= 1

    def next(self):
        if self.done:
            raise ScanError("the bisection has already ended")
        return float(self.charges[(self.quiet + self.fired) // 2])

    def feed(self, fired):
        middle = (self.quiet + self.fired) // 2
        self.sent += 1
        if fired:
            self.fired = middle
        else:
            self.quiet = middle

    @property
    def boundary(self):
        """Lowest charge that fires, or infinity when none does."""
        if not self.done:
            raise ScanError("the bisection has not ended")
        return float(self.charges[self.fired]) if self.fired < self.charges.size else np.inf

    @property
    def parked(self):
        """A charge near the threshold, sent while the other comparator's search goes on."""
        index = min(max(self.fired, 0), self.charges.size - 1)
        return float(self.charges[index])


def nearest(injected, charge):
    """The scan's own pulse closest to a charge."""
    flat = np.asarray(injected).ravel()
    return float(flat[np.argmin(np.abs(flat - charge))])


class TransistorPixel:
    """A pixel on transistors, one test pulse for each comparator in every transient."""

    def __init__(self, search, supply):
        self.search = search
        self.supply = supply

    @property
    def transients(self):
        return self.search.transients

    def set_codes(self, codes):
        for side in SIDES:
            self.search.set_code(side, codes[side], self.supply)

    def fire(self, charges):
        self.search.pulses(charges)
        return self.search.fired(self.supply)


def scan(pixel, codes, centres, seed, label):
    """S-curve fits of both comparators at the given codes, scanned around the given centres."""
    pixel.set_codes(codes)
    start = pixel.transients
    grids, injected, searches = {}, {}, {}
    for side in SIDES:
        grids[side] = scan_points(centres[side])
        injected[side] = jitter(grids[side], PULSES, [seed, SIDES.index(side)])
        searches[side] = Bisection(injected[side])
    shifts = {side: 0 for side in SIDES}
    results = {}

    # bisect both sides in shared transients
    while len(results) < len(SIDES):
        charges = {side: searches[side].parked if side in results else searches[side].next() for side in SIDES}
        fired = pixel.fire(charges)
        for side in SIDES:
            if side in results:
                continue
            search = searches[side]
            search.feed(fired[side])
            if not search.done:
                continue

            # Move a scan that missed the threshold by its own width, and search again.
            counts = counts_from_boundary(injected[side], search.boundary)
            direction = -1 if counts[0] == PULSES else 1 if counts[-1] == 0 else 0
            if direction:
                shifts[side] += 1
                if shifts[side] > SHIFTS:
                    raise ScanError(f"the {NAMES[side]} threshold at code {codes[side]} lies beyond "
                                    f"{SHIFTS} scan widths of {centres[side]:.0f} e")
                centre = grids[side][len(grids[side]) // 2] + direction * (grids[side][-1] - grids[side][0])
                grids[side] = scan_points(centre)
                injected[side] = jitter(grids[side], PULSES, [seed, SIDES.index(side), shifts[side]])
                searches[side] = Bisection(injected[side])
                print(f"{label}: {side} scan moved to {grids[side][0]:.0f} to {grids[side][-1]:.0f} e")
                continue
            results[side] = fit(grids[side], counts, PULSES)

    # Send pulses one width either side of each threshold, whose outcomes were implied.
    for offset in (ENC_E, -ENC_E):
        charges = {side: nearest(injected[side], searches[side].boundary + offset) for side in SIDES}
        fired = pixel.fire(charges)
        for side in SIDES:
            expected = charges[side] >= searches[side].boundary
            if fired[side] != expected:
                raise ScanError(f"the {NAMES[side]} comparator is not monotonic in charge: a pulse of "
                                f"{charges[side]:.0f} e {'stayed quiet' if expected else 'fired'} against a "
                                f"boundary at {searches[side].boundary:.0f} e")

    check_order(results["lo"], results["hi"])
    for side in SIDES:
        found = results[side]
        print(f"{label}: {side} code {codes[side]:2d}, midpoint {found.midpoint:8.1f} e, "
              f"width {found.width:5.1f} e, error {found.midpoint_error:4.1f} e")
    print(f"{label}: {pixel.transients - start} transients")
    return results


def reference(settings, workdir):
    """Threshold voltages near the window edges and the mismatch-free midpoints at code 8, the targets."""
    supply = settings["vdd"]
    with Search(settings, workdir, "reference", overrides=".param MC_MM_SWITCH=0") as search:
        # set the threshold voltages from the shaper's static peak per electron
        for side in SIDES:
            search.set_threshold(side, 1.5)
        search.pulses(NOMINAL)
        base, tops = search.peaks()
        gain = {side: (tops[side] - base) / NOMINAL[side] for side in SIDES}
        volts = {side: base + gain[side] * NOMINAL[side] for side in SIDES}
        for side in SIDES:
            search.set_threshold(side, volts[side])
        print(f"shaper baseline {base:.4f} V, {gain['lo'] * 1e6:.2f} and {gain['hi'] * 1e6:.2f} uV/e")

        # Centre the scans a third above the static thresholds. The lower comparator fires
        # further above its own, and a scan that misses moves by its width.
        centres = {side: 1.3 * NOMINAL[side] for side in SIDES}
        found = scan(TransistorPixel(search, supply), {"lo": 8, "hi": 8}, centres, [JITTER_SEED, 0], "reference")
    return volts, gain, found, base


def trim(pixel, targets, steps, centres):
    """Scans at a few codes, the picked codes and their check; returns codes, check fits, choices and midpoints.

    The lower comparator's code also moves the upper threshold, so a check that
    misses by more than half a step is followed by one more scan at the codes
    that its residuals suggest, and the better pair of the two is kept.
    """
    midpoints = {side: {} for side in SIDES}
    for number, code in enumerate(SCAN_CODES, start=1):
        if midpoints["lo"]:
            # predict each threshold from the nearest scanned code and the nominal step
            known = {side: min(midpoints[side], key=lambda measured: abs(measured - code)) for side in SIDES}
            centres = {side: midpoints[side][known[side]] + (code - known[side]) * steps[side] for side in SIDES}
        found = scan(pixel, {"lo": code, "hi": code}, centres, [JITTER_SEED, number], f"code {code}")
        for side in SIDES:
            midpoints[side][code] = found[side].midpoint

    # pick and check both codes
    choices = {side: pick_code(list(midpoints[side]), list(midpoints[side].values()), targets[side]) for side in SIDES}
    codes = {side: choices[side].code for side in SIDES}
    checked = scan(pixel, codes, {side: choices[side].midpoint for side in SIDES},
                   [JITTER_SEED, len(SCAN_CODES) + 1], "check")

    # move a code that missed by more than half its step
    retry = dict(codes)
    for side in SIDES:
        step = choices[side].step
        residual = checked[side].midpoint - targets[side]
        if abs(residual) > 0.5 * abs(step):
            retry[side] = min(15, max(0, codes[side] - round(residual / step)))
    if retry != codes:
        centres = {side: checked[side].midpoint + (retry[side] - codes[side]) * choices[side].step for side in SIDES}
        again = scan(pixel, retry, centres, [JITTER_SEED, len(SCAN_CODES) + 2], "retry")

        # keep the pair whose worse residual is smaller
        def worst(fits):
            return max(abs(fits[side].midpoint - targets[side]) for side in SIDES)

        if worst(again) < worst(checked):
            codes, checked = retry, again
    return codes, checked, choices, midpoints


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    supply = settings["vdd"]
    print(f"production trim at {settings['corner']}, {PULSES} pulses a point with {ENC_E:.0f} e of jitter")

    volts, gain, found, base = reference(settings, workdir)
    targets = {side: found[side].midpoint for side in SIDES}
    errors = {side: found[side].midpoint_error for side in SIDES}
    for side in SIDES:
        print(f"target_{side}_e = {targets[side]:.1f}")
    steps = {side: CODE_STEP_V / gain[side] for side in SIDES}

    with Search(settings, workdir, "sample", volts["lo"], volts["hi"], overrides=MISMATCH) as search:
        # Centre the first scans on the targets moved by the sample's own baseline.
        shift = search.baseline() - base
        print(f"sample shaper baseline {shift * 1e3:+.2f} mV from the reference")
        centres = {side: targets[side] - shift / gain[side] for side in SIDES}
        codes, checked, choices, midpoints = trim(TransistorPixel(search, supply), targets, steps, centres)
        print(f"sample: {search.transients} transients")

    for side in SIDES:
        print(f"untrimmed_{side}_e = {midpoints[side][8] - targets[side]:.1f}")
        print(f"step_{side}_e = {choices[side].step:.1f}")
        print(f"code_{side} = {codes[side]}")
        print(f"residual_{side}_e = {checked[side].midpoint - targets[side]:.1f}")
        print(f"residual_{side}_error_e = {math.hypot(checked[side].midpoint_error, errors[side]):.1f}")

    # ngspice runs as a child, so its time counts once each session has closed
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")


if __name__ == "__main__":
    run_bench(main, "production trim")
