"""Self-checking bench of the window and gating logic."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import channel
from .edges import read_columns
from .spice import ROOT, Session, compose, corner, run_bench

FULL_SCALE = 4095
# Edges closer than this to each other leave the outcome to the flops' own timing.
MARGIN = 2e-9
# Falls of comp_lo closer than this leave the counter too little time to settle.
# The analog chain never separates two photons by less than about 100 ns.
SHORTEST_SPACING = 20e-9
# midway between the input bridges' 0.7 and 0.8 V
LEVEL = 0.75


class BenchError(ValueError):
    pass


@dataclass
class Stimulus:
    """Level changes of the logic's inputs and the read times, in seconds."""

    lo: list = field(default_factory=list)
    hi: list = field(default_factory=list)
    gate0: list = field(default_factory=list)
    gate1: list = field(default_factory=list)
    reset: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    names: list = field(default_factory=list)
    inside: list = field(default_factory=list)


def level_at(changes, time, initial=0):
    """Level of a list of (time, level) changes just before time."""
    level = initial
    for moment, new in changes:
        if moment >= time:
            break
        level = new
    return level


def pulses(changes, initial=0):
    """(rise, fall) intervals of a list of (time, level) changes; a pulse still high ends at infinity."""
    intervals = []
    level = initial
    rise = -math.inf if initial else None
    last = -math.inf
    for time, new in changes:
        if time < last:
            raise BenchError("level changes out of order")
        last = time
        if new not in (0, 1):
            raise BenchError(f"level {new} at {time:.4g} s is not 0 or 1")
        if new == level:
            continue
        if new:
            rise = time
        else:
            intervals.append((rise, time))
        level = new
    if level:
        intervals.append((rise, math.inf))
    return intervals


