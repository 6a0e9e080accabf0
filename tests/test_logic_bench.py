"""Tests of the logic bench's window and gate rule."""

import math

import pytest

from hoypix import logic_bench as bench

OPEN = [(0.0, 1)]
CLOSED = []
FALL = 850.5e-9
RISE = FALL - 60e-9
# a read well after every count of these tests has landed
LATE = 20e-6


def rule(lo, hi=(), gates=(OPEN, OPEN), resets=(), reads=(LATE,)):
    return bench.expected_counts(list(lo), list(hi), list(gates), list(resets), list(reads))


def test_a_clean_pulse_counts_in_both_open_counters():
    assert rule([(RISE, FALL)]) == [(1, 1)]


def test_the_count_lands_as_comp_lo_falls():
    assert bench.landing(FALL) == pytest.approx((FALL, FALL + bench.MARGIN))
    before, after = FALL - 5e-9, FALL + 5e-9
    assert rule([(RISE, FALL)], reads=[before, after]) == [(0, 0), (1, 1)]
    with pytest.raises(bench.BenchError):
        rule([(RISE, FALL)], reads=[FALL + 0.5e-9])


def test_comp_hi_vetoes_before_with_and_after_the_rise():
    for start, end in ((RISE - 20e-9, RISE + 10e-9), (RISE, RISE + 10e-9), (RISE + 20e-9, FALL - 10e-9)):
        assert rule([(RISE, FALL)], hi=[(start, end)]) == [(0, 0)]


def test_comp_hi_outside_the_pulse_does_not_veto():
    assert rule([(RISE, FALL)], hi=[(RISE - 40e-9, RISE - 20e-9)]) == [(1, 1)]
    assert rule([(RISE, FALL)], hi=[(FALL + 10e-9, FALL + 30e-9)]) == [(1, 1)]


def test_gates_are_taken_at_the_rise_in_either_direction():
    closing = [(0.0, 1), (RISE + 10e-9, 0)]
    opening = [(RISE + 10e-9, 1)]
    assert rule([(RISE, FALL)], gates=(closing, opening)) == [(1, 0)]
    assert rule([(RISE, FALL)], gates=(opening, closing)) == [(0, 1)]


def test_reset_clears_earlier_counts_and_drops_a_pending_one():
    second_rise = FALL + 60e-9
    second_fall = second_rise + 60e-9
    resets = [(FALL + 10e-9, FALL + 30e-9)]
    reads = [FALL + 5e-9, FALL + 20e-9, FALL + 40e-9, LATE]
    assert rule([(RISE, FALL), (second_rise, second_fall)], resets=resets, reads=reads) == \
        [(1, 1), (0, 0), (0, 0), (1, 1)]
    dropped = [(RISE + 10e-9, RISE + 20e-9)]
    assert rule([(RISE, FALL)], resets=dropped) == [(0, 0)]


def test_counts_saturate_at_full_scale():
    rises = [RISE + index * 100e-9 for index in range(4100)]
    lo = [(rise, rise + 60e-9) for rise in rises]
    assert rule(lo, reads=[1.0]) == [(4095, 4095)]


def test_falls_apart_by_the_shortest_spacing_count_twice():
    second_fall = FALL + bench.SHORTEST_SPACING
    lo = [(RISE, FALL), (second_fall - 4e-9, second_fall)]
    assert rule(lo) == [(2, 2)]
    assert rule(lo, reads=[FALL + 10e-9]) == [(1, 1)]


def test_close_or_ambiguous_stimuli_are_refused():
    with pytest.raises(bench.BenchError):
        rule([(RISE, FALL), (FALL + 5e-9, FALL + bench.SHORTEST_SPACING - 1e-9)])
    with pytest.raises(bench.BenchError):
        rule([(RISE, FALL)], hi=[(RISE - 20e-9, RISE + 0.5e-9)])
    with pytest.raises(bench.BenchError):
        rule([(RISE, FALL)], reads=[FALL + 0.5e-9])
    with pytest.raises(bench.BenchError):
        rule([(RISE, math.inf)])


def test_pulses_and_edges_of_a_sampled_trace():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.5, 1.5, 0.0, 0.0]
    initial, changes = bench.edges_of(times, values, level=0.75)
    assert initial == 0
    assert changes == [(pytest.approx(0.5), 1), (pytest.approx(2.5), 0)]
    assert bench.pulses(changes) == [(pytest.approx(0.5), pytest.approx(2.5))]
    assert bench.low_intervals([(0.0, 0), (2.0, 1), (5.0, 0)]) == [(0.0, 2.0), (5.0, math.inf)]


def test_garbled_traces_are_refused():
    with pytest.raises(bench.BenchError):
        bench.edges_of([0.0, 1.0], [0.0])
    with pytest.raises(bench.BenchError):
        bench.pulses([(2.0, 1), (1.0, 0)])
    with pytest.raises(bench.BenchError):
        bench.pulses([(1.0, 2)])


def test_the_direct_cases_ask_for_every_outcome():
    stimulus = bench.direct_stimulus()
    expected = bench.expected_counts(bench.pulses(stimulus.lo), bench.pulses(stimulus.hi),
                                     [stimulus.gate0, stimulus.gate1],
                                     bench.low_intervals(stimulus.reset), stimulus.reads)
    steps = {(after[0] - before[0], after[1] - before[1]) for before, after in zip(expected, expected[1:])}
    assert {(0, 0), (1, 1), (1, 0)} <= steps
    assert (0, 0) in expected[1:]


def test_each_hit_takes_the_comparator_pulses_until_the_next_hit():
    hits = [(1e-6, 6000), (2e-6, 20000), (3e-6, 1000)]
    lo = [(1.02e-6, 1.06e-6), (2.02e-6, 2.09e-6)]
    hi = [(2.03e-6, 2.06e-6)]
    assert bench.fired(hits, lo, hi) == [(1, 0), (1, 1), (0, 0)]
    assert bench.fired(hits, hi, lo) == [(0, 1), (1, 1), (0, 0)]


def test_the_window_classes_of_the_model_charges():
    assert [bench.charge_class(charge) for charge in (bench.BELOW_E, bench.INSIDE_E, bench.ABOVE_E)] == \
        [(0, 0), (1, 0), (1, 1)]
    with pytest.raises(bench.BenchError):
        bench.charge_class(3000)


def test_the_model_cases_change_gates_and_reset_inside_their_hits():
    stimulus, hits = bench.model_stimulus()
    assert len(stimulus.reads) == len(bench.MODEL_CASES)
    assert len(stimulus.inside) == 3
    for _, time in stimulus.inside:
        assert any(0 < time - start < 100e-9 for start, _ in hits)
