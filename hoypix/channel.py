"""Channel stimulus shared by the command benches."""

from .measure import counts_from_bits, pulse_current
from .spice import ROOT

BENCHES = ROOT / "benches"
HIT_WIDTH = 10e-9
EDGE = 1e-9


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
    ])


def logic(supply="{vdd}"):
    """Buffers, clock and the co-simulated logic on the vddd rail.

    The caller supplies vddd and the sources rst_s, gate0_s and gate1_s.
    """
    counts = " ".join(f"c0_{bit}" for bit in range(12)) + " " + " ".join(f"c1_{bit}" for bit in range(12))
    return "\n".join([
        f".include {BENCHES / 'logic_side.spice'}",
        f".include {ROOT / 'build' / 'logic' / 'sky130_fd_sc_hd__buf_1.spice'}",
        include(BENCHES / "logic_cosim.spice"),
        "xside comp_lo comp_hi lo_d hi_d vddd 0 logic_side",
        f"vclk clk_s 0 pulse(0 {supply} 10n 1n 1n 9n 20n)",
        "rclk clk_s clk 1k",
        "cclk clk 0 2f",
        "rrst rst_s rst_n 1k",
        "rgate0 gate0_s gate0 1k",
        "rgate1 gate1_s gate1 1k",
        f"xlogic lo_d hi_d clk rst_n gate0 gate1 {counts} vddd 0 logic_cosim",
    ])


def read_counts(spice, time):
    """Both counters at a time of the last transient, from their dac_bridge levels."""
    counts = []
    for counter in (0, 1):
        bits = [spice.measure(f"meas tran b{counter}_{bit} find v(c{counter}_{bit}) at={time:.6g}") for bit in range(12)]
        counts.append(counts_from_bits(bits))
    return tuple(counts)
