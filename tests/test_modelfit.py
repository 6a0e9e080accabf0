import math

import numpy as np
import pytest

from hoypix import modelfit

STEP = 0.1e-9
TIMES = np.arange(0, 400e-9, STEP)


def pulse(charge=1e-15, start=20e-9, width=10e-9):
    return np.where((TIMES >= start) & (TIMES < start + width), charge / width, 0.0)


def shaper_drive(height=0.02, start=20e-9, rise=2e-9):
    return np.where(TIMES > start, height * (1 - np.exp(-(TIMES - start) / rise)), 0.0)


def test_lowpass_reaches_the_step_with_its_time_constant():
    output = modelfit.lowpass(np.ones(2000), 10e-9, 0.05e-9)
    assert output[199] == pytest.approx(1 - math.exp(-1), rel=2e-3)
    assert output[-1] == pytest.approx(1, rel=1e-4)


@pytest.mark.parametrize("tau_rise, tau_fall", [(4e-9, 90e-9), (9e-9, 50e-9)])
def test_amplifier_fit_finds_known_constants(tau_rise, tau_fall):
    output = modelfit.amplifier_response(pulse(), 25e12, tau_rise, 2e-9, tau_fall, STEP)
    fit = modelfit.fit_amplifier(TIMES, pulse(), output)
    assert fit["gain_csa"] == pytest.approx(25e12, rel=0.02)
    assert fit["tau_fall"] == pytest.approx(tau_fall, rel=0.05)
    # the two rise poles are interchangeable, so compare them as a set
    assert sorted([fit["tau_rise"], fit["tau_input"]]) == pytest.approx(sorted([tau_rise, 2e-9]), rel=0.1)


def test_amplifier_fit_keeps_the_sign_of_the_gain():
    output = -modelfit.amplifier_response(pulse(), 25e12, 5e-9, 2e-9, 70e-9, STEP)
    assert modelfit.fit_amplifier(TIMES, pulse(), output)["gain_csa"] == pytest.approx(-25e12, rel=0.02)


def test_shaper_fit_finds_its_gain_and_zero():
    grid, drive = modelfit.resample(TIMES, shaper_drive())
    output = modelfit.shaper_response(drive, 0.2e-6, 60e-9, 20e-9, 8e-9, 4e-9)
    fit = modelfit.fit_shaper(grid, drive, output)
    assert fit["gain_shaper"] == pytest.approx(0.2e-6, rel=0.02)
    assert fit["tau_zero"] == pytest.approx(60e-9, rel=0.05)
    # the poles are interchangeable in the response, so compare them as a set
    poles = sorted([fit["tau_shaper"], fit["tau_third"], fit["tau_amp"]])
    assert poles == pytest.approx([4e-9, 8e-9, 20e-9], rel=0.1)


def test_shaper_fit_refuses_an_inverted_response():
    grid, drive = modelfit.resample(TIMES, shaper_drive())
    output = -modelfit.shaper_response(drive, 0.2e-6, 60e-9, 17e-9, 9e-9, 4e-9)
    with pytest.raises(ValueError, match="not positive"):
        modelfit.fit_shaper(grid, drive, output)


def test_follower_bias_from_conductances_at_three_currents():
    bias, slope = 0.4e-6, 0.035
    conductances = [(bias - pushed) / slope for pushed in (-0.1e-6, 0.0, 0.1e-6)]
    assert modelfit.follower_bias(0.1e-6, conductances) == pytest.approx((bias, slope), rel=1e-9)


@pytest.mark.parametrize("conductances", [[9e-6, 12e-6, 15e-6], [12e-6, 9e-6, 10e-6], [12e-6, float("nan"), 6e-6],
                                          [12e-6, 0.0, -6e-6], [12e-6, 9e-6]])
def test_follower_bias_refuses_conductances_in_the_wrong_order_or_garbled(conductances):
    with pytest.raises(ValueError):
        modelfit.follower_bias(0.1e-6, conductances)


def test_input_capacitance_peaks_at_its_offset_and_falls_each_side():
    offsets = np.array([-0.4, -0.16, -0.06, 0.04, 0.3])
    values = modelfit.input_capacitance(offsets, 30e-15, -0.06, 0.1, 0.05)
    assert values[2] == pytest.approx(30e-15)
    assert values[1] == pytest.approx(15e-15)
    assert values[3] == pytest.approx(30e-15 / math.cosh(2) ** 2)
    assert values[0] < values[1] and values[4] < values[3]


