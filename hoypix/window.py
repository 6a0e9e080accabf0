"""Window bench: calibrate at 1.8 V and 27 C, classify at the corner's own supply and temperature."""

import sys
from pathlib import Path

from . import channel
from .measure import window_errors
from .thresholds import LOWER_E, UPPER_E, calibrate
from .spice import Session, compose, corner, run_bench

SPACING = 2e-6
FIRST = 2e-6
RESET_UNTIL = 200e-9
CHARGES_KE = [1.0, 1.8, 6, 10, 11.5, 12.5, 15, 40]


def inside(electrons):
    return LOWER_E < electrons < UPPER_E


def hit_plan():
    """Hits, gate changes and the expected count steps, one read after each group."""
    groups = []
    # Charges outside the window go once with both gates open, the strongest case for a
    # wrong count; charges inside go with each gate open while the other is closed.
    for charge in CHARGES_KE:
        if not inside(charge * 1000):
            groups.append(([(0.0, charge * 1000)], (1, 1), (0, 0)))
            continue
        for gates in ((1, 0), (0, 1)):
            groups.append(([(0.0, charge * 1000)], gates, gates))
    # the last charge above is 40 ke, so this 1.8 ke hit follows it by one spacing
    groups.append(([(0.0, 1800)], (1, 1), (1, 1)))
    groups.append(([(0.0, 15000), (250e-9, 6000)], (1, 1), (1, 1)))
    return groups


def classify(settings, workdir, vthl, vthh):
    groups = hit_plan()
    hits, gate0, gate1, reads = [], [], [], []
    for index, (group, gates, _) in enumerate(groups):
        base = FIRST + index * SPACING
        hits += [(base + offset, electrons) for offset, electrons in group]
        gate0.append((base - 500e-9, gates[0]))
        gate1.append((base - 500e-9, gates[1]))
        reads.append(base + SPACING - 300e-9)
    stop = reads[-1] + 50e-9
    supply = settings["vdd"]
    body = "\n".join([
        channel.front_end(vthl, vthh),
        "isig 0 det " + channel.pwl(channel.hit_points(hits)),
        "vddd vddd 0 {vdd}",
        channel.buffers(),
        channel.STEP_CONTROL,
    ])
    sources = "\n".join([
        "vgate0 gate0_s 0 " + channel.pwl(channel.level_points(gate0, 0, supply)),
        "vgate1 gate1_s 0 " + channel.pwl(channel.level_points(gate1, 0, supply)),
        "vrst rst_s 0 " + channel.pwl(channel.level_points([(RESET_UNTIL, 1)], 0, supply)),
    ])
    with Session(compose(settings, body), workdir, "classify") as spice:
        spice.run(channel.transient(1e-9, stop))
        levels = channel.replay(spice, workdir, "classify_logic", supply, sources, [FIRST - 300e-9] + reads, stop)
    observed = [(after[0] - before[0], after[1] - before[1]) for before, after in zip(levels, levels[1:])]
    expected = [want for _, _, want in groups]
    for (group, gates, want), got in zip(groups, observed):
        charges = " then ".join(f"{electrons / 1000:g} ke" for _, electrons in group)
        mark = "" if tuple(want) == tuple(got) else "  MISS"
        print(f"hit {charges:>16}  gates {gates}  expected {want}  counted {got}{mark}")
    return window_errors(expected, observed)


OTHER_LEAKAGE = {"10n": "20n", "20n": "10n"}


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    overrides = ""
    leakage = settings["ileak"]
    # Calibrate at the other leakage to model a sensor whose leakage moved after calibration.
    if "--swap-leakage" in sys.argv[1:]:
        if leakage not in OTHER_LEAKAGE:
            raise ValueError(f"no other leakage for '{leakage}'")
        leakage = OTHER_LEAKAGE[leakage]
        overrides = f".param ileak={leakage}\n"
    print(f"window bench at {settings['corner']}: calibrating at 1.8 V, 27 C and {leakage or 'the default leakage'}")
    vthl, vthh = calibrate(settings, workdir, overrides=overrides)
    print(f"vthl_v = {vthl:.5f}")
    print(f"vthh_v = {vthh:.5f}")
    print(f"classifying at {settings['vdd']} V and {settings['temp']} C")
    errors = classify(settings, workdir, vthl, vthh)
    print(f"errors = {errors}")


if __name__ == "__main__":
    run_bench(main, "window bench")
