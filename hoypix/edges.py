"""Edges and per-hit outcomes from sampled logic waveforms."""

import math


def read_columns(path, columns):
    """Rows of a wrdata file as lists, one list per column; every line must have them all."""
    table = [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path.name} line {number}: expected {columns} columns, found {len(fields)}")
        for column, field in enumerate(fields):
            value = float(field)
            if math.isnan(value):
                raise ValueError(f"{path.name} line {number}: not a number")
            table[column].append(value)
    if len(table[0]) < 2:
        raise ValueError(f"{path.name} holds no waveform")
    return table


def rising_edges(times, values, level):
    """Times at which values cross level going up, interpolated between samples."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("edges need matching time and value lists")
    edges = []
    for k in range(1, len(values)):
        if values[k - 1] < level <= values[k]:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return edges


def runts(times, values, low, high):
    """Times of pulses that rise above low and fall back below it without reaching high."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("runts need matching time and value lists")
    if not low < high:
        raise ValueError("the runt levels must rise from low to high")
    found = []
    start = None
    reached = False
    for time, value in zip(times, values):
        if start is None and value > low:
            start, reached = time, False
        if start is not None:
            reached = reached or value >= high
            if value <= low:
                if not reached:
                    found.append(start)
                start = None
    return found


def outcomes(hits, window, lo_edges, hi_edges, counted):
    """Lost and doubled hits against the window rule.

    hits are the hit times, window the time after each hit in which its
    edges fall, and counted the counter's increase for each hit. A hit
    whose lower comparator fired and whose upper one did not must count
    exactly once, and any other hit not at all. A lost hit should have
    counted and did not; a doubled hit counted more than it should.
    """
    if len(hits) != len(counted):
        raise ValueError(f"{len(hits)} hits but {len(counted)} counts")
    if window <= 0:
        raise ValueError("window must be positive")
    lost = doubled = chatter = 0
    for start, count in zip(hits, counted):
        fired_lo = sum(start <= edge < start + window for edge in lo_edges)
        fired_hi = any(start <= edge < start + window for edge in hi_edges)
        expected = int(fired_lo > 0 and not fired_hi)
        lost += count < expected
        doubled += count > expected
        chatter += fired_lo > 1
    return lost, doubled, chatter
