"""Production trim: test-pulse S-curves and a code for each comparator."""

import argparse
import math
import os
from pathlib import Path

import numpy as np

from .scurve import OutOfReach, ScanError, check_order, fit, pick_code
from .spice import ROOT, Session, SpiceError, corner, run_bench
from .thresholds import (CODE_STEP_V, LOWER_E, OUTPUTS, PULSE_AT, SIDES, UPPER_E, WINDOW_END, Search,
                         test_pulse_volts)

NOMINAL = {"lo": LOWER_E, "hi": UPPER_E}
NAMES = {"lo": "lower", "hi": "upper"}

# Per-pulse charge jitter that gives the S-curves their width. 190 e rms is the
# channel's ENC, an estimate from .noise taken from the noise bench's figure on the
# extracted core at tt. The transistors themselves are silent in transient.
ENC_E = 190.0
JITTER_SEED = 20261

# one pulse a transient, in the lower comparator's window of the threshold searches
START = PULSE_AT["lo"]
SINGLE_WINDOW = f"tran 2n {WINDOW_END['lo']:.6g} 0 2n"
SINGLE_SPAN = f"from={START:.6g} to={WINDOW_END['lo']:.6g}"

# scan grid
PULSES = 64
STEP_E = 100.0
SPAN_E = 1500.0
FLOOR_E = 200.0
SHIFTS = 2
SCAN_CODES = (8, 0, 15)

# The header turns mismatch off outside sampled rows, and its fixed seed then draws the sample.
MISMATCH = ".param MC_MM_SWITCH=1"

# behavioural model runs
OSDI = ROOT / "build" / "model" / "hoypix_model.osdi"
MODEL = ROOT / "model" / "hoypix_model.spice"
SENSOR = ROOT / "benches" / "sensor.spice"
MODEL_SUPPLY = 1.8
MODEL_PIXELS = 16
MODEL_SEED = 4242
# Untrimmed spreads over 30 samples of the extracted core, as the threshold rows printed them.
UNTRIMMED_E = {"lo": 630.0, "hi": 480.0}
# Run the model at 0.2 ns steps. At 2 ns its upper decision moved by up to 100 e with the charge
# of an earlier pulse in the same transient, and at 0.5 ns only by that pulse's small tail.
MODEL_WINDOW = "tran 0.2n 220n 0 0.2n"
START_ABOVE = 0.05


class BeyondScan(ScanError):
    """A threshold that a scan did not reach within its allowed moves."""

    def __init__(self, side, message):
        super().__init__(message)
        self.side = side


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


def predict(midpoints, code, step):
    """Midpoint at a code, extrapolated from the two nearest scanned codes, or from one and the nominal step."""
    known = sorted(midpoints, key=lambda measured: abs(measured - code))[:2]
    if len(known) == 2:
        step = (midpoints[known[0]] - midpoints[known[1]]) / (known[0] - known[1])
    return midpoints[known[0]] + (code - known[0]) * step


def nearest(injected, charge):
    """The scan's own pulse closest to a charge."""
    flat = np.asarray(injected).ravel()
    return float(flat[np.argmin(np.abs(flat - charge))])


def single_pulse(spice, charge):
    """Set the test-pulse source to one step that injects the charge at the start of the window."""
    volts = test_pulse_volts(charge)
    spice.command(f"alter @vtp[pwl] = [ 0 0 {START:.6g} 0 {START + 1e-9:.6g} {volts:.6f} ]")


