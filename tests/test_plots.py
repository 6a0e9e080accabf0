import math

import numpy as np
import pytest

from hoypix import plots

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + text)
    return folder


def trace(hits, base=0.65):
    """Baseline with a triangle of each height, peaking 40 ns after each start."""
    times = np.arange(0, 1.2e-6, 1e-9)
    shp = np.full_like(times, base)
    for start, height in hits:
        shp += height * np.clip(1 - np.abs(times - start - 40e-9) / 40e-9, 0, None)
    return times, shp


def test_pulses_come_back_from_their_start_with_the_baseline_removed():
    times, shp = trace([(0.3e-6, 0.04), (0.7e-6, 0.12)])
    pulses = plots.aligned_pulses(times, shp, [(0.3e-6, 2000), (0.7e-6, 6000)], 300e-9)
    assert [electrons for electrons, _, _ in pulses] == [2000, 6000]
    for (_, shifted_times, shifted), height in zip(pulses, (0.04, 0.12)):
        assert shifted.max() == pytest.approx(height, abs=1e-6)
        assert shifted_times[np.argmax(shifted)] == pytest.approx(40e-9, abs=1.5e-9)
        assert shifted[0] == pytest.approx(0, abs=1e-9)


def test_pulses_beyond_the_trace_fail():
    times, shp = trace([(0.3e-6, 0.04)])
    with pytest.raises(plots.PlotError):
        plots.aligned_pulses(times, shp, [(1.1e-6, 2000)], 300e-9)


def test_paralyzable_curve_at_a_known_point():
    assert plots.paralyzable([1e6], 100e-9)[0] == pytest.approx(1e6 * math.exp(-0.1), rel=1e-9)
    assert plots.paralyzable([20e6], 100e-9)[0] < plots.paralyzable([10e6], 100e-9)[0]


@pytest.mark.parametrize("where, current", [("tt ileak=20n", 20e-9), ("tt ileak=5n", 5e-9), ("ss_cold ileak=40n", 40e-9)])
def test_leakage_is_read_from_the_place(where, current):
    assert plots.leakage(where) == pytest.approx(current)


def test_place_without_leakage_fails():
    with pytest.raises(plots.PlotError):
        plots.leakage("tt")


def test_values_keep_their_order(tmp_path):
    write_values(tmp_path, "enc,tt ileak=40n,80.5,e,extracted\nenc,tt ileak=5n,61.2,e,extracted\n")
    assert plots.values(tmp_path, "enc") == [("tt ileak=40n", 80.5), ("tt ileak=5n", 61.2)]


@pytest.mark.parametrize("text", ["", "enc,tt,n/a,e,extracted\n", "enc,tt,nan,e,extracted\n"])
def test_missing_or_garbled_values_fail(tmp_path, text):
    write_values(tmp_path, text)
    with pytest.raises(plots.PlotError):
        plots.values(tmp_path, "enc")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.values(tmp_path, "enc")


def write_cells(folder, extracted):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}, extracted by Magic" if name in extracted else f"* {name}" for name in plots.DRAWN]
    (folder / "cells.spice").write_text("* The cells of bench noise\n" + "\n.ends\n".join(lines) + "\n")


def test_netlist_is_read_from_the_cells(tmp_path):
    write_cells(tmp_path / "spec" / "noise" / "tt_ileak_5n", plots.DRAWN)
    write_cells(tmp_path / "spec" / "noise" / "tt_ileak_40n", plots.DRAWN)
    write_cells(tmp_path / "schematic", [])
    assert plots.source(tmp_path, "noise") == "extracted layout of csa, shaper and comparator"
    assert plots.netlist(tmp_path / "schematic") == "schematic"


def test_partly_extracted_or_mixed_corners_fail(tmp_path):
    write_cells(tmp_path / "spec" / "noise" / "tt_ileak_5n", plots.DRAWN)
    write_cells(tmp_path / "spec" / "noise" / "tt_ileak_40n", [])
    write_cells(tmp_path / "partly", ["csa"])
    with pytest.raises(plots.PlotError):
        plots.source(tmp_path, "noise")
    with pytest.raises(plots.PlotError):
        plots.netlist(tmp_path / "partly")


def test_run_without_cells_fails(tmp_path):
    (tmp_path / "spec" / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.source(tmp_path, "noise")
    with pytest.raises(plots.PlotError):
        plots.source(tmp_path, "model_rate")


def test_noise_plot_is_small(tmp_path):
    write_values(tmp_path, "".join(f"enc,tt ileak={current}n,{enc},e,extracted\n"
                                   for current, enc in ((5, 60), (10, 64), (20, 70), (40, 82))))
    for current in (5, 10, 20, 40):
        write_cells(tmp_path / "spec" / "noise" / f"tt_ileak_{current}n", plots.DRAWN)
    output = tmp_path / "enc.png"
    assert plots.main(["noise", str(tmp_path), str(output), "--command", "signoff sim"]) == 0
    with output.open("rb") as handle:
        header = handle.read(24)
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (640, 400)
    assert output.stat().st_size < 100_000


def test_plot_of_a_missing_run_fails(tmp_path):
    assert plots.main(["rate", str(tmp_path), str(tmp_path / "rate.png"), "--command", "signoff sim"]) == 1


def write_rates(folder, text):
    (folder / "spec" / "model_rate" / "tt").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "model_rate" / "tt" / "model_rate.csv").write_text(text)