@pytest.mark.parametrize("below, above", [(0.15, 0.06), (0.06, 0.15)])
def test_input_capacitance_fit_finds_known_widths_in_either_order(below, above):
    offsets = np.linspace(-0.3, 0.3, 25)
    measured = modelfit.input_capacitance(offsets, 32e-15, -0.05, below, above)
    fit = modelfit.fit_input_capacitance(offsets, measured)
    assert fit["input_cap"] == pytest.approx(32e-15, rel=1e-3)
    assert fit["input_at"] == pytest.approx(-0.05, abs=1e-3)
    assert fit["input_below"] == pytest.approx(below, rel=1e-2)
    assert fit["input_above"] == pytest.approx(above, rel=1e-2)
    assert fit["residual"] < 1e-3


@pytest.mark.parametrize("offsets, capacitances", [
    (np.linspace(-0.3, 0.3, 5), np.ones(5) * 1e-15),
    (np.linspace(-0.3, 0.3, 8), -np.ones(8) * 1e-15),
    (np.linspace(-0.3, 0.3, 8), np.array([1, 2, 3, float("nan"), 3, 2, 1, 0]) * 1e-15),
    (np.linspace(-0.3, 0.3, 8), np.ones(7) * 1e-15),
])
def test_input_capacitance_fit_refuses_short_negative_or_garbled_data(offsets, capacitances):
    with pytest.raises(ValueError):
        modelfit.fit_input_capacitance(offsets, capacitances)


def test_decay_time_of_a_known_exponential():
    times = np.linspace(0, 2e-6, 50)
    assert modelfit.decay_time(times, 0.02 * np.exp(-times / 0.7e-6)) == pytest.approx(0.7e-6, rel=1e-6)
    with pytest.raises(ValueError, match="does not decay"):
        modelfit.decay_time(times, 0.02 * np.exp(times / 0.7e-6))
    with pytest.raises(ValueError, match="above zero"):
        modelfit.decay_time(times, 0.02 * np.exp(-times / 0.7e-6) - 0.01)


def test_crossing_interpolates_and_tells_the_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert modelfit.crossing(times, values, 0.25) == pytest.approx(0.25)
    assert modelfit.crossing(times, values, 0.25, rising=False) == pytest.approx(1.75)
    assert modelfit.crossing(times, values, 0.25, after=1.5) == pytest.approx(2.25)
    with pytest.raises(ValueError, match="never crosses"):
        modelfit.crossing(times, values, 2.0)


def test_peak_picks_the_largest_inside_its_limits():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [5.0, 1.0, 3.0, 2.0, 9.0]
    assert modelfit.peak(times, values, 0.5, 3.5) == (3.0, 2.0)
    with pytest.raises(ValueError):
        modelfit.peak(times, values, 10, 11)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
])
def test_resample_refuses_garbled_traces(times, values):
    with pytest.raises(ValueError):
        modelfit.resample(times, values)


def test_amplifier_fit_refuses_a_flat_output():
    with pytest.raises(ValueError, match="did not move"):
        modelfit.fit_amplifier(TIMES, pulse(), np.zeros_like(TIMES))


def test_window_counts_follow_the_veto():
    times = np.arange(12.0)
    lower = [0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    upper = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0]
    assert modelfit.window_counts(times, lower, upper, 0.5) == 2
    with pytest.raises(ValueError):
        modelfit.window_counts(times, lower, upper[:-1], 0.5)


@pytest.mark.parametrize("tau", [80e-9, 200e-9])
def test_paralyzable_dead_time_of_a_known_curve(tau):
    rates = np.array([1e6, 2e6, 4e6, 8e6])
    assert modelfit.paralyzable_dead_time(rates, rates * np.exp(-rates * tau)) == pytest.approx(tau, rel=1e-4)


def test_paralyzable_dead_time_refuses_more_counts_than_photons():
    with pytest.raises(ValueError, match="between zero"):
        modelfit.paralyzable_dead_time([1e6, 2e6], [1.2e6, 1e6])

