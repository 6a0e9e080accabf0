"""Drift bench: thresholds at -40 and 85 C with the threshold voltages and codes held."""

from pathlib import Path

from .spice import corner, run_bench
from .thresholds import Search, calibrate

TEMPERATURES = (-40, 85)
CODES = (8, 15)
BRACKETS = {"lo": (200, 6000), "hi": (4000, 24000)}


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    supply = settings["vdd"]
    print(f"drift bench at {settings['corner']}")
    vthl, vthh = calibrate(settings, workdir)
    print(f"vthl_v = {vthl:.5f}")
    print(f"vthh_v = {vthh:.5f}")

    found = {}
    with Search(settings, workdir, "drift", vthl, vthh) as search:
        for temperature in TEMPERATURES:
            search.set_temperature(temperature)
            for code in CODES:
                search.set_code("lo", code, supply)
                search.set_code("hi", code, supply)
                for side in ("lo", "hi"):
                    found[side, code, temperature] = search.charge(side, supply, *BRACKETS[side], resolution=25)
                    print(f"{side} code {code:2d} at {temperature:4d} C: {found[side, code, temperature]:.0f} e")

    worst = 0.0
    for side in ("lo", "hi"):
        for code in CODES:
            change = found[side, code, TEMPERATURES[1]] - found[side, code, TEMPERATURES[0]]
            print(f"{side} code {code:2d}: {change:+.0f} e from -40 to 85 C")
            worst = max(worst, abs(change))
    print(f"drift_e = {worst:.1f}")


if __name__ == "__main__":
    run_bench(main, "drift bench")
