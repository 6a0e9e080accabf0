"""Spectrum bench: a threshold scan of a monochromatic line on the model."""

import math
from pathlib import Path

import numpy as np

from . import model, noise_hits, scurve
from .edges import read_columns, rising_edges
from .spice import corner, run_bench

PAIR_ENERGY_EV = 3.62
LINE_KEV = 20.0
PHOTONS = 200
SPACING = 1e-6
# Pulses are counted, not measured, so the scan takes a coarser step.
SCAN_STEP = 5e-9
SEED = 20262
LEVELS = 17
REACH = 4.0


def scan_deck(parameters, supply, ileak, charges, levels, per_electron):
    """Model amplifier and one lower comparator, run once for each threshold level."""
    hit_list = [(model.SETTLE + k * SPACING, charge) for k, charge in enumerate(charges)]
    amplifier = " ".join(f"{name}={parameters[name]:.8g}" for name in (
        "gain_csa", "tau_rise", "tau_input", "tau_fall", "gain_shaper", "tau_zero", "tau_shaper", "tau_third", "tau_amp",
        "vbl", "swing", "hold_rate", "hold_width", "out_cap", "follower_bias", "follower_slope"))
    comparator = " ".join(f"{name}={parameters[name]:.8g}" for name in (
        "hysteresis", "width", "delay", "input_cap", "input_at", "input_below", "input_above"))
    thresholds = [parameters["vbl"] + electrons * per_electron - parameters["offset_lo"] for electrons in levels]
    stop = hit_list[-1][0] + SPACING
    lines = [
        "* hoypix model threshold scan",
        f".include {model.SENSOR}",
        f"vdd vdd 0 {supply}",
        "vsen hv 0 5",
        f"xsen det in hv 0 sensor ileak={ileak}",
        model.current_pwl(hit_list),
        f".model amp hoypix_amp {amplifier}",
        "namp in shp 0 amp",
        f".model lower hoypix_comparator offset={parameters['offset_lo']:.8g} {comparator}",
        f"vth th 0 {thresholds[0]:.6f}",
        "ncomp shp th out vdd 0 lower",
        model.GEAR,
        ".control",
        f"pre_osdi {model.OSDI}",
    ]
    for index, level in enumerate(thresholds):
        lines += [f"alter vth dc = {level:.6f}", f"tran {SCAN_STEP:.6g} {stop:.6g} 0 {SCAN_STEP:.6g}",
                  f"wrdata scan_{index}.txt v(out)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    ileak = settings["ileak"] or "20n"
    parameters, _ = model.fitted_parameters(settings, workdir)
    line = LINE_KEV * 1000 / PAIR_ENERGY_EV

    # peak per electron of the model at the line
    hit_list = model.hits([round(line)])
    path = model.run_model(model.model_deck(parameters, settings["vdd"], ileak, hit_list, hit_list[0][0] + model.PEAK_WINDOW,
                                              output="spectrum_gain.txt"), workdir, "spectrum_gain")
    columns = read_columns(path, 2)
    (_, height, _), = model.peaks(np.asarray(columns[0]), np.asarray(columns[1]), hit_list)
    per_electron = height / round(line)

    # channel noise from .noise on the transistors, an estimate
    print("model_spectrum: noise of the transistor channel", flush=True)
    enc = noise_hits.shaper_noise(settings, workdir) / per_electron
    print(f"model_spectrum: {per_electron * 1e6:.3f} uV/e, ENC {enc:.1f} e rms (estimate from .noise)", flush=True)

    # each photon carries the line's charge and a draw of the channel noise
    generator = np.random.default_rng(SEED)
    charges = line + enc * generator.standard_normal(PHOTONS)
    levels = np.linspace(line - REACH * enc, line + REACH * enc, LEVELS)
    workdir_scan = workdir / "scan"
    workdir_scan.mkdir(exist_ok=True)
    model.run_model(scan_deck(parameters, settings["vdd"], ileak, charges, levels, per_electron), workdir_scan, "scan",
                    output="scan_0.txt")
    counts = []
    for index, electrons in enumerate(levels):
        columns = read_columns(workdir_scan / f"scan_{index}.txt", 2)
        counts.append(len(rising_edges(columns[0], columns[1], settings["vdd"] / 2)))
        print(f"model_spectrum: threshold {electrons:.0f} e, {counts[-1]} of {PHOTONS} counted", flush=True)
    (workdir / "model_spectrum.csv").write_text("threshold_e,counted\n"
                                               + "".join(f"{a:.6g},{b}\n" for a, b in zip(levels, counts)))

    # The integral spectrum falls with the threshold; against the negated threshold
    # it is the rising S-curve that the trim procedure fits.
    line_fit = scurve.fit(-levels[::-1], np.asarray(counts[::-1]), PHOTONS)
    fwhm = 2 * math.sqrt(2 * math.log(2)) * line_fit.width * PAIR_ENERGY_EV / 1000
    print(f"enc_e = {enc:.4g}")
    print(f"line_e = {-line_fit.midpoint:.5g}")
    print(f"fwhm_kev = {fwhm:.4g}")


if __name__ == "__main__":
    run_bench(main, "model spectrum bench")
