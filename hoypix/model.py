"""Model bench: block fits, then the model against the transistor chain."""

import math
import subprocess
from pathlib import Path

import numpy as np

from . import channel, modelfit
from .edges import read_columns
from .measure import ELECTRON, pulse_current
from .spice import ROOT, Session, SpiceError, compose, corner, run_bench
from .thresholds import calibrate

OSDI = ROOT / "build" / "model" / "hoypix_model.osdi"
MODEL = ROOT / "model" / "hoypix_model.spice"
SENSOR = ROOT / "benches" / "sensor.spice"

HIT_WIDTH = 10e-9
EDGE = 0.1e-9
SETTLE = 0.12e-6
CHARGES = (2000, 6000, 12000)
FIT_CHARGE = 6000
# The held step that the holder must return is kept small, so its pole-zero tail
# stays within the holder's linear range at every corner.
HOLD_CHARGE = 1000
# The output stage needs about 0.3 V below the supply, a design value.
HEADROOM = 0.3
# Hits come far enough apart that each starts from a settled baseline. At 0.4 us the
# model's undershoot was still recovering and added 3 % to its 6 and 12 ke peaks.
SPACING = 1e-6
PEAK_WINDOW = 300e-9
AMPLIFIER_WINDOW = 170e-9
HOLD_WINDOW = 0.6e-6
RECOVERY_FROM = 200e-9
# The holder's transconductor saturates a few tens of mV from balance; this
# width is a design value, and only its rate is fitted.
HOLD_WIDTH = 40e-3
QUIET = 1.5
LOAD = "2f"
# transistor runs: Gear with the channel benches' step control, steps of at most 2 ns
FIT_STEP = 2e-9
# A finer output step than this makes ngspice take far smaller internal steps on the model.
MODEL_STEP = 1e-9
# The comparators' regenerative decision is stiff, and the trapezoidal rule rang on
# it with steps of picoseconds for microseconds at a time; Gear does not.
GEAR = ".option method=gear"

# comparator step for the delay, then ramps through each threshold at 0.35 mV/ns
RAMP_LOW = 0.60
RAMP_HIGH = 0.95
STEP_AT = 20e-9
STEP_BACK = 220e-9
RAMP_AT = 450e-9
RAMP_SLOPE = 0.35e6
# the ramps reach this far below and above each threshold, the trim reach and the
# lower comparator's hysteresis included
BELOW = 0.05
ABOVE = 0.03
GAP = 50e-9
LOWER_VTH = 0.678
UPPER_VTH = 0.89

# Output follower from the shaper output's admittance: its conductance at 10 MHz, above
# the holder and near the pulse, with a dc current pushed in and pulled out, and the
# node capacitance at 100 MHz, where the follower's conductance is a small part.
PUSH = 0.1e-6
CONDUCTANCE_AT = 10e6
CAPACITANCE_AT = 100e6

# Comparator input capacitance at 10 MHz over the shaper output's range. Neither
# comparator takes hysteresis here, because a pulse peaks before its comparator decides.
INPUT_FROM = 0.45
INPUT_TO = 1.0
INPUT_STEP = 0.04
INPUT_AT = 10e6


def hits(charges, first=SETTLE, spacing=SPACING):
    """(start, electrons) of each hit."""
    return [(first + k * spacing, electrons) for k, electrons in enumerate(charges)]


def current_pwl(hit_list):
    """Sensor current source text for a list of hits, overlapping ones added together."""
    shapes = []
    for start, electrons in hit_list:
        current = pulse_current(electrons, HIT_WIDTH)
        shapes.append(([start, start + EDGE, start + HIT_WIDTH, start + HIT_WIDTH + EDGE], [0.0, current, current, 0.0]))
    times = sorted({time for corners, _ in shapes for time in corners})
    points = ["0 0"]
    for time in times:
        total = sum(float(np.interp(time, corners, levels, left=0.0, right=0.0)) for corners, levels in shapes
                    if corners[0] <= time <= corners[-1])
        points.append(f"{time:.12g} {total:.6g}")
    return "isig 0 det pwl(" + " ".join(points) + ")"


def bias_lines():
    return ["vdd vdd 0 {vdd}",
            "xbias vbl vfb vshin ib_csa ib_shp ib_bl ib_clo ib_chi itr_lo itr_hi vdd 0 bias"]


def sensor_lines(hit_list):
    return [f".include {SENSOR}", "vsen hv 0 5", "xsen det in hv 0 sensor ileak={ileak}", current_pwl(hit_list)]


