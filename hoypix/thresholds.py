"""Threshold searches on the test-pulse input."""

from . import channel
from .measure import ELECTRON, FalsePosition
from .spice import Session, compose

LOWER_E = 1400
UPPER_E = 12000
CTP = 2e-15 * (2 + 0.15) ** 2
SIDES = ("lo", "hi")
THRESHOLD_SOURCES = {"lo": "vthl", "hi": "vthh"}
OUTPUTS = {"lo": "comp_lo", "hi": "comp_hi"}

# Each transient carries one hit for each comparator, the small one first.
# The small hit's tail adds about 1 % of its peak under the large one, the same in every
# search, so it leaves differences between thresholds as they are.
PULSE_AT = {"lo": 30e-9, "hi": 230e-9}
WINDOW_END = {"lo": 220e-9, "hi": 430e-9}
WINDOW = "tran 2n 430n 0 2n"

# Search settings: charge in electrons, threshold voltage in volts
CHARGE_TOLERANCE = 20
VOLTAGE_TOLERANCE = 0.2e-3
PROXY_TOLERANCE = 0.01
SATURATION = 0.4

# A trim unit is 0.742 mV at the comparator input, and one code moves two units.
CODE_STEP_V = 1.485e-3


def test_pulse_volts(electrons):
    """Step on the test-pulse input that injects the given charge through the nominal Ctp."""
    return electrons * ELECTRON / CTP


def bench_body(vthl, vthh, codes=None):
    codes = codes or {"lo": 8, "hi": 8}
    return "\n".join([
        channel.front_end(vthl, vthh, codes["lo"], codes["hi"]).replace("vtp tp_s 0 0", "vtp tp_s 0 pwl(0 0 1 0)"),
        "isig 0 det pwl(0 0 1 0)",
        "cload_lo comp_lo 0 2f",
        "cload_hi comp_hi 0 2f",
        # The lower comparator's hysteresis makes it bistable near its threshold, and
        # the operating point can fail there unless it starts from the resting state.
        ".nodeset v(comp_lo)=0 v(comp_hi)=0",
        ".csparam supply={vdd}",
    ])


