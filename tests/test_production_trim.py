"""Tests of the S-curve fits and the trim code choice."""

import math
from pathlib import Path

import numpy as np
import pytest

from hoypix import scurve
from hoypix.production_trim import (ENC_E, Bisection, ScanError, counts_from_boundary, predict, scan, scan_points,
                                    trim)

CASES = Path(__file__).resolve().parent / "cases"


def fit_file(name):
    return scurve.fit(*scurve.read_scan(CASES / name))


def test_fit_finds_a_clean_midpoint_and_width():
    found = fit_file("lower_clean.csv")
    assert found.midpoint == pytest.approx(2420.0, abs=5.0)
    assert found.width == pytest.approx(190.0, rel=0.03)
    assert 0 < found.midpoint_error < 30


def test_fit_keeps_unequal_scans_apart():
    # a wide noisy upper scan and a narrow clean lower one
    upper = fit_file("upper_noisy.csv")
    narrow = fit_file("lower_narrow.csv")
    assert upper.midpoint == pytest.approx(15960.0, abs=30.0)
    assert upper.width == pytest.approx(260.0, rel=0.1)
    assert narrow.midpoint == pytest.approx(2230.0, abs=5.0)
    assert narrow.width == pytest.approx(95.0, rel=0.03)


def test_fit_width_is_the_gaussian_sigma():
    # 16 and 84 % of the pulses fire one width either side of the midpoint
    charges = np.arange(500.0, 1501.0, 25.0)
    found = scurve.fit(charges, np.round(scurve.s_curve(charges, 1000.0, 100.0, 1000)), 1000)
    assert found.width == pytest.approx(100.0, rel=0.01)
    assert scurve.s_curve([900.0, 1100.0], 1000.0, 100.0, 1.0) == pytest.approx([0.1587, 0.8413], abs=1e-4)


def test_fit_takes_a_scan_that_ends_below_the_upper_plateau():
    # the scan stops 1.1 widths above the midpoint, and its last point is held at 50 of 64,
    # so no point reaches 84 % of the pulses
    charges = np.arange(500.0, 1111.0, 25.0)
    counts = np.round(scurve.s_curve(charges, 1000.0, 100.0, 64))
    counts[-1] = min(counts[-1], 50)
    found = scurve.fit(charges, counts, 64)
    assert found.midpoint == pytest.approx(1000.0, abs=20.0)
    assert found.width == pytest.approx(100.0, rel=0.2)


def test_order_check_passes_the_right_order_and_refuses_swapped_thresholds():
    lower, upper = fit_file("lower_clean.csv"), fit_file("upper_noisy.csv")
    scurve.check_order(lower, upper)
    with pytest.raises(scurve.ScanError, match="swapped"):
        scurve.check_order(upper, lower)


@pytest.mark.parametrize("name, fault", [
    ("falling.csv", "fall instead of rising"),
    ("all_zero.csv", "never fired"),
    ("all_full.csv", "every pulse"),
    ("dip.csv", "not monotonic"),
    ("gap.csv", "missing between 2100 and 2800"),
    ("three_points.csv", "3 points"),
    ("coarse.csv", "on the slope"),
    ("shifted.csv", "outside the scan"),
    ("missing_count.csv", "missing its counts"),
    ("nan_count.csv", "not a number"),
    ("short_row.csv", "2 fields"),
    ("mixed_pulses.csv", "pulses per point differ"),
])
def test_garbled_scans_fail_with_their_fault(name, fault):
    with pytest.raises(scurve.ScanError, match=fault):
        fit_file(name)


