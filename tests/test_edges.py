"""Tests of the edge and hit-outcome measurements."""

import pytest

from hoypix import edges

DIVIDER = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.end\n"


def test_rising_edges_are_interpolated_and_falling_ones_ignored():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 0.0, 0.0, 2.0, 0.0]
    assert edges.rising_edges(times, values, 0.5) == pytest.approx([0.5, 3.25])


def test_rising_edges_refuse_short_or_unequal_traces():
    with pytest.raises(ValueError):
        edges.rising_edges([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        edges.rising_edges([0.0], [0.0], 0.5)


def test_outcomes_find_a_lost_and_a_doubled_hit():
    hits = [0.0, 10.0, 20.0, 30.0]
    lo = [1.0, 11.0, 11.5, 21.0, 31.0]
    hi = [31.2]
    counted = [1, 0, 2, 0]
    # hit 1 chattered and its toggles cancelled, hit 2 counted twice, hit 3 was vetoed
    assert edges.outcomes(hits, 5.0, lo, hi, counted) == (1, 1, 1)


def test_outcomes_count_a_vetoed_hit_that_was_counted_as_doubled():
    assert edges.outcomes([0.0, 10.0], 5.0, [1.0, 11.0], [1.5], [1, 1]) == (0, 1, 0)
    assert edges.outcomes([0.0, 10.0], 5.0, [1.0, 11.0], [11.5], [1, 1]) == (0, 1, 0)


def test_outcomes_of_a_hit_below_threshold():
    assert edges.outcomes([0.0], 5.0, [], [], [0]) == (0, 0, 0)
    assert edges.outcomes([0.0], 5.0, [], [], [1]) == (0, 1, 0)


def test_outcomes_refuse_mismatched_inputs():
    with pytest.raises(ValueError):
        edges.outcomes([0.0, 10.0], 5.0, [], [], [0])
    with pytest.raises(ValueError):
        edges.outcomes([0.0], 0.0, [], [], [0])


def test_read_columns_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    assert edges.read_columns(good, 4)[3] == [2.0, 4.0]
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 3 1\n")
    with pytest.raises(ValueError):
        edges.read_columns(short, 4)
    missing = tmp_path / "nan.txt"
    missing.write_text("0 1 0 nan\n1 3 1 4\n")
    with pytest.raises(ValueError):
        edges.read_columns(missing, 4)
    with pytest.raises(OSError):
        edges.read_columns(tmp_path / "absent.txt", 4)


def test_thin_keeps_the_corners_of_an_edge():
    from hoypix.channel import thin
    times = [0.0, 1.0, 2.0, 3.0, 3.5, 4.0, 5.0, 6.0]
    values = [0.0, 0.0, 0.0, 0.0, 0.9, 1.8, 1.8, 1.8]
    kept = thin(times, values)
    assert kept == [(0.0, 0.0), (3.0, 0.0), (3.5, 0.9), (4.0, 1.8), (6.0, 1.8)]


def test_thin_keeps_a_falling_edge_and_refuses_a_garbled_trace():
    from hoypix.channel import thin
    kept = thin([0.0, 1.0, 2.0, 3.0], [1.8, 1.8, 0.0, 0.0])
    assert kept == [(0.0, 1.8), (1.0, 1.8), (2.0, 0.0), (3.0, 0.0)]
    with pytest.raises(ValueError):
        thin([0.0, 1.0], [0.0])


def test_nodesets_refuse_a_deck_without_end(tmp_path):
    from hoypix.spice import SpiceError, operating_point
    with pytest.raises(SpiceError):
        operating_point("* title\nr1 a 0 1k\n", tmp_path, "open")


def nodeset_values(deck):
    """Node names and values of a deck's .nodeset lines."""
    return dict(line[len(".nodeset v("):].split(")=") for line in deck.splitlines() if line.startswith(".nodeset"))


def test_nodesets_of_a_divider(tmp_path):
    from hoypix.spice import insert_lines, operating_point
    deck = insert_lines(DIVIDER, operating_point(DIVIDER, tmp_path, "divider"), "divider")
    values = nodeset_values(deck)
    assert float(values["b"]) == pytest.approx(1.5)
    assert float(values["a"]) == pytest.approx(2.0)
    assert deck.rstrip().endswith(".end")


def test_runts_find_only_the_pulse_that_stops_short():
    times = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    values = [0, 0.9, 0, 0, 1.8, 1.8, 0, 0.1, 0.05, 0]
    assert edges.runts(times, values, 0.18, 1.62) == [1]
    assert edges.runts(times, [value * 2 for value in values], 0.36, 3.24) == [1]
    assert edges.runts(times, values, 0.18, 0.8) == []


def test_runts_refuse_swapped_levels_and_short_traces():
    with pytest.raises(ValueError):
        edges.runts([0, 1], [0, 1], 1.62, 0.18)
    with pytest.raises(ValueError):
        edges.runts([0], [0], 0.18, 1.62)


def test_nodesets_retry_without_start_lines_that_fail(tmp_path):
    from hoypix.spice import insert_lines, operating_point
    lines = operating_point(DIVIDER, tmp_path, "divider", ["vfirst b 0 1", "vsecond b 0 2"])
    values = nodeset_values(insert_lines(DIVIDER, lines, "divider"))
    assert float(values["b"]) == pytest.approx(1.5)


def test_nodesets_refuse_a_deck_whose_operating_point_fails(tmp_path):
    from hoypix.spice import SpiceError, operating_point
    loop = "* sources in a loop\nv1 a 0 2\nv2 a 0 1\nr1 a 0 1k\n.end\n"
    with pytest.raises(SpiceError):
        operating_point(loop, tmp_path, "loop", [".nodeset v(a)=1"])


def fake_ngspice(monkeypatch, outcomes):
    """Stand in for ngspice -b: each call writes the probe's print file and reports one outcome."""
    import re
    import subprocess
    import hoypix.spice
    probes = []

    def run(command, cwd, capture_output, text):
        probe = open(command[-1]).read()
        probes.append(probe)
        outcome, value = outcomes[min(len(probes), len(outcomes)) - 1]
        target = re.search(r"print all > (\S+)", probe).group(1)
        with open(target, "w") as handle:
            handle.write(f"a = 2.0\nb = {value}\n")
        note = "Note: Transient op started\nNote: Transient op finished successfully\n" if outcome == "fallback" else ""
        return subprocess.CompletedProcess(command, 0, note, "")

    monkeypatch.setattr(hoypix.spice.subprocess, "run", run)
    return probes


def test_nodesets_retry_from_the_transient_fallback(tmp_path, monkeypatch):
    from hoypix.spice import insert_lines, operating_point
    probes = fake_ngspice(monkeypatch, [("fallback", 1.2), ("fallback", 1.4), ("op", 1.5)])
    lines = operating_point(DIVIDER, tmp_path, "divider", [".nodeset v(b)=1"])
    assert float(nodeset_values(insert_lines(DIVIDER, lines, "divider"))["b"]) == pytest.approx(1.5)
    assert len(probes) == 3
    assert ".nodeset v(b)=1.4" in probes[2]


def test_nodesets_stop_after_the_fallback_retries(tmp_path, monkeypatch):
    from hoypix.spice import FALLBACK_RETRIES, SpiceError, operating_point
    probes = fake_ngspice(monkeypatch, [("fallback", 1.4)])
    with pytest.raises(SpiceError):
        operating_point(DIVIDER, tmp_path, "divider")
    assert len(probes) == 1 + FALLBACK_RETRIES
