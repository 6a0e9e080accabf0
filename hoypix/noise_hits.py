"""Seeded-noise bench: hits at each threshold with the channel's own noise added."""

import math
from pathlib import Path

from . import channel
from .edges import outcomes, read_columns, rising_edges, runts
from .spice import Session, compose, corner, parse_figures, run_bench
from .thresholds import LOWER_E, UPPER_E, calibrate

SAMPLE = 5e-9
TRIAL_SIGMA = 2e-9
SIZING_FROM = 3e-6
SIZING_TO = 13e-6
HITS_EACH = 8
QUIET_FROM = 1.2e-6
QUIET_TO = 1.9e-6
FIRST = 3e-6
SPACING = 2e-6
RESET_UNTIL = 200e-9
READ_AFTER = 1.7e-6


def noise_source(sigma):
    """Gaussian current at the sensor node, a new sample every SAMPLE, from the header's fixed seed."""
    return f"inoise 0 det dc 0 trrandom(2 {SAMPLE:.6g} 0 {sigma:.6g} 0)"


def shaper_noise(settings, workdir):
    """Integrated output noise at the shaper from .noise, in volts rms."""
    body = "\n".join([channel.front_end(0.71, 1.15), "isig 0 det dc 0 ac 1"])
    with Session(compose(settings, body), workdir, "noise_ac") as spice:
        spice.run("noise v(xafe.shp) isig dec 20 10k 1g")
        output = spice.command("setplot noise2\nprint onoise_total")
    values = parse_figures(output).get("onoise_total")
    if not values:
        raise ValueError("the noise analysis printed no onoise_total")
    return values[-1]


def transient_noise(settings, workdir, vthl, vthh, sigma):
    """rms of the shaper output with the seeded source alone."""
    body = "\n".join([
        channel.front_end(vthl, vthh),
        "isig 0 det dc 0",
        noise_source(sigma),
        "cload_lo comp_lo 0 2f",
        "cload_hi comp_hi 0 2f",
    ])
    with Session(compose(settings, body), workdir, "noise_tran") as spice:
        spice.run(f"tran 1n {SIZING_TO:.6g}")
        mean = spice.measure(f"meas tran mean avg v(xafe.shp) from={SIZING_FROM:.6g} to={SIZING_TO:.6g}")
        total = spice.measure(f"meas tran total rms v(xafe.shp) from={SIZING_FROM:.6g} to={SIZING_TO:.6g}")
    spread = total * total - mean * mean
    if spread <= 0:
        raise ValueError("the shaper output shows no noise")
    return math.sqrt(spread)


def hit_train(settings, workdir, vthl, vthh, sigma):
    """Hits at both thresholds in turn; returns hit times, both comparators' edges and the counts."""
    hits = []
    for index in range(2 * HITS_EACH):
        hits.append((FIRST + index * SPACING, LOWER_E if index % 2 == 0 else UPPER_E))
    stop = hits[-1][0] + SPACING
    supply = settings["vdd"]
    body = "\n".join([
        channel.front_end(vthl, vthh),
        "isig 0 det " + channel.pwl(channel.hit_points(hits)),
        noise_source(sigma),
        "vddd vddd 0 {vdd}",
        channel.buffers(),
    ])
    sources = "\n".join([
        f"vgate0 gate0_s 0 {supply}",
        f"vgate1 gate1_s 0 {supply}",
        "vrst rst_s 0 " + channel.pwl(channel.level_points([(RESET_UNTIL, 1)], 0, supply)),
    ])
    reads = [FIRST - 300e-9] + [start + READ_AFTER for start, _ in hits]
    with Session(compose(settings, body), workdir, "noise_hits") as spice:
        spice.run(f"tran 1n {stop:.6g}")
        spice.command(f"wrdata {Path(workdir) / 'comparators.txt'} v(comp_lo) v(comp_hi) v(lo_d) v(hi_d)")
        quiet = []
        for start, _ in hits:
            span = f"from={start + QUIET_FROM:.6g} to={start + QUIET_TO:.6g}"
            mean = spice.measure(f"meas tran mean avg v(xafe.shp) {span}")
            total = spice.measure(f"meas tran total rms v(xafe.shp) {span}")
            quiet.append(total * total - mean * mean)
        levels = [counts[0] for counts in channel.replay(spice, workdir, "noise_hits_logic", supply, sources, reads, stop)]
    # Judge each comparator by its buffer output, which is what the logic takes. A
    # comparator output that stops short of half the supply can still pass the buffer.
    columns = read_columns(Path(workdir) / "comparators.txt", 8)
    lo_edges = rising_edges(columns[4], columns[5], 0.5 * supply)
    hi_edges = rising_edges(columns[6], columns[7], 0.5 * supply)
    short = {name: runts(columns[2 * k], columns[2 * k + 1], 0.1 * supply, 0.9 * supply)
             for k, name in enumerate(("comp_lo", "comp_hi"))}
    counted = [after - before for before, after in zip(levels, levels[1:])]
    return hits, lo_edges, hi_edges, counted, math.sqrt(max(0.0, sum(quiet) / len(quiet))), short


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    print(f"seeded-noise bench at {settings['corner']}")
    target = shaper_noise(settings, workdir)
    print(f"shaper output noise from .noise: {target * 1e3:.4f} mV rms")

    vthl, vthh = calibrate(settings, workdir)
    print(f"vthl_v = {vthl:.5f}")
    print(f"vthh_v = {vthh:.5f}")

    # Scale the seeded source so that the transient noise matches .noise at the shaper.
    trial = transient_noise(settings, workdir, vthl, vthh, TRIAL_SIGMA)
    sigma = TRIAL_SIGMA * target / trial
    print(f"seeded source {sigma * 1e9:.4f} nA per {SAMPLE * 1e9:g} ns sample")

    hits, lo_edges, hi_edges, counted, quiet, short = hit_train(settings, workdir, vthl, vthh, sigma)
    # The quiet stretches between hits check the sizing on other samples of the source.
    print(f"transient_noise_ratio = {quiet / target:.4f}")
    for (start, electrons), count in zip(hits, counted):
        fired = sum(start <= edge < start + READ_AFTER for edge in lo_edges)
        print(f"hit {electrons / 1000:5.1f} ke at {start * 1e6:5.1f} us: comp_lo rose {fired} times, counted {count}")
    for name, times in short.items():
        for time in times:
            print(f"{name} gave a runt pulse at {time * 1e6:.3f} us")
    lost, doubled, chatter = outcomes([start for start, _ in hits], READ_AFTER, lo_edges, hi_edges, counted)
    print(f"chattering_hits = {chatter}")
    print(f"lost = {lost}")
    print(f"doubled = {doubled}")


if __name__ == "__main__":
    run_bench(main, "seeded-noise bench")
