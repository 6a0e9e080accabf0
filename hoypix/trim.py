"""Trim bench: one mismatch sample, both comparators trimmed toward the mismatch-free design."""

import os
from pathlib import Path

from .measure import code_for
from .spice import corner, run_bench
from .thresholds import CODE_STEP_V, LOWER_E, SIDES, UPPER_E, Search

NOMINAL = {"lo": LOWER_E, "hi": UPPER_E}
NAMES = {"lo": "_lo", "hi": ""}

# The cross-talk limit is 20 e, so its two searches end within 2 e.
RESPONSE_TOLERANCE = 2.0


def thresholds_at(search, codes, guesses, supply, step=150.0, tolerance=20.0):
    for side in SIDES:
        search.set_code(side, codes[side], supply)
    return search.charges(guesses, supply, step, tolerance)


def reference(settings, workdir):
    """Threshold voltages near the window edges and the design's own test-pulse thresholds at code 8."""
    supply = settings["vdd"]
    with Search(settings, workdir, "reference", overrides=".param MC_MM_SWITCH=0") as search:
        # set the threshold voltages from the shaper's static peak per electron
        volts, gain, base = search.set_static_thresholds(NOMINAL)

        # find the mismatch-free thresholds at code 8
        # The comparators fire about a third above their static thresholds.
        guesses = {side: 1.3 * NOMINAL[side] for side in SIDES}
        # An error here moves every sample alike, so it leaves the spread as it is.
        found = thresholds_at(search, {"lo": 8, "hi": 8}, guesses, supply, step=300.0, tolerance=60.0)
        print(f"reference: {search.transients} transients")
    return volts, gain, found, base


def trim_response(settings, workdir, volts, target, gain):
    """Trim step at both thresholds and the upper threshold's move with the lower code, mismatch-free.

    The upper threshold is searched with the lower code at 0 and then at 15, in the
    same transients as the lower threshold at those codes, so one pair of searches
    gives the lower step and the cross-talk. A second pair moves the upper code.
    """
    supply = settings["vdd"]
    nominal = {side: CODE_STEP_V / gain[side] for side in SIDES}
    found = {}
    with Search(settings, workdir, "trim_response", volts["lo"], volts["hi"], overrides=".param MC_MM_SWITCH=0") as search:
        for codes in ({"lo": 0, "hi": 8}, {"lo": 15, "hi": 8}, {"lo": 8, "hi": 0}, {"lo": 8, "hi": 15}):
            guesses = {side: target[side] + (codes[side] - 8) * nominal[side] for side in SIDES}
            found[codes["lo"], codes["hi"]] = thresholds_at(search, codes, guesses, supply, step=40.0,
                                                            tolerance=RESPONSE_TOLERANCE)
            print(f"lower code {codes['lo']:2d}, upper code {codes['hi']:2d}: "
                  f"{found[codes['lo'], codes['hi']]['lo']:.1f} and {found[codes['lo'], codes['hi']]['hi']:.1f} e")
        print(f"trim response: {search.transients} transients")
    step = {"lo": (found[15, 8]["lo"] - found[0, 8]["lo"]) / 15,
            "hi": (found[8, 15]["hi"] - found[8, 0]["hi"]) / 15}
    crosstalk = found[15, 8]["hi"] - found[0, 8]["hi"]
    return step, crosstalk


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    supply = settings["vdd"]
    print(f"trim bench at {settings['corner']}, seed {settings['seed'] or 'none'}")

    volts, gain, target, base = reference(settings, workdir)
    print(f"vthl_v = {volts['lo']:.5f}")
    print(f"vthh_v = {volts['hi']:.5f}")
    for side in SIDES:
        print(f"{side} target at code 8: {target[side]:.1f} e")
    step = {side: CODE_STEP_V / gain[side] for side in SIDES}

    # measure the trim's own response once, on the mismatch-free run
    if not settings["seed"]:
        measured, crosstalk = trim_response(settings, workdir, volts, target, gain)
        print(f"trim_step_lo_e = {measured['lo']:.1f}")
        print(f"trim_step_e = {measured['hi']:.1f}")
        print(f"crosstalk_e = {crosstalk:.1f}")

    with Search(settings, workdir, "sample", volts["lo"], volts["hi"]) as search:
        # Start from the target moved by the sample's own baseline, which carries
        # most of the spread, then measure the untrimmed thresholds.
        shift = search.baseline() - base
        print(f"sample shaper baseline {shift * 1e3:+.2f} mV from the reference")
        guesses = {side: target[side] - shift / gain[side] for side in SIDES}
        untrimmed = thresholds_at(search, {"lo": 8, "hi": 8}, guesses, supply, tolerance=40.0)
        for side in SIDES:
            print(f"{side} code  8: {untrimmed[side]:.1f} e")

        # predict each code from the step per code, then check it
        codes = {side: code_for(target[side], untrimmed[side], 8, step[side]) for side in SIDES}
        guesses = {side: untrimmed[side] + (codes[side] - 8) * step[side] for side in SIDES}
        trimmed = thresholds_at(search, codes, guesses, supply, step=40.0)
        for side in SIDES:
            print(f"{side} code {codes[side]:2d}: {trimmed[side]:.1f} e")

        # move a code that missed by more than half a measured step, and check again
        moved = {}
        for side in SIDES:
            if codes[side] != 8:
                step[side] = (trimmed[side] - untrimmed[side]) / (codes[side] - 8)
            better = code_for(target[side], trimmed[side], codes[side], step[side])
            if better != codes[side]:
                moved[side] = better
        if moved:
            retry = {side: moved.get(side, codes[side]) for side in SIDES}
            guesses = {side: trimmed[side] + (retry[side] - codes[side]) * step[side] for side in SIDES}
            again = thresholds_at(search, retry, guesses, supply, step=40.0)
            for side in moved:
                print(f"{side} code {retry[side]:2d}: {again[side]:.1f} e")
                if abs(again[side] - target[side]) < abs(trimmed[side] - target[side]):
                    codes[side], trimmed[side] = retry[side], again[side]
        print(f"sample: {search.transients} transients")

    for side in SIDES:
        suffix = NAMES[side]
        print(f"untrimmed{suffix}_e = {untrimmed[side] - target[side]:.1f}")
        print(f"trimmed{suffix}_e = {trimmed[side] - target[side]:.1f}")
        print(f"trim_code{suffix} = {codes[side]}")

    # ngspice runs as a child, so its time counts once each session has closed
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")


if __name__ == "__main__":
    run_bench(main, "trim bench")