class TransistorPixel:
    """A pixel on transistors, sent one test pulse a transient.

    The threshold searches send a pulse for each comparator in one transient, but
    whether the lower comparator fired 200 ns earlier moved the upper threshold by
    about 200 e, and a scan would see that as noise on its own pulses.
    """

    def __init__(self, search, supply):
        self.search = search
        self.supply = supply

    @property
    def transients(self):
        return self.search.transients

    def set_codes(self, codes):
        for side in SIDES:
            self.search.set_code(side, codes[side], self.supply)

    def fire(self, side, charge):
        search = self.search
        if search.stale:
            search.restart()
        single_pulse(search.spice, charge)
        search.spice.run(SINGLE_WINDOW)
        search.transients += 1
        top = search.spice.measure(f"meas tran out_{side} max v({OUTPUTS[side]}) {SINGLE_SPAN}")
        return top > 0.5 * self.supply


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

    # bisect both sides in turn
    while len(results) < len(SIDES):
        for side in SIDES:
            if side in results:
                continue
            search = searches[side]
            search.feed(pixel.fire(side, search.next()))
            if not search.done:
                continue

            # Move a scan that missed the threshold by its own width, and search again.
            counts = counts_from_boundary(injected[side], search.boundary)
            direction = -1 if counts[0] == PULSES else 1 if counts[-1] == 0 else 0
            if direction:
                shifts[side] += 1
                if shifts[side] > SHIFTS:
                    raise BeyondScan(side, f"the {NAMES[side]} threshold at code {codes[side]} lies beyond "
                                     f"{SHIFTS} scan widths of {centres[side]:.0f} e")
                centre = grids[side][len(grids[side]) // 2] + direction * (grids[side][-1] - grids[side][0])
                grids[side] = scan_points(centre)
                injected[side] = jitter(grids[side], PULSES, [seed, SIDES.index(side), shifts[side]])
                searches[side] = Bisection(injected[side])
                print(f"{label}: {side} scan moved to {grids[side][0]:.0f} to {grids[side][-1]:.0f} e")
                continue
            results[side] = fit(grids[side], counts, PULSES)

    # Send one pulse a width from each threshold, whose outcome was implied, on a side drawn from the seed.
    above = bool(np.random.default_rng([*np.ravel(seed), len(SIDES)]).integers(2))
    for side in SIDES:
        charge = nearest(injected[side], searches[side].boundary + (ENC_E if above else -ENC_E))
        expected = charge >= searches[side].boundary
        if pixel.fire(side, charge) != expected:
            raise ScanError(f"the {NAMES[side]} comparator is not monotonic in charge: a pulse of "
                            f"{charge:.0f} e {'stayed quiet' if expected else 'fired'} against a "
                            f"boundary at {searches[side].boundary:.0f} e")
        above = not above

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
        volts, gain, base = search.set_static_thresholds(NOMINAL)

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
            centres = {side: predict(midpoints[side], code, steps[side]) for side in SIDES}
        # Leave out an end code that takes one threshold out of reach, and hold that side at
        # the first code. At code 0 a lower threshold near the baseline keeps the comparator
        # high through its hysteresis, and the other codes still give that side's step.
        scanned = {side: code for side in SIDES}
        while True:
            try:
                found = scan(pixel, scanned, centres, [JITTER_SEED, number], f"code {code}")
                break
            except BeyondScan as error:
                if number == 1 or scanned[error.side] != code:
                    raise
                print(f"code {code}: {error.side} left out, {error}")
                scanned[error.side] = SCAN_CODES[0]
                centres[error.side] = midpoints[error.side][SCAN_CODES[0]]
        for side in SIDES:
            if scanned[side] == code:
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


class ModelPixel:
    """A pixel of the behavioural model with its own comparator offsets, sent the transistor scans' test pulses."""

    def __init__(self, workdir, name, volts, offsets, supply=MODEL_SUPPLY):
        if not OSDI.is_file():
            raise SpiceError(f"the compiled model {OSDI} is missing, run make model")
        self.workdir = Path(workdir)
        self.name = name
        self.volts = volts
        self.offsets = offsets
        self.supply = supply
        self.codes = None
        self.spice = None
        self.sessions = 0
        self.transients = 0

    def deck(self):
        parameters = " ".join(f"offset_{side}={self.offsets[side]:.6g} code_{side}={self.codes[side]}"
                              for side in SIDES)
        return "\n".join([
            f"* {self.name}: behavioural pixel for the production trim",
            ".control",
            f"pre_osdi {OSDI}",
            ".endc",
            f".include {MODEL}",
            f".include {SENSOR}",
            f"vdd vdd 0 {self.supply}",
            "vsen hv 0 5",
            "xsen det in hv 0 sensor ileak=20n",
            "vtp tp_s 0 pwl(0 0 1 0)",
            "rtp tp_s tp 1k",
            # The lower threshold lies within the model's hysteresis of the baseline, and the
            # operating point then finds comp_lo high. The threshold starts above that band
            # for the first nanosecond, and the charge it moves on the shaper output settles
            # before the pulse, the same in every scan.
            f"vthl vthl_s 0 pwl(0 {self.volts['lo'] + START_ABOVE:.6f} 1n {self.volts['lo']:.6f})",
            "rthl vthl_s vthl 1k",
            f"vthh vthh_s 0 {self.volts['hi']:.6f}",
            "rthh vthh_s vthh 1k",
            f"xpix in tp vthl vthh comp_lo comp_hi vdd 0 hoypix_model {parameters}",
            "cload_lo comp_lo 0 2f",
            "cload_hi comp_hi 0 2f",
            ".end",
        ]) + "\n"

    def set_codes(self, codes):
        if codes == self.codes:
            return
        self.close()
        self.codes = dict(codes)
        self.sessions += 1
        self.spice = Session(self.deck(), self.workdir, f"{self.name}_{self.sessions}")

    def fire(self, side, charge):
        single_pulse(self.spice, charge)
        self.spice.run(MODEL_WINDOW)
        self.transients += 1
        return self.spice.measure(f"meas tran out_{side} max v({OUTPUTS[side]}) {SINGLE_SPAN}") > 0.5 * self.supply

    def gains(self):
        """Shaper baseline and peak per electron at the nominal window edges."""
        gain = {}
        for side in SIDES:
            single_pulse(self.spice, NOMINAL[side])
            self.spice.run(MODEL_WINDOW)
            base = self.spice.measure(f"meas tran base avg v(xpix.shp) from=20n to={START:.6g}")
            top = self.spice.measure(f"meas tran top max v(xpix.shp) {SINGLE_SPAN}")
            gain[side] = (top - base) / NOMINAL[side]
        return base, gain

    def close(self):
        if self.spice:
            self.spice.close()
            self.spice = None


def model_trim(workdir, pixels=MODEL_PIXELS):
    """Whole scans of every code on model pixels with seeded offsets of the untrimmed spread."""
    # ngspice runs inside the folder, so its deck paths must not be relative
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"production trim on the behavioural model, {pixels} pixels, {PULSES} pulses a point "
          f"with {ENC_E:.0f} e of jitter")

    # set the thresholds from the model's peak per electron, as on transistors
    probe = ModelPixel(workdir, "gain", {side: 1.5 for side in SIDES}, {side: 0.0 for side in SIDES})
    probe.set_codes({"lo": 8, "hi": 8})
    base, gain = probe.gains()
    probe.close()
    volts = {side: base + gain[side] * NOMINAL[side] for side in SIDES}
    print(f"model baseline {base:.4f} V, {gain['lo'] * 1e6:.2f} and {gain['hi'] * 1e6:.2f} uV/e, "
          f"vthl {volts['lo']:.5f} V, vthh {volts['hi']:.5f} V")
    steps = {side: CODE_STEP_V / gain[side] for side in SIDES}

    # target each threshold at the offset-free pixel's code 8
    nominal = ModelPixel(workdir, "reference", volts, {side: 0.0 for side in SIDES})
    found = scan(nominal, {"lo": 8, "hi": 8}, {side: 1.3 * NOMINAL[side] for side in SIDES},
                 [JITTER_SEED, 0], "reference")
    nominal.close()
    targets = {side: found[side].midpoint for side in SIDES}

    random = np.random.default_rng(MODEL_SEED)
    rows = []
    for number in range(1, pixels + 1):
        offsets_e = {side: UNTRIMMED_E[side] * random.standard_normal() for side in SIDES}
        pixel = ModelPixel(workdir, f"pixel{number}", volts, {side: offsets_e[side] * gain[side] for side in SIDES})
        label = f"pixel {number}"
        print(f"{label}: offsets {offsets_e['lo']:+.0f} and {offsets_e['hi']:+.0f} e")

        # scan every code outward from code 8
        # A code whose threshold a scan cannot reach (below zero charge, say) is left out, as a tester would.
        row = {"pixel": number, "offsets": offsets_e, "missed": []}
        midpoints = {side: {} for side in SIDES}
        for code in [8, *range(9, 16), *range(7, -1, -1)]:
            if midpoints["lo"]:
                centres = {side: predict(midpoints[side], code, steps[side]) for side in SIDES}
            else:
                centres = {side: targets[side] + (code - 8) * steps[side] for side in SIDES}
            try:
                fits = scan(pixel, {"lo": code, "hi": code}, centres, [JITTER_SEED, number, code],
                            f"{label} code {code}")
            except ScanError as problem:
                print(f"{label} code {code}: not scanned, {problem}")
                row["missed"].append(code)
                continue
            for side in SIDES:
                midpoints[side][code] = fits[side].midpoint
        pixel.close()
        if len(midpoints["lo"]) < 2:
            row["failure"] = f"{len(midpoints['lo'])} codes scanned"
            print(f"{label}: not trimmed, {row['failure']}")
            rows.append(row)
            continue

        # pick each code from the whole scan
        for side in SIDES:
            scanned = sorted(midpoints[side])
            span = midpoints[side][scanned[-1]] - midpoints[side][scanned[0]]
            row[f"step_{side}"] = span / (scanned[-1] - scanned[0])
            try:
                row[f"code_{side}"] = pick_code(list(midpoints[side]), list(midpoints[side].values()),
                                                targets[side]).code
                row[f"reach_{side}"] = True
            except OutOfReach:
                ends = (scanned[0], scanned[-1])
                row[f"code_{side}"] = min(ends, key=lambda code: abs(midpoints[side][code] - targets[side]))
                row[f"reach_{side}"] = False
            row[f"residual_{side}"] = midpoints[side][row[f"code_{side}"]] - targets[side]
        rows.append(row)
        print(f"{label}: codes {row['code_lo']} and {row['code_hi']}, residuals {row['residual_lo']:+.1f} and "
              f"{row['residual_hi']:+.1f} e, {pixel.transients} transients")
    return targets, rows


