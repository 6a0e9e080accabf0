"""Trim bench: one mismatch sample, upper threshold at codes 0 and 15, code picked and checked."""

from pathlib import Path

from .measure import pick_code
from .spice import corner, run_bench
from .thresholds import UPPER_E, Search, calibrate

BRACKET = (4000, 24000)


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    supply = settings["vdd"]
    print(f"trim bench at {settings['corner']}, seed {settings['seed'] or 'none'}")

    # global thresholds from the design without mismatch
    vthl, vthh = calibrate(settings, workdir, overrides=".param MC_MM_SWITCH=0")
    print(f"vthh_v = {vthh:.5f}")

    with Search(settings, workdir, "sample", vthl, vthh) as search:
        found = {}
        for code in (0, 15, 8):
            search.set_code("hi", code, supply)
            found[code] = search.charge("hi", supply, *BRACKET)
            print(f"code {code:2d}: threshold {found[code]:.0f} e")
        chosen = pick_code(found[0], found[15], UPPER_E)
        search.set_code("hi", chosen, supply)
        trimmed = search.charge("hi", supply, *BRACKET)
        print(f"code {chosen:2d} chosen: threshold {trimmed:.0f} e")
    print(f"untrimmed_e = {found[8]:.1f}")
    print(f"trimmed_e = {trimmed:.1f}")
    print(f"trim_code = {chosen}")


if __name__ == "__main__":
    run_bench(main, "trim bench")