def transient(settings, workdir, name, body, analysis, vectors, then=None):
    """Run one transient of a transistor deck and return its saved vectors as columns.

    then, when given, runs on the same session afterwards and its result is returned too.
    """
    path = Path(workdir) / f"{name}.txt"
    body = "\n".join([body, channel.STEP_CONTROL])
    with Session(compose(settings, body), workdir, name, nodesets=True) as spice:
        spice.command("save " + " ".join(vectors))
        spice.run(analysis)
        spice.command(f"wrdata {path} " + " ".join(vectors))
        extra = then(spice) if then else None
    columns = read_columns(path, 2 * len(vectors))
    result = np.asarray(columns[0]), [np.asarray(columns[2 * k + 1]) for k in range(len(vectors))]
    return (*result, extra) if then else result


def before(times, values, stop, span=0.1e-6):
    """Mean level in the span that ends at stop."""
    inside = (times > stop - span) & (times < stop)
    if not np.any(inside):
        raise ValueError("no points before the first hit")
    return float(np.mean(values[inside]))


# amplifier loaded by the shaper, holder and wiring that follow it
def amplifier(settings, workdir):
    hit_list = hits([FIT_CHARGE])
    body = "\n".join([
        *bias_lines(), *sensor_lines(hit_list), "vtp tp 0 0",
        "xcsa in core core cout tp vfb ib_csa vdd 0 csa",
        "xshaper cout sin amp amp shp vfb vshin ib_shp vdd 0 shaper",
        "xbaseline shp vbl sin ib_bl vdd 0 baseline",
        "xwires in cout sin shp 0 core_wires",
        "cwvfb vfb 0 20f",
        "cwbias ib_csa 0 10f",
    ])
    start = hit_list[0][0]
    times, (cout,) = transient(settings, workdir, "amplifier", body, f"tran 0.05n {start + AMPLIFIER_WINDOW:.6g} 0 {FIT_STEP:.6g}", ["v(cout)"])
    level = before(times, cout, start, span=0.1e-6)
    window = times >= start - 20e-9
    shifted = times[window] - times[window][0]
    current = np.where((times[window] >= start) & (times[window] < start + HIT_WIDTH),
                       pulse_current(FIT_CHARGE, HIT_WIDTH), 0.0)
    fit = modelfit.fit_amplifier(shifted, current, level - cout[window])
    fit["trace"] = (times, cout)
    return fit


def replay(times, cout, start, stop, hold_at, step):
    """PWL points of the amplifier's recorded output, then a held step for the holder."""
    inside = (times >= start - 20e-9) & (times <= stop)
    picked = [(0.0, cout[inside][0])] + list(zip(times[inside][::4], cout[inside][::4]))
    level = cout[inside][-1]
    picked += [(hold_at, level), (hold_at + 1e-9, level - step)]
    return " ".join(f"{time:.9g} {value:.7f}" for time, value in picked)


