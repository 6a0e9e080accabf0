"""Power-up bench: the channel must count a hit after its supply ramps up from 0 V."""

from pathlib import Path

from . import channel
from .spice import Session, compose, corner, run_bench
from .thresholds import calibrate

RAMP = 10e-6
RESET_UNTIL = 15e-6
HIT_AT = 40e-6
READ_AT = 45e-6
HIT_E = 6000


def body(supply, vthl, vthh):
    bits = []
    for name in ("tl", "th"):
        for bit in range(4):
            level = "vdd" if bit == 3 else "0"
            bits.append(f"r{name}{bit} {level} {name}{bit} 1k")
    return "\n".join([
        f"vdd vdd 0 pwl(0 0 {RAMP:.6g} {supply})",
        f"vddd vddd 0 pwl(0 0 {RAMP:.6g} {supply})",
        # The leakage is a plain current source here, since the sensor's noisy leakage
        # device sits behind a 1 s gate filter and would start long after the supply.
        "isen 0 det {ileak}",
        "csen det 0 200f",
        "rbump det in 2",
        "isig 0 det " + channel.pwl(channel.hit_points([(HIT_AT, HIT_E)])),
        "rtp tp 0 1k",
        f"vthl vthl_s 0 pwl(0 0 {RAMP:.6g} {vthl:.6f})",
        "rthl vthl_s vthl 1k",
        f"vthh vthh_s 0 pwl(0 0 {RAMP:.6g} {vthh:.6f})",
        "rthh vthh_s vthh 1k",
        *bits,
        "xafe in tp vthl vthh tl0 tl1 tl2 tl3 th0 th1 th2 th3 comp_lo comp_hi vdd 0 hoypix_afe",
        channel.buffers(),
        channel.STEP_CONTROL,
    ])


def sources(supply):
    """Reset and both gates, released after the ramp."""
    gate = channel.pwl([(0, 0), (RESET_UNTIL, 0), (RESET_UNTIL + 1e-9, supply)])
    return "\n".join([f"vrst rst_s 0 {gate}", f"vgate0 gate0_s 0 {gate}", f"vgate1 gate1_s 0 {gate}"])


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    print(f"power-up bench at {settings['corner']}: calibrating at 1.8 V and 27 C")
    vthl, vthh = calibrate(settings, workdir)
    print(f"vthl_v = {vthl:.5f}")
    print(f"ramping to {settings['vdd']} V, one {HIT_E / 1000:g} ke hit at {HIT_AT * 1e6:g} us")
    deck = compose(settings, body(settings["vdd"], vthl, vthh))
    with Session(deck, workdir, "powerup") as spice:
        spice.run(channel.transient(2e-9, READ_AT, start_up=True))
        baseline = spice.measure(f"meas tran baseline avg v(xafe.shp) from={HIT_AT - 5e-6:.6g} to={HIT_AT:.6g}")
        counts = channel.replay(spice, workdir, "powerup_logic", settings["vdd"], sources(settings["vdd"]),
                                [READ_AT - 1e-9], READ_AT)[0]
    print(f"shaper baseline before the hit {baseline:.4f} V")
    print(f"counted = {counts[0]}")
    print(f"counted = {counts[1]}")


if __name__ == "__main__":
    run_bench(main, "power-up bench")