def model_summary(targets, rows):
    print()
    print("| pixel | offset lo (e) | code lo | residual lo (e) | offset hi (e) | code hi | residual hi (e) "
          "| codes not scanned |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        cells = [str(row["pixel"])]
        for side in SIDES:
            cells.append(f"{row['offsets'][side]:+.0f}")
            if "failure" in row:
                cells += ["", "not trimmed"]
                continue
            mark = "" if row[f"reach_{side}"] else " (out of reach)"
            cells += [str(row[f"code_{side}"]), f"{row[f'residual_{side}']:+.1f}{mark}"]
        cells.append(" ".join(str(code) for code in sorted(row["missed"])))
        print("| " + " | ".join(cells) + " |")
    for row in rows:
        if "failure" in row:
            print(f"pixel {row['pixel']} was not trimmed: {row['failure']}")
    print()

    scanned = [row for row in rows if "failure" not in row]
    print(f"pixels = {len(rows)}")
    print(f"not_trimmed = {len(rows) - len(scanned)}")
    for side in SIDES:
        reached = [row[f"residual_{side}"] for row in scanned if row[f"reach_{side}"]]
        print(f"target_{side}_e = {targets[side]:.1f}")
        if scanned:
            print(f"step_{side}_e = {np.mean([row[f'step_{side}'] for row in scanned]):.1f}")
        print(f"out_of_reach_{side} = {len(scanned) - len(reached)}")
        if reached:
            print(f"residual_{side}_rms_e = {math.sqrt(np.mean(np.square(reached))):.1f}")
            print(f"residual_{side}_max_e = {max(abs(value) for value in reached):.1f}")


def transistors():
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


def model(workdir, pixels):
    targets, rows = model_trim(workdir, pixels)
    model_summary(targets, rows)
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")


def main():
    parser = argparse.ArgumentParser(description="production trim by test-pulse S-curves")
    parser.add_argument("--model", metavar="DIR", help="scan every code of behavioural pixels, working in DIR")
    parser.add_argument("--pixels", type=int, default=MODEL_PIXELS)
    arguments = parser.parse_args()
    if arguments.model:
        run_bench(lambda: model(arguments.model, arguments.pixels), "production trim on the model")
    else:
        run_bench(transistors, "production trim")


if __name__ == "__main__":
    main()