def edges_of(times, values, level=LEVEL):
    """(time, level) changes of a sampled logic trace, crossing level with interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("a trace needs matching time and value lists")
    changes = []
    high = values[0] >= level
    initial = int(high)
    for k in range(1, len(values)):
        now = values[k] >= level
        if now != high:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            changes.append((times[k - 1] + share * (times[k] - times[k - 1]), int(now)))
            high = now
    return initial, changes


def landing(fall):
    """Earliest and latest time at which the count of a comp_lo pulse that falls at fall lands.

    The fall of comp_lo clocks the counter through its gate, so the count lands
    within the gate's and the counter's own delay.
    """
    return fall, fall + MARGIN


def expected_counts(lo, hi, gates, resets, reads):
    """Both counts at each read time by the window and gate rule.

    lo and hi are the (rise, fall) pulses of the comparators as the logic sees
    them, gates two lists of (time, level) changes that start closed, resets the
    (start, end) intervals with rst_n low. A comp_lo pulse counts in counter k
    when gate k is open at its rise, comp_hi is never high from its rise to its
    fall, and rst_n stays high from its rise until the count has landed.
    Stimuli that leave the outcome to the flops' own timing raise BenchError.
    """
    for (_, fall), (_, next_fall) in zip(lo, lo[1:]):
        if next_fall - fall < SHORTEST_SPACING:
            raise BenchError(f"comp_lo falls at {fall:.6g} and {next_fall:.6g} s, too close to count apart")
    decisions = []
    for rise, fall in lo:
        if not math.isfinite(rise) or not math.isfinite(fall):
            raise BenchError("comp_lo must start and end low")
        earliest, landed = landing(fall)
        for start, end in hi:
            if abs(end - rise) < MARGIN or abs(start - fall) < MARGIN:
                raise BenchError(f"comp_hi edge near the comp_lo pulse at {rise:.6g} s")
        for changes in gates:
            if any(abs(time - rise) < MARGIN for time, _ in changes):
                raise BenchError(f"gate change near the comp_lo rise at {rise:.6g} s")
        for start, end in resets:
            if abs(end - rise) < MARGIN or earliest - MARGIN < start < landed + MARGIN:
                raise BenchError(f"reset edge near the comp_lo pulse at {rise:.6g} s")
        vetoed = any(start <= fall and end >= rise for start, end in hi)
        cut = any(start <= landed and end >= rise for start, end in resets)
        counted = [int(not vetoed and not cut and level_at(changes, rise) == 1) for changes in gates]
        decisions.append((rise, earliest, landed, counted))

    results = []
    for read in reads:
        if any(earliest - MARGIN < read < landed + MARGIN for _, earliest, landed, _ in decisions):
            raise BenchError(f"read at {read:.6g} s comes as a count lands")
        if any(start <= read <= end for start, end in resets):
            results.append((0, 0))
            continue
        cleared = max([end for _, end in resets if end < read] + [-math.inf])
        counts = [0, 0]
        for rise, _, landed, counted in decisions:
            if rise > cleared and landed < read:
                counts = [count + new for count, new in zip(counts, counted)]
        results.append(tuple(min(count, FULL_SCALE) for count in counts))
    return results


# Direct cases, each in its own slot. Times are from the slot's start; gates are
# open unless a case says otherwise.
SLOT = 400e-9
READ = 390e-9
FIRST_SLOT = 330e-9
DIRECT_CASES = [
    ("short pulse", {"lo": [(100e-9, 105e-9)], "reads": [102e-9, 110e-9]}),
    ("long pulse", {"lo": [(100e-9, 220e-9)]}),
    ("two short pulses 200 ns apart", {"lo": [(100e-9, 104e-9), (300e-9, 304e-9)]}),
    ("two short pulses 100 ns apart", {"lo": [(100e-9, 104e-9), (200e-9, 204e-9)]}),
    ("comp_hi before comp_lo, high at its rise", {"lo": [(100e-9, 220e-9)], "hi": [(80e-9, 150e-9)]}),
    ("comp_hi before comp_lo, low again at its rise", {"lo": [(100e-9, 220e-9)], "hi": [(40e-9, 70e-9)]}),
    ("comp_hi with comp_lo", {"lo": [(100e-9, 220e-9)], "hi": [(100e-9, 140e-9)]}),
    ("comp_hi after comp_lo", {"lo": [(100e-9, 220e-9)], "hi": [(130e-9, 160e-9)]}),
    ("comp_hi within a short pulse", {"lo": [(100e-9, 106e-9)], "hi": [(102e-9, 104e-9)]}),
    ("comp_hi after comp_lo falls", {"lo": [(100e-9, 220e-9)], "hi": [(230e-9, 260e-9)]}),
    ("gate 0 closes during the pulse", {"lo": [(100e-9, 220e-9)], "gate0": [(140e-9, 0), (300e-9, 1)]}),
    ("gate 1 opens during the pulse", {"lo": [(100e-9, 220e-9)], "gate1": [(-50e-9, 0), (140e-9, 1)]}),
    ("both gates closed", {"lo": [(100e-9, 220e-9)], "gate0": [(-50e-9, 0), (300e-9, 1)],
                           "gate1": [(-50e-9, 0), (300e-9, 1)]}),
    ("reset during the pulse", {"lo": [(100e-9, 220e-9)], "reset": [(130e-9, 150e-9)]}),
    ("reset after the pulse", {"lo": [(100e-9, 105e-9)], "reset": [(190e-9, 210e-9)]}),
    ("count after the reset", {"lo": [(100e-9, 105e-9)]}),
]


def direct_stimulus(cases=DIRECT_CASES, first=FIRST_SLOT):
    """Stimulus of the direct cases, one slot each, after a reset from the start."""
    stimulus = Stimulus(gate0=[(0.0, 1)], gate1=[(0.0, 1)], reset=[(0.0, 0), (200e-9, 1)])
    for index, (name, case) in enumerate(cases):
        base = first + index * SLOT
        unknown = set(case) - {"lo", "hi", "gate0", "gate1", "reset", "reads"}
        if unknown:
            raise BenchError(f"case '{name}' has unknown keys {sorted(unknown)}")
        for rise, fall in case.get("lo", []):
            stimulus.lo += [(base + rise, 1), (base + fall, 0)]
        for rise, fall in case.get("hi", []):
            stimulus.hi += [(base + rise, 1), (base + fall, 0)]
        for start, end in case.get("reset", []):
            stimulus.reset += [(base + start, 0), (base + end, 1)]
        for key in ("gate0", "gate1"):
            getattr(stimulus, key).extend((base + time, level) for time, level in case.get(key, []))
        for read in case.get("reads", []):
            stimulus.reads.append(base + read)
            stimulus.names.append(f"{name}, {read * 1e9:.0f} ns into the slot")
        stimulus.reads.append(base + READ)
        stimulus.names.append(name)
    return stimulus


def low_intervals(changes):
    """(start, end) intervals in which a list of (time, level) changes is low."""
    intervals = []
    start = None
    level = 1
    for time, new in changes:
        if new == level:
            continue
        if new == 0:
            start = time
        else:
            intervals.append((start, time))
        level = new
    if level == 0:
        intervals.append((start, math.inf))
    return intervals


def source(name, node, changes, supply):
    """PWL source for a list of (time, level) changes; a change at time 0 sets the start level."""
    initial = 0
    while changes and changes[0][0] <= 0:
        initial = changes[0][1]
        changes = changes[1:]
    return f"{name} {node} 0 " + channel.pwl(channel.level_points(changes, initial, supply))


def logic_deck(settings, title, drive, stimulus):
    """Deck of the buffers and the co-simulated logic, with the comparator outputs from drive."""
    supply = settings["vdd"]
    counts = " ".join(f"v(c{counter}_{bit})" for counter in (0, 1) for bit in range(12))
    return compose(settings, "\n".join([
        f"* {title}",
        f"vddd vddd 0 {supply}",
        drive,
        source("vgate0", "gate0_s", stimulus.gate0, supply),
        source("vgate1", "gate1_s", stimulus.gate1, supply),
        source("vrst", "rst_s", stimulus.reset, supply),
        f".include {ROOT / 'benches' / 'logic_side.spice'}",
        f".include {ROOT / 'build' / 'logic' / 'sky130_fd_sc_hd__buf_1.spice'}",
        "xside comp_lo comp_hi lo_d hi_d vddd 0 logic_side",
        channel.logic(supply),
        f".save v(lo_d) v(hi_d) {counts}",
    ]))


def check(name, read, measured, expected):
    """Print one read and return the number of counters that disagree with the rule."""
    wrong = sum(got != want for got, want in zip(measured, expected))
    verdict = "ok" if not wrong else "FAILED"
    print(f"{name}: counts {measured[0]} {measured[1]} at {read * 1e6:.3f} us, "
          f"rule gives {expected[0]} {expected[1]}, {verdict}", flush=True)
    return wrong


def run_direct(settings, workdir):
    """Direct cases through the buffers; returns the number of failed counts."""
    stimulus = direct_stimulus()
    supply = settings["vdd"]
    drive = "\n".join([source("vlo", "comp_lo", stimulus.lo, supply),
                       source("vhi", "comp_hi", stimulus.hi, supply)])
    stop = stimulus.reads[-1] + 10e-9
    print(f"direct cases: {len(stimulus.names)} cases in {stop * 1e6:.2f} us", flush=True)
    with Session(logic_deck(settings, "logic bench, direct cases", drive, stimulus), workdir, "direct") as spice:
        spice.run(f"tran 0.1n {stop:.6g}")
        lo, hi = recorded(spice, Path(workdir) / "direct_buffers.txt")
        expected = expected_counts(lo, hi, [stimulus.gate0, stimulus.gate1], low_intervals(stimulus.reset),
                                   stimulus.reads)
        failures = 0
        for name, read, want in zip(stimulus.names, stimulus.reads, expected):
            failures += check(name, read, channel.read_counts(spice, read), want)
    return failures


def recorded(spice, path):
    """comp_lo and comp_hi pulses as the logic saw them, from the buffer outputs of the last transient."""
    spice.command(f"wrdata {path} v(lo_d) v(hi_d)")
    columns = read_columns(path, 4)
    pairs = []
    for times, values in ((columns[0], columns[1]), (columns[2], columns[3])):
        initial, changes = edges_of(times, values)
        if initial:
            raise BenchError("a comparator output starts high")
        pairs.append(pulses(changes))
    return pairs


# Saturation: short pulses every 100 ns, about as close as the analog chain
# separates two photons
TRAIN_START = 334.5e-9
TRAIN_PERIOD = 100e-9
TRAIN_WIDTH = 10e-9
TRAIN_EDGE = 1e-9
SATURATION_READS = [4000, 4094, 4095, 4096, 4100]


def train_pulse(index):
    """(rise, fall) of a pulse of the train where the input bridges switch, halfway through its edges."""
    rise = TRAIN_START + TRAIN_EDGE / 2 + index * TRAIN_PERIOD
    return rise, rise + TRAIN_WIDTH + TRAIN_EDGE


def run_saturation(settings, workdir):
    """Both counters driven past full scale; returns the number of failed counts."""
    supply = settings["vdd"]
    reads = [landing(train_pulse(number - 1)[1])[1] + TRAIN_PERIOD / 2 for number in SATURATION_READS]
    stop = reads[-1] + TRAIN_PERIOD / 2
    count = math.ceil((stop - TRAIN_START) / TRAIN_PERIOD)
    lo = [train_pulse(index) for index in range(count)]
    stimulus = Stimulus(gate0=[(0.0, 1)], gate1=[(0.0, 1)], reset=[(0.0, 0), (200e-9, 1)], reads=reads)
    drive = "\n".join([
        f"vlo comp_lo 0 pulse(0 {supply} {TRAIN_START:.6g} {TRAIN_EDGE:.3g} {TRAIN_EDGE:.3g} {TRAIN_WIDTH:.3g} "
        f"{TRAIN_PERIOD:.3g})",
        "vhi comp_hi 0 0",
    ])
    print(f"saturation: {count} pulses in {stop * 1e6:.1f} us", flush=True)
    expected = expected_counts(lo, [], [stimulus.gate0, stimulus.gate1], low_intervals(stimulus.reset), reads)
    failures = 0
    with Session(logic_deck(settings, "logic bench, saturation", drive, stimulus), workdir, "saturation") as spice:
        spice.run(f"tran 1n {stop:.6g}")
        for number, read, want in zip(SATURATION_READS, reads, expected):
            failures += check(f"after {number} pulses", read, channel.read_counts(spice, read), want)
    return failures


# Model cases: charges through the behavioural model, one hit each microsecond.
# Times are from the hit. The thresholds sit near 3.2 and 10.6 ke at the channel's
# gain of about 19 uV/e, so each charge lies far from both. A case with a time
# "inside" changes a gate or the reset then, and checks that comp_lo is high.
MODEL = ROOT / "model" / "hoypix_model.spice"
MODEL_OSDI = ROOT / "build" / "model" / "hoypix_model.osdi"
VTHL = 0.71
VTHH = 0.85
BELOW_E = 1000
INSIDE_E = 6000
ABOVE_E = 20000
HIT_SPACING = 1e-6
FIRST_HIT = 1.005e-6
MODEL_READ = 0.8e-6
# The model's comparator answers about 50 ns after the shaper crosses its threshold,
# so a 6 ke pulse holds comp_lo high from about 75 to 140 ns after the photon.
DURING = 100e-9
MODEL_CASES = [
    ("charge inside the window", {"hits": [(0.0, INSIDE_E)]}),
    ("charge below the window", {"hits": [(0.0, BELOW_E)]}),
    ("charge above the window, comp_hi after comp_lo", {"hits": [(0.0, ABOVE_E)]}),
    ("gate 0 closes during the pulse", {"hits": [(0.0, INSIDE_E)], "gate0": [(DURING, 0), (600e-9, 1)],
                                        "inside": DURING}),
    ("gate 1 opens during the pulse", {"hits": [(0.0, INSIDE_E)], "gate1": [(-300e-9, 0), (DURING, 1)],
                                       "inside": DURING}),
    ("two hits 250 ns apart", {"hits": [(0.0, INSIDE_E), (250e-9, INSIDE_E)]}),
    ("reset during the pulse", {"hits": [(0.0, INSIDE_E)], "reset": [(DURING, DURING + 10e-9)], "inside": DURING}),
    ("count after the reset", {"hits": [(0.0, INSIDE_E)]}),
]


def charge_class(electrons):
    """Which comparators a charge must fire: (lower, upper)."""
    if electrons == BELOW_E:
        return (0, 0)
    if electrons == INSIDE_E:
        return (1, 0)
    if electrons == ABOVE_E:
        return (1, 1)
    raise BenchError(f"no expected outcome for {electrons} e")


def model_stimulus(cases=MODEL_CASES):
    """Hits, gates, resets and reads of the model cases, with each hit's expected comparators."""
    stimulus = Stimulus(gate0=[(0.0, 1)], gate1=[(0.0, 1)], reset=[(0.0, 0), (200e-9, 1)])
    hits = []
    for index, (name, case) in enumerate(cases):
        base = FIRST_HIT + index * HIT_SPACING
        unknown = set(case) - {"hits", "gate0", "gate1", "reset", "inside"}
        if unknown:
            raise BenchError(f"case '{name}' has unknown keys {sorted(unknown)}")
        hits += [(base + time, electrons) for time, electrons in case["hits"]]
        for start, end in case.get("reset", []):
            stimulus.reset += [(base + start, 0), (base + end, 1)]
        for key in ("gate0", "gate1"):
            getattr(stimulus, key).extend((base + time, level) for time, level in case.get(key, []))
        stimulus.reads.append(base + MODEL_READ)
        stimulus.names.append(name)
        if "inside" in case:
            stimulus.inside.append((name, base + case["inside"]))
    return stimulus, hits


