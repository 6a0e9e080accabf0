"""Tests of the bench measurements."""

import math

import pytest

from hoypix import measure


def test_pulse_current_carries_the_charge():
    assert measure.pulse_current(6000, 10e-9) * 10e-9 == pytest.approx(6000 * measure.ELECTRON)


def test_counts_from_bits_reads_least_significant_first():
    assert measure.counts_from_bits([1.0, 0.0, 1.0] + [0.0] * 9) == 5
    assert measure.counts_from_bits([0.0, 1.0]) == 2
    with pytest.raises(ValueError):
        measure.counts_from_bits([])
    with pytest.raises(ValueError):
        measure.counts_from_bits([math.nan])


def test_window_errors_count_misses_and_extra_counts():
    assert measure.window_errors([(1, 0), (0, 1)], [(1, 0), (0, 1)]) == 0
    assert measure.window_errors([(1, 0), (0, 0)], [(0, 0), (0, 2)]) == 3
    with pytest.raises(ValueError):
        measure.window_errors([(1, 0)], [])


def two_pole(frequency, gain, first, second):
    """Loop gain of gain / ((1 + jf/first)(1 + jf/second))."""
    value = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return 20 * math.log10(abs(value)), math.degrees(math.atan2(value.imag, value.real))


def sweep(gain, first, second):
    frequencies = [10 ** (k / 50) for k in range(0, 500)]
    points = [two_pole(f, gain, first, second) for f in frequencies]
    return frequencies, [p[0] for p in points], [p[1] for p in points]


def test_phase_margin_of_a_two_pole_loop():
    # gain 1e5, poles at 10 Hz and 1 MHz: crossing near 786 kHz with 51.8 degrees
    margin, crossing = measure.phase_margin(*sweep(1e5, 10.0, 1e6))
    assert crossing == pytest.approx(786e3, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_phase_margin_goes_negative_past_minus_180():
    frequencies = [1, 10, 100, 1000]
    margin, _ = measure.phase_margin(frequencies, [40, 20, -1, -20], [-90, -170, -200, -210])
    assert margin < 0


def test_phase_margin_takes_the_worst_crossing_of_a_band():
    # below unity at both ends, above it in between: judged where it falls out
    frequencies = [1, 10, 100, 1000, 10000]
    margin, crossing = measure.phase_margin(frequencies, [-10, 5, 5, -5, -20], [180, 90, 0, -100, -150])
    assert 1000 > crossing > 100
    assert margin == pytest.approx(180 - 50, abs=1)


def test_phase_margin_reads_a_lead_above_180_as_a_lag():
    # +225 degrees at the crossing is the same point as a 135 degree lag
    margin, _ = measure.phase_margin([1, 10, 100], [10, 1, -1], [200, 225, 225])
    assert margin == pytest.approx(45, abs=0.5)


def test_phase_margin_refuses_a_loop_without_a_crossing():
    with pytest.raises(ValueError):
        measure.phase_margin([1, 10], [-1, -2], [0, 0])
    with pytest.raises(ValueError):
        measure.phase_margin([1, 10], [20, 10], [0, 0])
    with pytest.raises(ValueError):
        measure.phase_margin([1], [20], [0])


def test_settle_time_of_a_known_step():
    times = [k * 1e-6 for k in range(40)]
    values = [1 - math.exp(-t / 4e-6) for t in times]
    # within 5 % once exp(-t/tau) < 0.05 of the last value: t > 3 tau
    assert measure.settle_time(times, values) == pytest.approx(12e-6, abs=1.01e-6)


def test_settle_time_ignores_ripple_on_the_last_samples():
    times = [k * 0.1e-6 for k in range(600)]
    values = [1 - math.exp(-t / 4e-6) + (0.004 if k % 2 else -0.004) * (t > 50e-6) for k, t in enumerate(times)]
    odd = measure.settle_time(times, values)
    even = measure.settle_time(times[:-1], values[:-1])
    assert odd == pytest.approx(12e-6, abs=0.2e-6)
    assert even == pytest.approx(odd, abs=0.05e-6)


def test_settle_time_refuses_bad_traces():
    with pytest.raises(ValueError):
        measure.settle_time([0, 1], [1, 0])
    with pytest.raises(ValueError):
        measure.settle_time([0], [1])
    with pytest.raises(ValueError):
        measure.settle_time([0, 1, 2], [0, 1])


def run_search(search, function):
    while not search.done:
        search.feed(function(search.next()))
    return search


@pytest.mark.parametrize("guess", [900.0, 1600.0, 1400.0])
def test_false_position_finds_a_falling_root(guess):
    # a saturating proxy, flat far from its root, like a comparator stage
    search = run_search(measure.FalsePosition(guess, 150.0, 2.0, 0.001, falling=True),
                        lambda charge: 0.9 * math.tanh((1234.0 - charge) / 120.0))
    assert search.result == pytest.approx(1234.0, abs=2.0)
    assert search.evaluations < 12


def test_false_position_finds_a_rising_root_and_beats_bisection():
    search = run_search(measure.FalsePosition(0.70, 4e-3, 0.1e-3, 0.0, falling=False),
                        lambda volts: 20.0 * (volts - 0.7312) + 3.0 * (volts - 0.7312) ** 2)
    assert search.result == pytest.approx(0.7312, abs=0.1e-3)
    # bisection over the same 16 mV needs seven evaluations for 0.1 mV
    assert search.evaluations <= 6


def test_false_position_direction_matters():
    # told the wrong direction, it steps away from the root and gives up
    with pytest.raises(ValueError):
        run_search(measure.FalsePosition(1000.0, 100.0, 2.0, falling=False, limit=12),
                   lambda charge: 1500.0 - charge)


def test_false_position_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.FalsePosition(0.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.FalsePosition(0.0, 1.0, -1.0)
    search = measure.FalsePosition(0.0, 1.0, 0.1)
    with pytest.raises(ValueError):
        search.feed(math.nan)
    with pytest.raises(ValueError):
        search.feed(None)


@pytest.mark.parametrize("step", [80.0, -80.0])
def test_code_for_follows_the_sign_of_the_step(step):
    # 250 e below the target: three codes up for a rising trim, three down for a falling one
    code = measure.code_for(1800.0, 1550.0, 8, step)
    assert code == (11 if step > 0 else 5)
    assert measure.code_for(1800.0, 1800.0, 8, step) == 8


def test_code_for_clamps_and_refuses_a_zero_step():
    assert measure.code_for(5000.0, 1000.0, 8, 80.0) == 15
    assert measure.code_for(0.0, 1000.0, 8, 80.0) == 0
    with pytest.raises(ValueError):
        measure.code_for(1800.0, 1500.0, 8, 0.0)


def test_false_position_halves_a_bracket_of_saturated_values():
    # a comparator that snaps: the search must still close on the edge
    search = run_search(measure.FalsePosition(1400.0, 150.0, 8.0, 0.01, falling=True, saturation=0.8),
                        lambda charge: 0.9 if charge < 1234.5 else -0.9)
    assert search.result == pytest.approx(1234.5, abs=4.0)
    assert search.evaluations <= 9