# shaper with holder, comparators as its load, driven by the amplifier's recorded output
def shaper(settings, workdir, amplifier_fit, step):
    times, cout = amplifier_fit["trace"]
    start = SETTLE
    hold_at = start + AMPLIFIER_WINDOW + 50e-9
    body = "\n".join([
        *bias_lines(),
        f"vcin cin_s 0 pwl({replay(times, cout, start, start + AMPLIFIER_WINDOW, hold_at, step)})",
        "rcin cin_s cout 1k",
        "xshaper cout sin amp amp shp vfb vshin ib_shp vdd 0 shaper",
        "xbaseline shp vbl sin ib_bl vdd 0 baseline",
        "xwires 0 cout sin shp 0 core_wires",
        "cwvfb vfb 0 20f",
        f"vquiet quiet 0 {QUIET}",
        "xlo shp quiet 0 0 0 vdd vdd ib_clo itr_lo lo vdd 0 comparator",
        "xhi shp quiet 0 0 0 vdd 0 ib_chi itr_hi hi vdd 0 comparator",
        f"clo lo 0 {LOAD}",
        f"chi hi 0 {LOAD}",
        "ishp 0 shp dc 0 ac 1",
    ])
    stop = hold_at + HOLD_WINDOW
    times, (amp, shp), follower = transient(
        settings, workdir, "shaper", body, f"tran 0.1n {stop:.6g} 0 {FIT_STEP:.6g}", ["v(amp)", "v(shp)"],
        then=lambda spice: output_admittance(spice, workdir))
    baseline = before(times, shp, start, span=0.1e-6)
    gate = before(times, amp, start, span=0.1e-6)

    # The poles and zero are fitted at the follower's gate, which the comparators do not
    # load. Fit up to the fall to a tenth of the peak, before the holder and the slow
    # ringing of the shaper input take over the tail.
    top, when = modelfit.peak(times, amp, start, start + AMPLIFIER_WINDOW)
    replayed = times < hold_at
    try:
        end = modelfit.crossing(times[replayed], amp[replayed], gate + 0.1 * (top - gate), rising=False, after=when)
    except ValueError:
        # a slow shaper may not fall that far before the held step
        end = hold_at - 10e-9

    # The poles are fitted to the model amplifier's response to the same hit rather than
    # to the recorded drive. The amplifier's fit alone is a few percent off its output,
    # and fitted this way the two together give the follower's gate its recorded shape.
    grid = np.arange(start - 20e-9, end, modelfit.STEP)
    current = np.where((grid >= start) & (grid < start + HIT_WIDTH), pulse_current(FIT_CHARGE, HIT_WIDTH), 0.0)
    drive = modelfit.amplifier_response(current, amplifier_fit["gain_csa"], amplifier_fit["tau_rise"],
                                        amplifier_fit["tau_input"], amplifier_fit["tau_fall"])
    fit = modelfit.fit_shaper(grid - grid[0], drive, np.interp(grid, times, amp) - gate)
    fit.update(follower)

    # The holder returns the held step's pole-zero tail; its recovery sets the rate.
    recovery = (times >= hold_at + RECOVERY_FROM) & (times <= stop)
    fit["hold_width"] = HOLD_WIDTH
    fit["hold_rate"] = HOLD_WIDTH / modelfit.decay_time(times[recovery], shp[recovery] - baseline)
    fit["vbl"] = baseline
    return fit