def test_rate_table_keeps_its_columns(tmp_path):
    write_rates(tmp_path, "photon_rate_hz,counted_rate_hz,baseline_shift_e\n1e6,9e5,-20\n4e6,2.8e6,nan\n")
    table = plots.rate_table(tmp_path)
    assert list(table["photon_rate_hz"]) == [1e6, 4e6]
    assert list(table["counted_rate_hz"]) == [9e5, 2.8e6]


@pytest.mark.parametrize("text", ["photon_rate_hz,counted_rate_hz\n1e6,9e5\n4e6,2.8e6\n",
                                  "photon_rate_hz,counted_rate_hz,baseline_shift_e\n1e6,9e5,-20\n",
                                  "photon_rate_hz,counted_rate_hz,baseline_shift_e\n1e6,many,-20\n4e6,2.8e6,-40\n"])
def test_short_or_garbled_rate_table_fails(tmp_path, text):
    write_rates(tmp_path, text)
    with pytest.raises(plots.PlotError):
        plots.rate_table(tmp_path)


def test_rate_and_baseline_plots_are_drawn(tmp_path):
    write_rates(tmp_path, "photon_rate_hz,counted_rate_hz,baseline_shift_e\n"
                          "5e5,4.9e5,-10\n1e6,9.5e5,-22\n2e6,1.8e6,-41\n8e6,4.5e6,nan\n")
    write_values(tmp_path, "dead_time,tt,71.5,ns,extracted\n")
    write_cells(tmp_path / "spec" / "model_rate" / "tt", plots.DRAWN)
    for plot in ("rate", "baseline"):
        output = tmp_path / f"{plot}.png"
        assert plots.main([plot, str(tmp_path), str(output), "--command", "signoff sim"]) == 0
        assert 0 < output.stat().st_size < 100_000


TRIM_LOG = """production trim at tt, 64 pulses a point with 190 e of jitter
reference: lo code  8, midpoint   2533.6 e, width 196.9 e, error 13.1 e
reference: hi code  8, midpoint  16150.0 e, width 175.1 e, error 12.3 e
target_lo_e = 2533.6
target_hi_e = 16150.0
code 8: lo code  8, midpoint   2321.3 e, width 184.7 e, error 12.6 e
code 8: hi code  8, midpoint  16363.2 e, width 186.7 e, error 12.7 e
code 0: lo code  0, midpoint   1094.4 e, width 215.8 e, error 13.7 e
code 0: hi code  0, midpoint  14980.9 e, width 196.9 e, error 13.1 e
code 15: lo code 15, midpoint   3370.2 e, width 175.6 e, error 12.3 e
code 15: hi code 15, midpoint  17896.9 e, width 181.6 e, error 12.5 e
check: lo code  9, midpoint   2491.0 e, width 191.8 e, error 12.9 e
check: hi code  7, midpoint  16166.7 e, width 186.0 e, error 12.7 e
"""


def write_trim(folder, text):
    (folder / "spec" / "production_trim" / "tt").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "production_trim" / "tt" / "command.log").write_text(text)


def test_trim_record_reads_each_scan(tmp_path):
    write_trim(tmp_path, TRIM_LOG + "code_lo = 9\ncode_hi = 7\n")
    scans, figures = plots.trim_record(tmp_path)
    assert scans["code 0"]["hi"] == {"code": 0, "midpoint": 14980.9, "width": 196.9, "error": 13.1}
    assert scans["check"]["lo"]["midpoint"] == 2491.0
    assert figures["target_hi_e"] == 16150.0
    assert plots.trimmed_scan(scans, figures) == "check"


def test_kept_retry_is_the_trimmed_scan(tmp_path):
    retry = ("retry: lo code 10, midpoint   2540.0 e, width 190.0 e, error 12.0 e\n"
             "retry: hi code  7, midpoint  16170.0 e, width 185.0 e, error 12.0 e\n")
    write_trim(tmp_path, TRIM_LOG + retry + "code_lo = 10\ncode_hi = 7\n")
    assert plots.trimmed_scan(*plots.trim_record(tmp_path)) == "retry"
    write_trim(tmp_path, TRIM_LOG + retry + "code_lo = 9\ncode_hi = 7\n")
    assert plots.trimmed_scan(*plots.trim_record(tmp_path)) == "check"


@pytest.mark.parametrize("text", [TRIM_LOG, TRIM_LOG.replace("code 15: hi", "code 15: xx") + "code_lo = 9\ncode_hi = 7\n",
                                  TRIM_LOG + "code_lo = 11\ncode_hi = 7\n"])
def test_trim_record_without_a_scan_or_its_codes_fails(tmp_path, text):
    write_trim(tmp_path, text)
    with pytest.raises(plots.PlotError):
        plots.trimmed_scan(*plots.trim_record(tmp_path))


def test_scurve_share_rises_through_its_midpoint():
    low, middle, high = plots.share([1800, 2000, 2200], 2000, 200)
    assert middle == pytest.approx(0.5)
    assert high == pytest.approx(0.8413, abs=1e-4)
    assert low == pytest.approx(1 - 0.8413, abs=1e-4)
