"""Threshold searches on the test-pulse input."""

from . import channel
from .measure import ELECTRON, bisect_threshold
from .spice import Session, compose

LOWER_E = 1400
UPPER_E = 12000
CTP = 2e-15 * (1.43 + 0.15) ** 2
PULSE_AT = 100e-9
WINDOW = "tran 0.25n 400n"
CODE_SOURCES = {"lo": "vtl", "hi": "vth"}
OUTPUTS = {"lo": "comp_lo", "hi": "comp_hi"}


def test_pulse_volts(electrons):
    """Step on the test-pulse input that injects the given charge through the nominal Ctp."""
    return electrons * ELECTRON / CTP


def bench_body(vthl, vthh):
    return "\n".join([
        channel.front_end(vthl, vthh).replace("vtp tp_s 0 0", "vtp tp_s 0 pwl(0 0 1 0)"),
        "isig 0 det pwl(0 0 1 0)",
        "cload_lo comp_lo 0 2f",
        "cload_hi comp_hi 0 2f",
        ".csparam supply={vdd}",
    ])


class Search:
    """One ngspice session that finds comparator thresholds in electrons.

    Charges come from the test pulse, as in a production trim, or with
    sensor=True from the sensor itself, as in an energy calibration. The test
    pulse counts electrons through the nominal Ctp, so its charge is off by
    the capacitor corner, while the sensor charge is exact.
    """

    def __init__(self, settings, workdir, name, vthl=0.71, vthh=1.15, overrides="", sensor=False):
        self.sensor = sensor
        self.spice = Session(compose(settings, bench_body(vthl, vthh), overrides), workdir, name)

    def close(self):
        self.spice.close()

    def __enter__(self):
        return self

    def __exit__(self, *args):
        self.close()

    def set_code(self, side, code, supply):
        for bit in range(4):
            level = supply if code >> bit & 1 else 0
            self.spice.command(f"alter {CODE_SOURCES[side]}{bit} dc={level}")

    def set_threshold(self, side, volts):
        self.spice.command(f"alter vth{'l' if side == 'lo' else 'h'} dc={volts:.6f}")

    def set_temperature(self, celsius):
        self.spice.command(f"option temp={celsius}")

    def pulse(self, electrons):
        if self.sensor:
            points = channel.pwl(channel.hit_points([(PULSE_AT, electrons)]))
            self.spice.command(f"alter @isig[pwl] = [ {points[4:-1]} ]")
        else:
            volts = test_pulse_volts(electrons)
            self.spice.command(f"alter @vtp[pwl] = [ 0 0 {PULSE_AT:.6g} 0 {PULSE_AT + 1e-9:.6g} {volts:.6f} ]")
        self.spice.run(WINDOW)

    def peak(self, electrons):
        """Shaper peak above the baseline for a test pulse."""
        self.pulse(electrons)
        base = self.spice.measure(f"meas tran base avg v(xafe.shp) from=20n to={PULSE_AT:.6g}")
        top = self.spice.measure(f"meas tran top max v(xafe.shp) from={PULSE_AT:.6g} to=400n")
        return base, top

    def fires(self, side, electrons, supply):
        self.pulse(electrons)
        top = self.spice.measure(f"meas tran top max v({OUTPUTS[side]}) from={PULSE_AT:.6g} to=400n")
        return top > 0.5 * supply

    def charge(self, side, supply, low, high, resolution=15):
        """Smallest test-pulse charge that fires the comparator."""
        return bisect_threshold(lambda electrons: self.fires(side, electrons, supply), low, high, resolution)

    def voltage(self, side, electrons, supply, resolution=0.5e-3):
        """Threshold voltage at which the given charge just fires the comparator."""
        base, top = self.peak(electrons)

        def fires(negative_volts):
            self.set_threshold(side, -negative_volts)
            return self.fires(side, electrons, supply)

        # A higher threshold voltage fires less, so the search runs on its negative.
        return -bisect_threshold(fires, -(top + 0.05), -(top - 0.1), resolution)


def calibrate(settings, workdir, name="calibration", overrides=""):
    """Threshold voltages that put the window at 1.4 and 12 ke at 1.8 V and 27 C, code 8.

    The charge comes from the sensor, as a detector's energy calibration with
    known photon energies does.
    """
    with Search(settings, workdir, name, overrides=".param vdd=1.8\n.temp 27\n" + overrides, sensor=True) as search:
        vthl = search.voltage("lo", LOWER_E, 1.8)
        search.set_threshold("lo", vthl)
        vthh = search.voltage("hi", UPPER_E, 1.8)
    return vthl, vthh
