"""Drift bench: thresholds at -40 and 85 C with the threshold voltages and codes held."""

import os
from pathlib import Path

from .spice import corner, run_bench
from .thresholds import CODE_STEP_V, LOWER_E, SIDES, UPPER_E, Search, calibrate

TEMPERATURES = (-40, 85)
CODES = (8, 15)


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    supply = settings["vdd"]
    print(f"drift bench at {settings['corner']}")
    vthl, vthh = calibrate(settings, workdir)
    print(f"vthl_v = {vthl:.5f}")
    print(f"vthh_v = {vthh:.5f}")

    # Each search starts from the same code at the other temperature, or from
    # code 8 moved by the nominal step, so it begins close to its answer.
    found = {}
    chain = {}
    with Search(settings, workdir, "drift", vthl, vthh) as search:
        for temperature in TEMPERATURES:
            search.set_temperature(temperature)
            for code in CODES:
                for side in SIDES:
                    search.set_code(side, code, supply)
                if (SIDES[0], code, TEMPERATURES[0]) in found:
                    guesses = {side: found[side, code, TEMPERATURES[0]] for side in SIDES}
                    step = 60.0
                elif found:
                    guesses = {side: found[side, CODES[0], temperature]
                               + (code - CODES[0]) * CODE_STEP_V / chain[side, CODES[0], temperature][1] for side in SIDES}
                    step = 60.0
                else:
                    guesses = {"lo": LOWER_E, "hi": UPPER_E}
                    step = 150.0
                charges = search.charges(guesses, supply, step=step)
                for side in SIDES:
                    found[side, code, temperature] = charges[side]
                    print(f"{side} code {code:2d} at {temperature:4d} C: {charges[side]:.0f} e")

                # read the baseline and the peak per electron from the last transient
                base, tops = search.peaks()
                for side in SIDES:
                    chain[side, code, temperature] = (base, (tops[side] - base) / search.last_charges[side])
                print(f"baseline {base:.5f} V, {chain['lo', code, temperature][1] * 1e6:.3f} and "
                      f"{chain['hi', code, temperature][1] * 1e6:.3f} uV/e at {temperature} C")
        print(f"drift: {search.transients} transients")

    worst = 0.0
    for side in SIDES:
        for code in CODES:
            change = found[side, code, TEMPERATURES[1]] - found[side, code, TEMPERATURES[0]]
            print(f"{side} code {code:2d}: {change:+.0f} e from -40 to 85 C")

            # split the change into baseline, gain and the rest, which is the comparator
            (base_cold, gain_cold), (base_hot, gain_hot) = (chain[side, code, t] for t in TEMPERATURES)
            gain = 0.5 * (gain_cold + gain_hot)
            from_base = -(base_hot - base_cold) / gain
            from_gain = -found[side, code, TEMPERATURES[0]] * (gain_hot - gain_cold) / gain
            print(f"  baseline {from_base:+.0f} e, gain {from_gain:+.0f} e, comparator and trim {change - from_base - from_gain:+.0f} e")
            print(f"drift_{side}_code{code}_e = {change:.1f}")
            worst = max(worst, abs(change))
    print(f"drift_e = {worst:.1f}")
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")


if __name__ == "__main__":
    run_bench(main, "drift bench")