def ac_row(path, frequency, columns):
    """The single row of an ac run's wrdata file at one frequency."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != columns:
        raise ValueError(f"{Path(path).name}: expected one row of {columns} columns from the ac run at {frequency:.3g} Hz")
    values = [float(field) for field in rows[0]]
    if not all(math.isfinite(value) for value in values) or not math.isclose(values[0], frequency, rel_tol=1e-6):
        raise ValueError(f"{Path(path).name}: the ac row at {frequency:.3g} Hz is garbled")
    return values


def output_admittance(spice, workdir):
    """Follower bias, slope and output node capacitance from ac runs at the shaper output."""
    path = Path(workdir) / "shaper_ac.txt"

    def admittance(frequency):
        spice.run(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        spice.command(f"wrdata {path} v(shp)")
        _, real, imaginary = ac_row(path, frequency, 3)
        return 1 / complex(real, imaginary)

    conductances = []
    for pushed in (-PUSH, 0.0, PUSH):
        spice.command(f"alter ishp dc = {pushed:.6g}")
        conductances.append(admittance(CONDUCTANCE_AT).real)
    spice.command("alter ishp dc = 0")
    capacitance = admittance(CAPACITANCE_AT).imag / (2 * math.pi * CAPACITANCE_AT)
    bias, slope = modelfit.follower_bias(PUSH, conductances)
    if capacitance <= 0:
        raise ValueError("the shaper output's capacitance is not positive")
    return {"follower_bias": bias, "follower_slope": slope, "out_cap": capacitance}


# lower comparator at its threshold and upper one far below it, the same input on each
def input_capacitance(settings, workdir):
    body = "\n".join([
        *bias_lines(),
        "vinlo inlo 0 dc 0.65 ac 1",
        "vinhi inhi 0 dc 0.65 ac 1",
        f"vthl vthl 0 {LOWER_VTH}",
        f"vquiet quiet 0 {QUIET}",
        "xlo inlo vthl 0 0 0 vdd 0 ib_clo itr_lo lo vdd 0 comparator",
        "xhi inhi quiet 0 0 0 vdd 0 ib_chi itr_hi hi vdd 0 comparator",
        f"clo lo 0 {LOAD}",
        f"chi hi 0 {LOAD}",
    ])
    path = Path(workdir) / "input_ac.txt"
    inputs = np.arange(INPUT_FROM, INPUT_TO + INPUT_STEP / 2, INPUT_STEP)
    extra = []
    with Session(compose(settings, body), workdir, "input", nodesets=True) as spice:
        for level in inputs:
            spice.command(f"alter vinlo dc = {level:.6f}")
            spice.command(f"alter vinhi dc = {level:.6f}")
            spice.run(f"ac lin 1 {INPUT_AT:.6g} {INPUT_AT:.6g}")
            spice.command(f"wrdata {path} i(vinlo) i(vinhi)")
            row = ac_row(path, INPUT_AT, 6)
            # Each source's current flows out of the comparator's input, so the sign is turned.
            at_trip, far_below = (-row[k] / (2 * math.pi * INPUT_AT) for k in (2, 5))
            extra.append(at_trip - far_below)
    return modelfit.fit_input_capacitance(inputs - LOWER_VTH, np.asarray(extra))


# both comparators on a step and on slow ramps through their thresholds, at three codes
def comparators(settings, workdir, supply):
    points = [(0.0, RAMP_LOW), (STEP_AT, RAMP_LOW), (STEP_AT + 1e-9, RAMP_HIGH), (STEP_BACK, RAMP_HIGH),
              (STEP_BACK + 1e-9, RAMP_LOW), (RAMP_AT, RAMP_LOW)]
    marks = {}
    for name, vth, both in (("lo", LOWER_VTH, True), ("hi", UPPER_VTH, False)):
        time = points[-1][0] + 1e-9
        points.append((time, vth - BELOW))
        marks[f"up_{name}"] = time
        time += (BELOW + ABOVE) / RAMP_SLOPE
        points.append((time, vth + ABOVE))
        if both:
            marks[f"down_{name}"] = time
            time += (BELOW + ABOVE) / RAMP_SLOPE
            points.append((time, vth - BELOW))
        time += GAP
        points.append((time, points[-1][1]))
    stop = points[-1][0]
    source = "pwl(" + " ".join(f"{time:.9g} {level:.6f}" for time, level in points) + ")"
    body = "\n".join([
        *bias_lines(),
        f"vin in_s 0 {source}",
        "rin in_s shp 1k",
        f"vthl thl_s 0 {LOWER_VTH}",
        "rthl thl_s vthl 1k",
        f"vthh thh_s 0 {UPPER_VTH}",
        "rthh thh_s vthh 1k",
        *[f"vc{bit} c{bit} 0 0" for bit in range(3)],
        "vc3 c3 0 {vdd}",
        "xlo shp vthl c0 c1 c2 c3 vdd ib_clo itr_lo lo vdd 0 comparator",
        "xhi shp vthh c0 c1 c2 c3 0 ib_chi itr_hi hi vdd 0 comparator",
        f"clo lo 0 {LOAD}",
        f"chi hi 0 {LOAD}",
    ])
    result = {}
    path = Path(workdir) / "comparators.txt"
    half = supply / 2
    with Session(compose(settings, body), workdir, "comparators", nodesets=True) as spice:
        spice.command("save v(shp) v(lo) v(hi)")
        for code in (8, 0, 15):
            for bit in range(4):
                spice.command(f"alter vc{bit} dc = {supply * (code >> bit & 1):.6g}")
            spice.run(f"tran 0.1n {stop:.6g} 0 2n")
            spice.command(f"wrdata {path} v(shp) v(lo) v(hi)")
            columns = read_columns(path, 6)
            times, shp, lo, hi = (np.asarray(columns[k]) for k in (0, 1, 3, 5))
            for name, out, vth in (("lo", lo, LOWER_VTH), ("hi", hi, UPPER_VTH)):
                if code == 8:
                    edge = modelfit.crossing(times, shp, vth, rising=True, after=STEP_AT - 1e-9)
                    result[f"delay_{name}"] = modelfit.crossing(times, out, half, rising=True, after=STEP_AT - 1e-9) - edge

                # The output switches one delay after the ramp crosses the trip.
                lag = result[f"delay_{name}"]
                start = marks[f"up_{name}"]
                up = modelfit.crossing(times, out, half, rising=True, after=start)
                result[f"trip_{name}_{code}"] = float(np.interp(up - lag, times, shp)) - vth
                if code == 8:
                    low = modelfit.crossing(times, out, 0.1 * supply, rising=True, after=start)
                    high = modelfit.crossing(times, out, 0.9 * supply, rising=True, after=start)
                    span = float(np.interp(high, times, shp) - np.interp(low, times, shp))
                    result[f"width_{name}"] = max(span, 1e-5) / (2 * math.atanh(0.8))
                if code == 8 and name == "lo":
                    down = modelfit.crossing(times, out, half, rising=False, after=marks["down_lo"])
                    result["fall_lo"] = float(np.interp(down - lag, times, shp)) - vth
    fit = {
        "offset_lo": result["trip_lo_8"], "offset_hi": result["trip_hi_8"],
        "step_lo": (result["trip_lo_15"] - result["trip_lo_0"]) / 15,
        "step_hi": (result["trip_hi_15"] - result["trip_hi_0"]) / 15,
        "hysteresis": result["trip_lo_8"] - result["fall_lo"],
        "width": 0.5 * (result["width_lo"] + result["width_hi"]),
        "delay": 0.5 * (result["delay_lo"] + result["delay_hi"]),
    }
    if fit["hysteresis"] <= 0 or fit["delay"] <= 0:
        raise ValueError("the comparator fit gave no hysteresis or no delay")
    loading = input_capacitance(settings, workdir)
    fit["input_residual"] = loading.pop("residual")
    fit.update(loading)
    return fit


def chain(settings, workdir, vthl, vthh):
    """Shaper output of the transistor channel for the hits, with the comparators at vthl and vthh."""
    body = "\n".join([
        f".include {SENSOR}", "vdd vdd 0 {vdd}", "vsen hv 0 5", "xsen det in hv 0 sensor ileak={ileak}",
        current_pwl(hits(CHARGES)), "vtp tp 0 0",
        f"vthl vthl 0 {vthl:.6f}", f"vthh vthh 0 {vthh:.6f}", "von on 0 {vdd}", "voff off 0 0",
        "xafe in tp vthl vthh off off off on off off off on lo hi vdd 0 hoypix_afe",
        f"clo lo 0 {LOAD}", f"chi hi 0 {LOAD}",
        # The lower comparator's hysteresis gives the operating point two solutions near
        # its threshold. Start both outputs low.
        ".nodeset v(lo)=0 v(hi)=0",
    ])
    stop = hits(CHARGES)[-1][0] + PEAK_WINDOW
    times, (shp,) = transient(settings, workdir, "chain", body, f"tran 0.2n {stop:.6g} 0 {FIT_STEP:.6g}", ["v(xafe.shp)"])
    return times, shp


def model_parameters(amplifier_fit, shaper_fit, comparator_fit, supply):
    names = {"gain_csa": amplifier_fit, "tau_rise": amplifier_fit, "tau_input": amplifier_fit, "tau_fall": amplifier_fit,
             "gain_shaper": shaper_fit, "tau_zero": shaper_fit, "tau_shaper": shaper_fit, "tau_third": shaper_fit,
             "tau_amp": shaper_fit,
             "vbl": shaper_fit, "hold_rate": shaper_fit, "hold_width": shaper_fit,
             "out_cap": shaper_fit, "follower_bias": shaper_fit, "follower_slope": shaper_fit,
             "offset_lo": comparator_fit, "offset_hi": comparator_fit, "step_lo": comparator_fit,
             "step_hi": comparator_fit, "hysteresis": comparator_fit, "width": comparator_fit, "delay": comparator_fit,
             "input_cap": comparator_fit, "input_at": comparator_fit, "input_below": comparator_fit,
             "input_above": comparator_fit}
    parameters = {name: source[name] for name, source in names.items()}
    parameters["swing"] = supply - HEADROOM - parameters["vbl"]
    return parameters


def model_deck(parameters, supply, ileak, hit_list, stop, vthl=QUIET, vthh=QUIET, vectors="v(xm.shp)", output="model.txt",
               step=MODEL_STEP):
    """A behavioural channel deck in batch mode, writing vectors to output."""
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return "\n".join([
        "* hoypix model channel",
        f".include {MODEL}",
        f".include {SENSOR}",
        f"vdd vdd 0 {supply}",
        "vsen hv 0 5",
        f"xsen det in hv 0 sensor ileak={ileak}",
        current_pwl(hit_list),
        "vtp tp 0 0",
        f"vthl vthl 0 {vthl}",
        f"vthh vthh 0 {vthh}",
        f"xm in tp vthl vthh lo hi vdd 0 hoypix_model {values}",
        GEAR,
        ".control",
        f"pre_osdi {OSDI}",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def run_model(deck, workdir, name="model", output=None):
    """Run a model deck in batch mode and return its written columns."""
    if not OSDI.is_file():
        raise SpiceError(f"the compiled model {OSDI} is missing, run make model")
    workdir = Path(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr or "failed" in result.stdout:
        raise SpiceError(f"the model run {name} failed, see {name}.log")
    output = workdir / (output or f"{name}.txt")
    if not output.is_file():
        raise SpiceError(f"the model run {name} wrote no {output.name}")
    return output


def peaks(times, shp, hit_list):
    """Peak above the level before each hit, and its time from the hit's start."""
    result = []
    for start, electrons in hit_list:
        base = before(times, shp, start, span=0.1e-6)
        top, when = modelfit.peak(times, shp, start, start + PEAK_WINDOW)
        result.append((electrons, top - base, when - start))
    return result


