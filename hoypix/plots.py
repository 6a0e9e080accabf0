"""Datasheet plots"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from . import model
from .edges import read_columns
from .spice import ROOT

SIZE = (6.4, 4.0)
DPI = 100
PULSE_CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BEFORE_HIT = 20e-9
FOOTNOTE_SIZE = 7
DRAWN = ("csa", "shaper", "comparator")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class PlotError(RuntimeError):
    pass


def values(run, row):
    """(where, value) of each line of a row in a run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise PlotError(f"{path} lacks the columns {', '.join(sorted(needed))}")
        found = []
        for line in reader:
            if line["row"] != row:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: row {row} holds {line['value']!r}, not a number") from None
            if math.isnan(value):
                raise PlotError(f"{path}: row {row} at {line['where']} is not a number")
            found.append((line["where"], value))
    if not found:
        raise PlotError(f"{path} has no row {row}")
    return found


def netlist(folder):
    """Whether the drawn blocks of one bench run were simulated from their layout, in words."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    extracted = [name for name in DRAWN if f"* {name}, extracted by Magic" in text]
    if len(extracted) == len(DRAWN):
        return "extracted layout of " + ", ".join(DRAWN[:-1]) + " and " + DRAWN[-1]
    if not extracted:
        return "schematic"
    raise PlotError(f"{path} has only {', '.join(extracted)} from the layout")


def folders(run, bench):
    """Every corner's folder of a bench in a run."""
    found = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not found:
        raise PlotError(f"{run} holds no run of bench {bench}")
    return found


def source(run, bench):
    """The one netlist that every corner of a bench was simulated on."""
    kinds = {netlist(folder) for folder in folders(run, bench)}
    if len(kinds) != 1:
        raise PlotError(f"bench {bench} of {run} mixes the {' and the '.join(sorted(kinds))}")
    return kinds.pop()