class Search:
    """One ngspice session that finds both comparators' thresholds in the same transients.

    Charges come from the test pulse, as in a production trim, or with
    sensor=True from the sensor itself, as in an energy calibration. The test
    pulse counts electrons through the nominal Ctp, so its charge is off by
    the capacitor corner, while the sensor charge is exact.

    A comparator's threshold is where the lowest level of its output-stage
    input (node gain) falls through half the supply. That level is smooth in
    the charge, so a regula falsi needs a few transients where a bisection on
    the output would need ten.
    """

    def __init__(self, settings, workdir, name, vthl=0.71, vthh=1.15, overrides="", sensor=False):
        self.settings = settings
        self.workdir = workdir
        self.name = name
        self.overrides = overrides
        self.sensor = sensor
        self.transients = 0
        self.sessions = 0
        self.volts = {"lo": vthl, "hi": vthh}
        self.codes = {"lo": 8, "hi": 8}
        self.temperature = None
        self.spice = None
        self.nodesets = None
        self.restart()

    def restart(self):
        """Load the deck again with the present codes, thresholds and temperature.

        Each session starts its transients from nodesets of its own operating point.
        A new code or temperature moves that point, and from stale nodesets the
        bandgap and the comparators needed gmin stepping, about 30 s a transient.
        """
        if self.spice:
            self.spice.close()
        overrides = self.overrides
        if self.temperature is not None:
            overrides += f"\n.temp {self.temperature}"
        self.sessions += 1
        deck = compose(self.settings, bench_body(self.volts["lo"], self.volts["hi"], self.codes), overrides)
        self.spice = Session(deck, self.workdir, f"{self.name}_{self.sessions}", nodesets=self.nodesets or True)
        self.nodesets = self.spice.nodesets
        self.stale = False

    def close(self):
        if self.spice:
            self.spice.close()

    def __enter__(self):
        return self

    def __exit__(self, *args):
        self.close()

    def set_code(self, side, code, supply):
        if code != self.codes[side]:
            self.codes[side] = code
            self.stale = True

    def set_threshold(self, side, volts):
        self.volts[side] = volts
        self.spice.command(f"alter {THRESHOLD_SOURCES[side]} dc={volts:.6f}")

    def set_temperature(self, celsius):
        if celsius != self.temperature:
            self.temperature = celsius
            self.stale = True

    def pulses(self, charges):
        """One transient with a hit of charges[side] electrons in each side's window."""
        if self.stale:
            self.restart()
        self.last_charges = dict(charges)
        if self.sensor:
            hits = [(PULSE_AT[side], charges[side]) for side in SIDES]
            points = channel.pwl(channel.hit_points(hits))
            self.spice.command(f"alter @isig[pwl] = [ {points[4:-1]} ]")
        else:
            low = test_pulse_volts(charges["lo"])
            high = low + test_pulse_volts(charges["hi"])
            start, second = PULSE_AT["lo"], PULSE_AT["hi"]
            self.spice.command(
                f"alter @vtp[pwl] = [ 0 0 {start:.6g} 0 {start + 1e-9:.6g} {low:.6f} "
                f"{second:.6g} {low:.6f} {second + 1e-9:.6g} {high:.6f} ]")
        self.spice.run(WINDOW)
        self.transients += 1

    def window(self, side):
        return f"from={PULSE_AT[side]:.6g} to={WINDOW_END[side]:.6g}"

    def proxies(self, supply):
        """Lowest level of each comparator's node gain above half the supply, from the last transient."""
        values = {}
        for side in SIDES:
            lowest = self.spice.measure(f"meas tran low_{side} min v(xafe.xcomp_{side}.gain) {self.window(side)}")
            values[side] = lowest - 0.5 * supply
        return values

    def peaks(self):
        """Shaper baseline and each window's shaper peak, from the last transient."""
        base = self.spice.measure(f"meas tran base avg v(xafe.shp) from=20n to={PULSE_AT['lo']:.6g}")
        tops = {side: self.spice.measure(f"meas tran top_{side} max v(xafe.shp) {self.window(side)}") for side in SIDES}
        return base, tops

    def set_static_thresholds(self, charges):
        """Put each threshold at the shaper's static peak for charges[side]; returns volts, gain and baseline."""
        for side in SIDES:
            self.set_threshold(side, 1.5)
        self.pulses(charges)
        base, tops = self.peaks()
        gain = {side: (tops[side] - base) / charges[side] for side in SIDES}
        volts = {side: base + gain[side] * charges[side] for side in SIDES}
        for side in SIDES:
            self.set_threshold(side, volts[side])
        print(f"shaper baseline {base:.4f} V, {gain['lo'] * 1e6:.2f} and {gain['hi'] * 1e6:.2f} uV/e")
        return volts, gain, base

    def baseline(self):
        """Shaper baseline from a short transient that ends before the first hit."""
        if self.stale:
            self.restart()
        self.spice.run(f"tran 1n {PULSE_AT['lo']:.6g} 0 1n")
        return self.spice.measure(f"meas tran base avg v(xafe.shp) from=20n to={PULSE_AT['lo'] - 1e-9:.6g}")

    def fired(self, supply):
        """Whether each comparator's output crossed half the supply in its window."""
        return {side: self.spice.measure(f"meas tran out_{side} max v({OUTPUTS[side]}) {self.window(side)}") > 0.5 * supply
                for side in SIDES}

    def charges(self, guesses, supply, step=150.0, tolerance=CHARGE_TOLERANCE):
        """Charge at which each comparator just fires, both searched in the same transients."""
        searches = {side: FalsePosition(guesses[side], step, tolerance, PROXY_TOLERANCE, falling=True,
                                          saturation=SATURATION * supply)
                    for side in SIDES}
        charges = dict(guesses)
        while not all(search.done for search in searches.values()):
            for side, search in searches.items():
                if not search.done:
                    if search.next() < 0:
                        raise ValueError(f"the {side} comparator fires without a hit, so its threshold is out of reach")
                    charges[side] = max(search.next(), 50.0)
            self.pulses(charges)
            values = self.proxies(supply)
            for side, search in searches.items():
                if not search.done:
                    search.feed(values[side])
        return {side: search.result for side, search in searches.items()}

    def voltages(self, charges, supply):
        """Threshold voltages at which the given charges just fire each comparator."""
        for side in SIDES:
            self.set_threshold(side, 1.5)
        self.pulses(charges)
        base, tops = self.peaks()

        # The comparator fires on a pulse that rises about a fifth above its threshold.
        searches = {side: FalsePosition(tops[side] - 0.2 * (tops[side] - base), 4e-3, VOLTAGE_TOLERANCE,
                                        PROXY_TOLERANCE, falling=False, saturation=SATURATION * supply)
                    for side in SIDES}
        while not all(search.done for search in searches.values()):
            for side, search in searches.items():
                if not search.done:
                    self.set_threshold(side, search.next())
            self.pulses(charges)
            values = self.proxies(supply)
            for side, search in searches.items():
                if not search.done:
                    search.feed(values[side])
        found = {side: search.result for side, search in searches.items()}
        for side in SIDES:
            self.set_threshold(side, found[side])
        return found


def calibrate(settings, workdir, name="calibration", overrides=""):
    """Threshold voltages that put the window at 1.4 and 12 ke at 1.8 V and 27 C, code 8.

    The charge comes from the sensor, as a detector's energy calibration with
    known photon energies does.
    """
    with Search(settings, workdir, name, overrides=".param vdd=1.8\n.temp 27\n" + overrides, sensor=True) as search:
        found = search.voltages({"lo": LOWER_E, "hi": UPPER_E}, 1.8)
        print(f"calibration: {search.transients} transients")
    return found["lo"], found["hi"]