def fitted_parameters(settings, workdir):
    """Model parameters from the amplifier, shaper and comparators alone at this corner."""
    print("model: amplifier alone", flush=True)
    amplifier_fit = amplifier(settings, workdir)
    print("model: amplifier " + ", ".join(f"{key} {value:.4g}" for key, value in amplifier_fit.items() if key != "trace"), flush=True)
    step = amplifier_fit["gain_csa"] * HOLD_CHARGE * ELECTRON
    print("model: shaper alone", flush=True)
    shaper_fit = shaper(settings, workdir, amplifier_fit, step)
    amplifier_fit.pop("trace")
    print("model: shaper " + ", ".join(f"{key} {value:.4g}" for key, value in shaper_fit.items()), flush=True)
    print("model: comparators alone", flush=True)
    comparator_fit = comparators(settings, workdir, settings["vdd"])
    print("model: comparators " + ", ".join(f"{key} {value:.4g}" for key, value in comparator_fit.items()), flush=True)
    parameters = model_parameters(amplifier_fit, shaper_fit, comparator_fit, settings["vdd"])
    residuals = {"amplifier": amplifier_fit["residual"], "shaper": shaper_fit["residual"],
                 "input": comparator_fit["input_residual"]}
    return parameters, residuals


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    ileak = settings["ileak"] or "20n"
    parameters, residuals = fitted_parameters(settings, workdir)

    # The comparators load the shaper output, and how much depends on their thresholds,
    # so both channels run with the thresholds that the window is calibrated to.
    print("model: window thresholds, calibrated at 1.8 V and 27 C", flush=True)
    vthl, vthh = calibrate(settings, workdir, name="model_calibration")
    print(f"model: vthl {vthl:.4f} V, vthh {vthh:.4f} V", flush=True)

    # the same hits through the model and through the transistors
    hit_list = hits(CHARGES)
    stop = hit_list[-1][0] + PEAK_WINDOW
    print("model: behavioural channel", flush=True)
    path = run_model(model_deck(parameters, settings["vdd"], ileak, hit_list, stop, vthl=vthl, vthh=vthh), workdir, "model")
    columns = read_columns(path, 2)
    model_peaks = peaks(np.asarray(columns[0]), np.asarray(columns[1]), hit_list)
    print("model: transistor channel", flush=True)
    times, shp = chain(settings, workdir, vthl, vthh)
    chain_peaks = peaks(times, shp, hit_list)

    worst = 0.0
    for (electrons, model_peak, model_time), (_, chain_peak, chain_time) in zip(model_peaks, chain_peaks):
        if chain_peak <= 0.01:
            raise ValueError(f"the transistor channel gave no pulse at {electrons} e")
        error = 100 * (model_peak / chain_peak - 1)
        print(f"model: {electrons} e, model {model_peak * 1e3:.3f} mV at {model_time * 1e9:.1f} ns, "
              f"transistors {chain_peak * 1e3:.3f} mV at {chain_time * 1e9:.1f} ns, {error:+.2f} %", flush=True)
        worst = max(worst, abs(error))
    middle = model_peaks[1]
    print(f"amplifier_fit_residual = {residuals['amplifier']:.4g}")
    print(f"shaper_fit_residual = {residuals['shaper']:.4g}")
    print(f"input_fit_residual = {residuals['input']:.4g}")
    print(f"uv_per_e = {middle[1] / middle[0] * 1e6:.4g}")
    print(f"peak_ns = {middle[2] * 1e9:.4g}")
    print(f"chain_peak_ns = {chain_peaks[1][2] * 1e9:.4g}")
    print(f"vthl_v = {vthl:.5f}")
    print(f"vthh_v = {vthh:.5f}")
    print(f"peak_error_pct = {worst:.4g}")


if __name__ == "__main__":
    run_bench(main, "model bench")