def leakage(where):
    """Leakage current in amperes named in a values.csv place such as 'tt ileak=20n'."""
    match = re.search(r"ileak=([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)\b", where)
    if not match:
        raise PlotError(f"no leakage in {where!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def commit():
    """Short commit of the tree the plot is made in, marked when it has changes."""
    result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError("git gave no commit for the footnote")
    return result.stdout.strip()


def aligned_pulses(times, shp, hit_list, span):
    """Each hit's shaper output from its start, less the level before it, as (electrons, time, volts)."""
    times = np.asarray(times)
    shp = np.asarray(shp)
    pulses = []
    for start, electrons in hit_list:
        base = model.before(times, shp, start, span=0.1e-6)
        inside = (times >= start - BEFORE_HIT) & (times <= start + span)
        if times[-1] < start + span - 1e-12 or np.count_nonzero(inside) < 10:
            raise PlotError(f"the trace does not cover the hit at {start * 1e6:.2f} us")
        pulses.append((electrons, times[inside] - start, shp[inside] - base))
    return pulses


def paralyzable(rates, dead_time):
    """Counted rate of a paralyzable counter with this dead time."""
    rates = np.asarray(rates, dtype=float)
    return rates * np.exp(-rates * dead_time)


def figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def finish(fig, path, note):
    """Put the footnote under the axes and save the figure."""
    text = fig.text(0.01, 0.01, note, fontsize=FOOTNOTE_SIZE, color="0.35", ha="left", va="bottom")

    # shrink a long footnote to the width of the figure
    renderer = fig.canvas.get_renderer()
    width = text.get_window_extent(renderer).width
    room = 0.98 * fig.bbox.width
    if width > room:
        text.set_fontsize(FOOTNOTE_SIZE * room / width)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def footnote(command, origin):
    return f"{command} at {commit()}: {origin}"


# shaper pulses at three charges and at each corner
def pulses(run, output, command, corners):
    hit_list = model.hits(model.CHARGES)
    kinds = {netlist(Path(run) / "spec" / "model" / corner) for corner in corners}
    if len(kinds) != 1:
        raise PlotError(f"the corners of {run} mix the {' and the '.join(sorted(kinds))}")
    kind = kinds.pop()
    label = "extracted" if kind.startswith("extracted") else "schematic"
    fig, axes = figure()
    for corner in corners:
        folder = Path(run) / "spec" / "model" / corner
        columns = read_columns(folder / "chain.txt", 2)
        print(f"plots: pulses of {corner} from {folder / 'chain.txt'}", flush=True)
        for index, (electrons, times, shifted) in enumerate(aligned_pulses(columns[0], columns[1], hit_list, model.PEAK_WINDOW)):
            axes.plot(times * 1e9, shifted * 1e3, color=CORNER_COLOURS.get(corner, "tab:gray"), linewidth=1.2,
                      label=f"{corner}, {label}" if index == 0 else None)
            if corner == "tt":
                axes.annotate(f"{electrons / 1000:g} ke", (times[np.argmax(shifted)] * 1e9, shifted.max() * 1e3),
                              xytext=(6, 2), textcoords="offset points", fontsize=8)

    # model at typical, dashed
    columns = read_columns(Path(run) / "spec" / "model" / "tt" / "model.txt", 2)
    for index, (_, times, shifted) in enumerate(aligned_pulses(columns[0], columns[1], hit_list, model.PEAK_WINDOW)):
        axes.plot(times * 1e9, shifted * 1e3, color="black", linestyle="--", linewidth=1.0,
                  label="tt, model" if index == 0 else None)

    axes.set_xlabel("time from the start of the hit (ns)")
    axes.set_ylabel("shaper output above baseline (mV)")
    axes.set_xlim(-BEFORE_HIT * 1e9, model.PEAK_WINDOW * 1e9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    finish(fig, output, footnote(command, f"{kind} at {', '.join(corners)}, model at tt"))


def rate_table(run):
    path = Path(run) / "spec" / "model_rate" / "tt" / "model_rate.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    table = np.genfromtxt(path, delimiter=",", names=True)
    for name in ("photon_rate_hz", "counted_rate_hz", "baseline_shift_e"):
        if table.dtype.names is None or name not in table.dtype.names:
            raise PlotError(f"{path} has no column {name}")
    if table.size < 2 or np.any(np.isnan(table["photon_rate_hz"])) or np.any(np.isnan(table["counted_rate_hz"])):
        raise PlotError(f"{path} holds fewer than two whole rows")
    return table


# counted rate against photon rate, with the paralyzable curve
def rate(run, output, command):
    table = rate_table(run)
    (_, dead_time_ns), = values(run, "dead_time")
    print(f"plots: {table.size} rates, dead time {dead_time_ns:.4g} ns", flush=True)
    top = 1.1 * table["photon_rate_hz"].max()
    curve = np.linspace(0, top, 200)
    fig, axes = figure()
    axes.plot(curve / 1e6, curve / 1e6, color="0.6", linestyle=":", label="no dead time")
    axes.plot(curve / 1e6, paralyzable(curve, dead_time_ns * 1e-9) / 1e6, color="tab:blue",
              label=f"paralyzable, {dead_time_ns:.0f} ns dead time")
    axes.plot(table["photon_rate_hz"] / 1e6, table["counted_rate_hz"] / 1e6, "o", color="black", label="model, 6 ke photons")
    axes.set_xlabel("photon rate (Mcps)")
    axes.set_ylabel("counted rate (Mcps)")
    axes.set_xlim(0, top / 1e6)
    axes.set_ylim(0, top / 1e6)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    finish(fig, output, footnote(command, f"model fitted to the {source(run, 'model_rate')}, tt"))


# baseline shift against photon rate
def baseline(run, output, command):
    table = rate_table(run)
    known = ~np.isnan(table["baseline_shift_e"])
    if np.count_nonzero(known) < 2:
        raise PlotError("the rate run gave a baseline shift at fewer than two rates")
    note = f"model fitted to the {source(run, 'model_rate')}, tt"
    missing = table["photon_rate_hz"][~known]
    if missing.size:
        note += ", no quiet photon at " + ", ".join(f"{photons / 1e6:.2g}" for photons in missing) + " Mcps"
    fig, axes = figure()
    axes.plot(table["photon_rate_hz"][known] / 1e6, table["baseline_shift_e"][known], "o-", color="tab:blue")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("photon rate (Mcps)")
    axes.set_ylabel("baseline shift (e)")
    axes.set_xlim(0, None)
    axes.grid(alpha=0.3)
    finish(fig, output, footnote(command, note))


# equivalent noise charge against leakage
def noise(run, output, command):
    points = sorted((leakage(where), value) for where, value in values(run, "enc"))
    if len(points) < 2:
        raise PlotError("the noise run gave the ENC at fewer than two leakages")
    currents, enc = (np.asarray(column) for column in zip(*points))
    print("plots: ENC " + ", ".join(f"{current * 1e9:g} nA {value:.1f} e" for current, value in points), flush=True)
    fig, axes = figure()
    axes.plot(currents * 1e9, enc, "o-", color="tab:blue")
    axes.set_xscale("log")
    axes.set_xticks(currents * 1e9, [f"{current * 1e9:g}" for current in currents])
    axes.minorticks_off()
    axes.set_xlabel("sensor leakage (nA)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_ylim(0, 1.15 * enc.max())
    axes.grid(alpha=0.3)
    finish(fig, output, footnote(command, f"{source(run, 'noise')}, tt"))


# shaper excursion after a 1 mV step on vdd
def supply_step(run, output, command):
    path = Path(run) / "spec" / "supply_step" / "tt" / "supply_step.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    columns = read_columns(path, 2)
    times, excursion = np.asarray(columns[0]), np.asarray(columns[1])
    (_, peak_mv), = values(run, "supply_step_peak")
    (_, peak_e), = values(run, "supply_step_charge")
    if peak_e == 0 or peak_mv / peak_e <= 0:
        raise PlotError(f"the supply step gave {peak_mv} mV as {peak_e} e")
    gain = peak_mv * 1e3 / peak_e
    print(f"plots: supply step peak {peak_mv:.4g} mV, {peak_e:.4g} e at {gain:.3g} uV/e", flush=True)
    fig, axes = figure()
    axes.plot(times * 1e6, excursion * 1e3, color="tab:blue")
    axes.axvline(1.0, color="0.6", linestyle=":", linewidth=0.8)
    axes.set_xlim(0.5, times[-1] * 1e6)
    axes.set_xlabel("time (us), vdd steps up by 1 mV at 1 us")
    axes.set_ylabel("shaper output change (mV)")
    electrons = axes.secondary_yaxis("right", functions=(lambda mv: mv * 1e3 / gain, lambda e: e * gain / 1e3))
    electrons.set_ylabel(f"input charge at {gain:.3g} uV/e (e)")
    axes.grid(alpha=0.3)
    finish(fig, output, footnote(command, f"{source(run, 'supply_step')}, tt, 20 nA, code 8"))


SCAN = re.compile(r"^(?P<label>[a-z0-9 ]+): (?P<side>lo|hi) code +(?P<code>\d+), midpoint +(?P<midpoint>[-0-9.]+) e, "
                  r"width +(?P<width>[0-9.]+) e, error +(?P<error>[0-9.]+) e$")
FIGURE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>[-+0-9.eE]+)$")
SIDE_NAMES = {"lo": "lower", "hi": "upper"}
SIDE_COLOURS = {"lo": "tab:blue", "hi": "tab:red"}


def trim_record(run):
    """Scan fits and figures that the production trim printed, as ({label: {side: fit}}, {name: value})."""
    path = Path(run) / "spec" / "production_trim" / "tt" / "command.log"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    scans, figures = {}, {}
    for line in path.read_text().splitlines():
        match = SCAN.match(line.strip())
        if match:
            fit = {key: float(match.group(key)) for key in ("code", "midpoint", "width", "error")}
            scans.setdefault(match.group("label"), {})[match.group("side")] = fit
            continue
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group("name")] = float(match.group("value"))
    missing = [name for name in ("target_lo_e", "target_hi_e", "code_lo", "code_hi") if name not in figures]
    if missing:
        raise PlotError(f"{path} printed no {', '.join(missing)}")
    for label in ("code 8", "code 0", "code 15", "check"):
        if set(scans.get(label, {})) != set(SIDE_NAMES):
            raise PlotError(f"{path} has no {label} scan of both comparators")
    return scans, figures


def trimmed_scan(scans, figures):
    """The scan at the codes that the trim kept: its retry when that was kept, otherwise its check."""
    codes = {side: figures[f"code_{side}"] for side in SIDE_NAMES}
    for label in ("retry", "check"):
        if label in scans and all(scans[label][side]["code"] == codes[side] for side in SIDE_NAMES):
            return label
    raise PlotError(f"no scan was made at the kept codes {codes['lo']:.0f} and {codes['hi']:.0f}")


def share(charges, midpoint, width):
    """Counted share of a fitted S-curve at each charge."""
    return 0.5 * (1 + np.vectorize(math.erf)((np.asarray(charges, dtype=float) - midpoint) / (math.sqrt(2) * width)))


# fitted S-curves of both comparators before and after trim
def scurves(run, output, command):
    scans, figures = trim_record(run)
    after = trimmed_scan(scans, figures)
    offsets = np.linspace(-1200, 1200, 400)
    fig, axes = figure()
    for side, name in SIDE_NAMES.items():
        target = figures[f"target_{side}_e"]
        for label, style in (("code 8", "--"), (after, "-")):
            fit = scans[label][side]
            state = "untrimmed" if label == "code 8" else "trimmed"
            print(f"plots: {name} {state}, code {fit['code']:.0f}, {fit['midpoint'] - target:+.1f} e from target", flush=True)
            axes.plot(offsets, 100 * share(offsets + target, fit["midpoint"], fit["width"]), linestyle=style,
                      color=SIDE_COLOURS[side], label=f"{name} ({target / 1000:.1f} ke), code {fit['code']:.0f}, {state}")
    axes.axvline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("test-pulse charge from the target (e)")
    axes.set_ylabel("pulses counted (%)")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(0, 100)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    finish(fig, output, footnote(command, f"{source(run, 'production_trim')}, tt, one mismatch sample, fitted S-curves"))


# threshold against trim code
def trim_codes(run, output, command):
    scans, figures = trim_record(run)
    kept = trimmed_scan(scans, figures)
    fig, axes = figure()
    for side, name in SIDE_NAMES.items():
        target = figures[f"target_{side}_e"]
        points = sorted({scans[label][side]["code"]: scans[label][side] for label in scans if side in scans[label]}.items())
        codes = np.array([code for code, _ in points])
        offsets = np.array([fit["midpoint"] - target for _, fit in points])
        errors = np.array([fit["error"] for _, fit in points])
        print(f"plots: {name} at codes " + ", ".join(f"{code:.0f}: {offset:+.0f} e" for code, offset in zip(codes, offsets)), flush=True)
        axes.errorbar(codes, offsets, yerr=errors, marker="o", color=SIDE_COLOURS[side], capsize=3,
                      label=f"{name}, target {target / 1000:.1f} ke")
        chosen = scans[kept][side]
        axes.plot(chosen["code"], chosen["midpoint"] - target, marker="s", markersize=10, markerfacecolor="none",
                  color=SIDE_COLOURS[side], linestyle="none")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold from its target (e)")
    axes.set_xticks(range(0, 16))
    axes.set_xlim(-0.5, 15.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    finish(fig, output, footnote(command, f"{source(run, 'production_trim')}, tt, one mismatch sample, kept codes boxed"))


PLOTS = {"pulses": pulses, "rate": rate, "baseline": baseline, "noise": noise, "supply_step": supply_step,
         "scurves": scurves, "trim_codes": trim_codes}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoypix.plots")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("run", help="signoff run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--command", required=True, help="the signoff command that made the run, for the footnote")
    parser.add_argument("--corners", default=",".join(PULSE_CORNERS), help="corners of the pulse plot")
    options = parser.parse_args(arguments)
    extra = {"corners": options.corners.split(",")} if options.plot == "pulses" else {}
    try:
        PLOTS[options.plot](options.run, options.output, options.command, **extra)
    except (PlotError, ValueError, OSError) as error:
        print(f"plots: {options.plot} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