def test_fit_refuses_garbled_arrays():
    charges = np.arange(1000.0, 2001.0, 100.0)
    counts = np.round(scurve.s_curve(charges, 1500.0, 150.0, 50))
    with pytest.raises(scurve.ScanError, match="charges but"):
        scurve.fit(charges, counts[:-1], 50)
    with pytest.raises(scurve.ScanError, match="not a number"):
        scurve.fit(charges, np.where(charges == 1500.0, math.nan, counts), 50)
    with pytest.raises(scurve.ScanError, match="point 0 is missing"):
        scurve.fit(charges, [None] + list(counts[1:]), 50)
    with pytest.raises(scurve.ScanError, match="non-numeric"):
        scurve.fit(charges, ["many"] + list(counts[1:]), 50)
    with pytest.raises(scurve.ScanError, match="within 0 to 50"):
        scurve.fit(charges, counts + 1, 50)
    with pytest.raises(scurve.ScanError, match="do not rise"):
        scurve.fit(charges[::-1], counts, 50)
    with pytest.raises(scurve.ScanError, match="whole number"):
        scurve.fit(charges, counts, 0)


def test_fit_accepts_noise_that_dips_a_little():
    # 11 then 7 of 200 on the foot of the noisy scan is noise, not a fault
    charges, counts, pulses = scurve.read_scan(CASES / "upper_noisy.csv")
    assert counts[5] > counts[6]
    scurve.fit(charges, counts, pulses)


def test_read_scan_refuses_a_wrong_header(tmp_path):
    path = tmp_path / "scan.csv"
    path.write_text("charge,count\n1000,0\n")
    with pytest.raises(scurve.ScanError, match="header"):
        scurve.read_scan(path)
    path.write_text("")
    with pytest.raises(scurve.ScanError, match="empty"):
        scurve.read_scan(path)


# trim codes from 0 to 15 at 80 e a code around 2400 e at code 8
RISING = {code: 2400.0 + 80.0 * (code - 8) for code in (0, 8, 15)}


def test_pick_code_interpolates_between_measured_codes():
    # 2570 e is 2.1 codes above code 8, so code 10 at 2560 e
    choice = scurve.pick_code(list(RISING), list(RISING.values()), 2570.0)
    assert choice.code == 10
    assert choice.midpoint == pytest.approx(2560.0)
    assert choice.step == pytest.approx(80.0)
    # codes 9 and 10 sit at 2480 and 2560 e
    assert scurve.pick_code(list(RISING), list(RISING.values()), 2530.0).code == 10
    assert scurve.pick_code(list(RISING), list(RISING.values()), 2510.0).code == 9


def test_pick_code_takes_codes_in_either_order_and_either_trim_sign():
    codes = [15, 0, 8]
    assert scurve.pick_code(codes, [RISING[code] for code in codes], 2250.0).code == 6
    falling = {code: 2400.0 - 80.0 * (code - 8) for code in codes}
    assert scurve.pick_code(codes, [falling[code] for code in codes], 2250.0).code == 10
    assert scurve.pick_code(codes[::-1], [falling[code] for code in codes[::-1]], 2250.0).code == 10


def test_pick_code_uses_the_unequal_steps_of_each_side():
    # 100 e a code below code 8, 50 e a code above it
    midpoints = [1600.0, 2400.0, 2750.0]
    assert scurve.pick_code([0, 8, 15], midpoints, 2100.0).code == 5
    assert scurve.pick_code([0, 8, 15], midpoints, 2600.0).code == 12


def test_pick_code_stops_at_the_reach():
    codes, midpoints = list(RISING), list(RISING.values())
    # within half a step of the last code it still trims
    assert scurve.pick_code(codes, midpoints, RISING[15] + 30.0).code == 15
    assert scurve.pick_code(codes, midpoints, RISING[0] - 30.0).code == 0
    with pytest.raises(scurve.OutOfReach, match="beyond the trim reach"):
        scurve.pick_code(codes, midpoints, RISING[15] + 60.0)
    with pytest.raises(scurve.OutOfReach, match="beyond the trim reach"):
        scurve.pick_code(codes, midpoints, RISING[0] - 60.0)


