"""Channel stimulus shared by the command benches."""

from pathlib import Path

from .edges import read_columns
from .measure import counts_from_bits, pulse_current
from .spice import ROOT, Session

BENCHES = ROOT / "benches"
HIT_WIDTH = 10e-9
EDGE = 1e-9

# step control of the long chain transients
# A 1 ns step limit spent most of a run in the idle 2 us between hits. Steps of up to 20 ns
# with trtol tightened tenfold kept every comparator edge of the window bench at tt and
# 10 nA within 2.5 ns of the 1 ns run. Gear replaces the trapezoidal rule, whose step
# collapsed on the 15 ke and 6 ke pile-up at ss_cold.
STEP_CONTROL = ".option trtol=0.1 method=gear"
MAX_STEP = 20e-9


def transient(step, stop, start_up=False):
    """Transient command for a chain deck that carries STEP_CONTROL."""
    return f"tran {step:.6g} {stop:.6g} 0 {MAX_STEP:.6g}" + (" uic" if start_up else "")


def include(path):
    """Text of a bench file with $ROOT filled in, for decks written outside the project."""
    return path.read_text().replace("$ROOT", str(ROOT))


def pwl(points):
    """PWL source text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def hit_points(hits):
    """Sensor current steps for a list of (time, electrons)."""
    points = [(0.0, 0.0)]
    for start, electrons in hits:
        current = pulse_current(electrons, HIT_WIDTH)
        points += [(start, 0.0), (start + 0.1e-9, current),
                   (start + HIT_WIDTH, current), (start + HIT_WIDTH + 0.1e-9, 0.0)]
    return points


def level_points(changes, initial, supply):
    """Logic level steps for a list of (time, 0 or 1)."""
    points = [(0.0, initial * supply)]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, level * supply), (time + EDGE, new * supply)]
            level = new
    return points


def front_end(vthl, vthh, code_lo=8, code_hi=8, supply="{vdd}"):
    """Sensor, analog top, thresholds and trim codes; the sensor current comes from isig."""
    bits = []
    for name, code in (("tl", code_lo), ("th", code_hi)):
        for bit in range(4):
            level = supply if code >> bit & 1 else "0"
            bits.append(f"v{name}{bit} {name}{bit}_s 0 {level}\nr{name}{bit} {name}{bit}_s {name}{bit} 1k")
    return "\n".join([
        f".include {BENCHES / 'sensor.spice'}",
        "vdd vdd 0 {vdd}",
        "vsen hv 0 5",
        "xsen det in hv 0 sensor ileak={ileak}",
        "vtp tp_s 0 0",
        "rtp tp_s tp 1k",
        f"vthl vthl_s 0 {vthl:.6f}",
        "rthl vthl_s vthl 1k",
        f"vthh vthh_s 0 {vthh:.6f}",
        "rthh vthh_s vthh 1k",
        *bits,
        "xafe in tp vthl vthh tl0 tl1 tl2 tl3 th0 th1 th2 th3 comp_lo comp_hi vdd 0 hoypix_afe",
        # The lower comparator's hysteresis gives the operating point two solutions near
        # its threshold, and gmin stepping can fail between them. Start both outputs low.
        ".nodeset v(comp_lo)=0 v(comp_hi)=0",
    ])


def buffers():
    """Logic-side buffers on vddd, which the caller supplies; their outputs are lo_d and hi_d."""
    return "\n".join([
        f".include {BENCHES / 'logic_side.spice'}",
        f".include {ROOT / 'build' / 'logic' / 'sky130_fd_sc_hd__buf_1.spice'}",
        "xside comp_lo comp_hi lo_d hi_d vddd 0 logic_side",
        ".save v(lo_d) v(hi_d) v(comp_lo) v(comp_hi) v(xafe.shp)",
    ])


def logic(supply="{vdd}"):
    """Clock, input resistors and the co-simulated logic, fed from lo_d and hi_d.

    The caller supplies the sources rst_s, gate0_s and gate1_s.
    """
    counts = " ".join(f"c0_{bit}" for bit in range(12)) + " " + " ".join(f"c1_{bit}" for bit in range(12))
    return "\n".join([
        include(BENCHES / "logic_cosim.spice"),
        f"vclk clk_s 0 pulse(0 {supply} 10n 1n 1n 39n 80n)",
        "rclk clk_s clk 1k",
        "cclk clk 0 2f",
        "rrst rst_s rst_n 1k",
        "rgate0 gate0_s gate0 1k",
        "rgate1 gate1_s gate1 1k",
        f"xlogic lo_d hi_d clk rst_n gate0 gate1 {counts} vddd 0 logic_cosim",
    ])


def replay(spice, workdir, name, supply, sources, reads, stop):
    """Counts at each read time, from the logic driven by the buffer outputs of the last transient.

    The logic never acts back on the analog chain, so it runs in a second, small
    ngspice deck on the recorded outputs of the logic-side buffers. In one deck
    with the chain, XSPICE's event nodes raised the Newton iterations per time
    point about fourfold and the window bench took over ten CPU-minutes.
    """
    path = Path(workdir) / f"{name}_buffers.txt"
    spice.command(f"wrdata {path} v(lo_d) v(hi_d)")
    columns = read_columns(path, 4)
    body = "\n".join([
        f"* {name}: logic on the recorded buffer outputs",
        f"vlo lo_d 0 {pwl(thin(columns[0], columns[1]))}",
        f"vhi hi_d 0 {pwl(thin(columns[2], columns[3]))}",
        f"vddd vddd 0 {supply}",
        sources,
        logic(supply),
        ".end",
    ])
    with Session(body + "\n", workdir, name) as logic_spice:
        logic_spice.run(f"tran 0.5n {stop:.6g}")
        return [read_counts(logic_spice, time) for time in reads]


def thin(times, values, tolerance=5e-3):
    """(time, value) points of a trace, dropping those that lie within tolerance of their neighbours' level.

    A logic trace is flat between edges, so only the points at the start and end of
    each edge and each ramp step are kept.
    """
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a trace needs matching time and value lists")
    kept = [(times[0], values[0])]
    for k in range(1, len(values)):
        if abs(values[k] - kept[-1][1]) > tolerance:
            if kept[-1][0] != times[k - 1]:
                kept.append((times[k - 1], values[k - 1]))
            kept.append((times[k], values[k]))
    if kept[-1][0] != times[-1]:
        kept.append((times[-1], values[-1]))
    return kept


def read_counts(spice, time):
    """Both counters at a time of the last transient, from their dac_bridge levels."""
    counts = []
    for counter in (0, 1):
        bits = [spice.measure(f"meas tran b{counter}_{bit} find v(c{counter}_{bit}) at={time:.6g}") for bit in range(12)]
        counts.append(counts_from_bits(bits))
    return tuple(counts)