def fired(hits, lo, hi):
    """Comparators that fired after each hit, as (lower, upper), from the recorded pulses."""
    outcomes = []
    for index, (time, _) in enumerate(hits):
        end = hits[index + 1][0] if index + 1 < len(hits) else math.inf
        outcomes.append((int(any(time <= rise < end for rise, _ in lo)),
                         int(any(time <= rise < end for rise, _ in hi))))
    return outcomes


def run_model(settings, workdir):
    """Charges through the model into the logic; returns the number of failures."""
    for path in (MODEL, MODEL_OSDI):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing; the model cases cannot run")
    stimulus, hits = model_stimulus()
    supply = settings["vdd"]
    drive = "\n".join([
        ".control",
        f"pre_osdi {MODEL_OSDI}",
        ".endc",
        f".include {MODEL}",
        f".include {ROOT / 'benches' / 'sensor.spice'}",
        f"vdd vdd 0 {supply}",
        "vsen hv 0 5",
        "xsen det in hv 0 sensor ileak=20n",
        "isig 0 det " + channel.pwl(channel.hit_points(hits)),
        "vtp tp_s 0 0",
        "rtp tp_s tp 1k",
        f"vthl vthl_s 0 {VTHL}",
        "rthl vthl_s vthl 1k",
        f"vthh vthh_s 0 {VTHH}",
        "rthh vthh_s vthh 1k",
        "xmodel in tp vthl vthh comp_lo comp_hi vdd 0 hoypix_model",
    ])
    stop = stimulus.reads[-1] + 10e-9
    print(f"model cases: {len(stimulus.names)} cases, {len(hits)} hits in {stop * 1e6:.2f} us", flush=True)
    failures = 0
    with Session(logic_deck(settings, "logic bench, charges through the model", drive, stimulus),
                 workdir, "model") as spice:
        # A finer output step makes ngspice take far smaller steps on the model.
        spice.run(f"tran 1n {stop:.6g}")
        lo, hi = recorded(spice, Path(workdir) / "model_buffers.txt")

        # the model must fire the comparators that each charge asks for
        for (time, electrons), outcome in zip(hits, fired(hits, lo, hi)):
            want = charge_class(electrons)
            if outcome != want:
                failures += 1
                print(f"hit of {electrons} e at {time * 1e6:.3f} us fired comparators {outcome}, "
                      f"the window asks for {want}, FAILED", flush=True)

        # the gate and reset changes must fall within a pulse, or their cases test nothing
        for name, time in stimulus.inside:
            if not any(rise < time < fall for rise, fall in lo):
                failures += 1
                print(f"{name}: comp_lo is low at {time * 1e6:.3f} us, when the case changes its input, FAILED",
                      flush=True)

        # the counts must follow the rule on the pulses as the logic saw them
        expected = expected_counts(lo, hi, [stimulus.gate0, stimulus.gate1], low_intervals(stimulus.reset),
                                   stimulus.reads)
        for name, read, want in zip(stimulus.names, stimulus.reads, expected):
            failures += check(name, read, channel.read_counts(spice, read), want)
    return failures


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    failures = run_direct(settings, workdir)
    failures += run_saturation(settings, workdir)
    failures += run_model(settings, workdir)
    print(f"failures = {failures}")


if __name__ == "__main__":
    run_bench(main, "logic_bench")