def test_pick_code_refuses_bad_input():
    with pytest.raises(scurve.ScanError, match="one way"):
        scurve.pick_code([0, 8, 15], [1800.0, 2400.0, 2300.0], 2300.0)
    with pytest.raises(scurve.ScanError, match="repeat"):
        scurve.pick_code([8, 8], [1800.0, 2400.0], 2000.0)
    with pytest.raises(scurve.ScanError, match="within 0 to 15"):
        scurve.pick_code([0, 16], [1800.0, 2400.0], 2000.0)
    with pytest.raises(scurve.ScanError, match="midpoints"):
        scurve.pick_code([0, 8, 15], [1800.0, 2400.0], 2000.0)
    with pytest.raises(scurve.ScanError, match="not a number"):
        scurve.pick_code([0, 15], [1800.0, math.nan], 2000.0)


def test_scan_points_keep_their_step_and_floor():
    points = scan_points(2400.0, span=1000.0, step=100.0, floor=200.0)
    assert points[0] == 1400.0 and points[-1] == 3400.0 and len(points) == 21
    assert scan_points(600.0, span=1000.0, step=100.0, floor=200.0)[0] == 200.0


def test_counts_from_boundary_count_pulses_at_or_above_it():
    injected = np.array([[900.0, 1000.0, 1100.0], [1200.0, 950.0, 1300.0]])
    assert list(counts_from_boundary(injected, 1000.0)) == [2, 2]
    assert list(counts_from_boundary(injected, np.inf)) == [0, 0]


@pytest.mark.parametrize("threshold", [-50.0, 333.3, 1234.5, 5000.0])
def test_bisection_finds_the_lowest_firing_pulse(threshold):
    charges = np.random.default_rng(3).uniform(0.0, 2000.0, 1000)
    search = Bisection(charges)
    while not search.done:
        search.feed(search.next() > threshold)
    above = charges[charges > threshold]
    assert search.boundary == (above.min() if above.size else np.inf)
    assert search.sent <= 10


class FakePixel:
    """A silent pixel whose comparators fire above fixed thresholds, which may move with the code."""

    def __init__(self, thresholds, step=0.0):
        self.thresholds = thresholds
        self.step = step
        self.transients = 0
        self.codes = {"lo": 8, "hi": 8}

    def set_codes(self, codes):
        self.codes = dict(codes)

    def fire(self, side, charge):
        self.transients += 1
        return charge > self.thresholds[side] + self.step * (self.codes[side] - 8)


def test_scan_fits_each_threshold_of_a_silent_pixel():
    pixel = FakePixel({"lo": 2530.0, "hi": 15870.0})
    found = scan(pixel, {"lo": 8, "hi": 8}, {"lo": 2400.0, "hi": 16000.0}, [1, 2], "fake")
    assert found["lo"].midpoint == pytest.approx(2530.0, abs=40.0)
    assert found["hi"].midpoint == pytest.approx(15870.0, abs=40.0)
    assert found["lo"].width == pytest.approx(ENC_E, rel=0.15)
    assert pixel.transients <= 26


def test_scan_moves_to_a_threshold_beyond_its_first_grid():
    pixel = FakePixel({"lo": 2400.0, "hi": 19500.0})
    found = scan(pixel, {"lo": 8, "hi": 8}, {"lo": 2400.0, "hi": 16000.0}, [1, 2], "fake")
    assert found["hi"].midpoint == pytest.approx(19500.0, abs=40.0)
    with pytest.raises(ScanError, match="beyond"):
        scan(FakePixel({"lo": 2400.0, "hi": 40000.0}), {"lo": 8, "hi": 8}, {"lo": 2400.0, "hi": 16000.0},
             [1, 2], "fake")


def test_scan_refuses_swapped_comparators():
    pixel = FakePixel({"lo": 15870.0, "hi": 2530.0})
    with pytest.raises(ScanError, match="swapped"):
        scan(pixel, {"lo": 8, "hi": 8}, {"lo": 15870.0, "hi": 2530.0}, [1, 2], "fake")


