"""Rate bench: Poisson photons through the model, and the paralyzable dead time."""

from pathlib import Path

import numpy as np

from . import model, modelfit
from .edges import read_columns
from .measure import ELECTRON
from .spice import corner, run_bench

RATES = (0.5e6, 1e6, 2e6, 4e6, 8e6)
PHOTONS = 200
ELECTRONS = 6000
LOWER_E = 1400
UPPER_E = 12000
SEED = 20261
SETTLING = 0.5e-6
# Pulses are counted, not measured, so the long trains take a coarser step.
RATE_STEP = 5e-9
# Baseline samples are taken where no photon came in the last microsecond.
QUIET = 1e-6


def arrivals(rate, generator):
    """Photon times of a Poisson train that starts after the settling span."""
    return SETTLING + np.cumsum(generator.exponential(1 / rate, PHOTONS))


def main():
    settings = corner()
    workdir = Path(settings["dir"])
    ileak = settings["ileak"] or "20n"
    parameters, _ = model.fitted_parameters(settings, workdir)

    # peak per electron of the model itself, for the thresholds
    hit_list = model.hits([ELECTRONS])
    path = model.run_model(model.model_deck(parameters, settings["vdd"], ileak, hit_list, hit_list[0][0] + model.PEAK_WINDOW,
                                              output="rate_gain.txt"), workdir, "rate_gain")
    columns = read_columns(path, 2)
    (_, height, _), = model.peaks(np.asarray(columns[0]), np.asarray(columns[1]), hit_list)
    per_electron = height / ELECTRONS
    vthl = parameters["vbl"] + LOWER_E * per_electron - parameters["offset_lo"]
    vthh = parameters["vbl"] + UPPER_E * per_electron - parameters["offset_hi"]
    print(f"model_rate: {per_electron * 1e6:.3f} uV/e, vthl {vthl:.4f} V, vthh {vthh:.4f} V", flush=True)

    generator = np.random.default_rng(SEED)
    rows = []
    for rate in RATES:
        times = arrivals(rate, generator)
        stop = times[-1] + 1e-6
        deck = model.model_deck(parameters, settings["vdd"], ileak, [(time, ELECTRONS) for time in times], stop,
                                vthl=vthl, vthh=vthh, vectors="v(lo) v(hi) v(xm.shp)", output=f"rate_{rate:.0f}.txt",
                                step=RATE_STEP)
        path = model.run_model(deck, workdir, f"rate_{rate:.0f}")
        columns = read_columns(path, 6)
        trace_times = np.asarray(columns[0])
        counted = modelfit.window_counts(trace_times, columns[1], columns[3], settings["vdd"] / 2)
        span = stop - SETTLING
        counted_rate = counted / span
        photon_rate = PHOTONS / span

        # baseline shift, from the shaper output just before photons that follow a quiet microsecond
        shp = np.asarray(columns[5])
        quiet = [time for previous, time in zip(times[:-1], times[1:]) if time - previous > QUIET]
        if quiet:
            levels = np.interp(np.asarray(quiet) - 5e-9, trace_times, shp)
            shift = float(np.mean(levels) - parameters["vbl"]) / per_electron
        else:
            shift = float("nan")
        rows.append((photon_rate, counted_rate, shift))
        print(f"model_rate: {photon_rate / 1e6:.3f} Mcps in, {counted_rate / 1e6:.3f} Mcps counted, "
              f"baseline shift {shift:.0f} e over {len(quiet)} quiet photons", flush=True)

    table = Path(workdir) / "model_rate.csv"
    table.write_text("photon_rate_hz,counted_rate_hz,baseline_shift_e\n"
                     + "".join(f"{a:.6g},{b:.6g},{c:.6g}\n" for a, b, c in rows))
    dead_time = modelfit.paralyzable_dead_time([row[0] for row in rows], [row[1] for row in rows])
    print(f"counted_1mcps_pct = {100 * rows[1][1] / rows[1][0]:.4g}")
    print(f"dead_time_ns = {dead_time * 1e9:.4g}")


if __name__ == "__main__":
    run_bench(main, "model rate bench")