def test_scan_refuses_a_pixel_whose_outcomes_ignore_the_charge():
    # Random outcomes still end a bisection, so only the check pulses can catch them.
    class Erratic(FakePixel):
        random = np.random.default_rng(0)

        def fire(self, side, charge):
            self.transients += 1
            return bool(self.random.integers(2))

    with pytest.raises(ScanError, match="not monotonic"):
        scan(Erratic({"lo": 0.0, "hi": 0.0}), {"lo": 8, "hi": 8}, {"lo": 2400.0, "hi": 16000.0}, [1, 2], "fake")


def test_trim_picks_the_code_nearest_the_target():
    # 90 e a code upward, target 250 e above the pixel at code 8: three codes up, 20 e left
    pixel = FakePixel({"lo": 2200.0, "hi": 16100.0}, step=90.0)
    codes, checked, choices, _ = trim(pixel, {"lo": 2450.0, "hi": 15830.0}, {"lo": 90.0, "hi": 90.0},
                                      {"lo": 2200.0, "hi": 16100.0})
    assert codes == {"lo": 11, "hi": 5}
    assert checked["lo"].midpoint == pytest.approx(2470.0, abs=40.0)
    assert checked["hi"].midpoint == pytest.approx(15830.0, abs=40.0)


def test_trim_retries_an_upper_code_moved_by_the_lower_one():
    # the lower code moves the upper threshold by 100 e a code, which the scans at equal codes hide
    class Coupled(FakePixel):
        def fire(self, side, charge):
            self.transients += 1
            lower = 2320.0 + 150.0 * (self.codes["lo"] - 8)
            upper = 16390.0 + 90.0 * (self.codes["hi"] - 8) + 100.0 * (self.codes["lo"] - 8)
            return charge > (lower if side == "lo" else upper)

    # check at (9, 7) leaves the upper 190 e high, the retry at (9, 6) 100 e
    codes, checked, _, _ = trim(Coupled({}), {"lo": 2530.0, "hi": 16210.0}, {"lo": 75.0, "hi": 70.0},
                                {"lo": 2320.0, "hi": 16390.0})
    assert codes == {"lo": 9, "hi": 6}
    assert checked["hi"].midpoint == pytest.approx(16310.0, abs=40.0)


def test_predict_extrapolates_from_the_nearest_codes():
    assert predict({8: 2400.0}, 0, 75.0) == pytest.approx(1800.0)
    # 150 e a code between codes 0 and 8, so code 15 lies 1050 e above code 8
    assert predict({8: 2400.0, 0: 1200.0}, 15, 75.0) == pytest.approx(3450.0)
    assert predict({15: 3450.0, 0: 1200.0, 8: 2400.0}, 9, 75.0) == pytest.approx(2550.0)


def test_trim_leaves_out_an_end_code_whose_threshold_is_out_of_reach():
    # At code 0 the lower comparator stays high through its hysteresis and fires on every pulse.
    class Stuck(FakePixel):
        def fire(self, side, charge):
            if side == "lo" and self.codes["lo"] == 0:
                self.transients += 1
                return True
            return super().fire(side, charge)

    pixel = Stuck({"lo": 2130.0, "hi": 16260.0}, step=150.0)
    codes, checked, _, midpoints = trim(pixel, {"lo": 2530.0, "hi": 16150.0}, {"lo": 150.0, "hi": 150.0},
                                        {"lo": 2130.0, "hi": 16260.0})
    assert sorted(midpoints["lo"]) == [8, 15]
    assert sorted(midpoints["hi"]) == [0, 8, 15]
    assert codes == {"lo": 11, "hi": 7}
    assert checked["lo"].midpoint == pytest.approx(2580.0, abs=40.0)


def test_trim_still_refuses_a_first_code_out_of_reach():
    with pytest.raises(ScanError, match="beyond"):
        trim(FakePixel({"lo": 2400.0, "hi": 40000.0}), {"lo": 2530.0, "hi": 16150.0}, {"lo": 90.0, "hi": 90.0},
             {"lo": 2400.0, "hi": 16000.0})
