"""Settling time of every start-up current a deck wrote.

The self-biased blocks are the bias cell's constant-gm core and its bandgap, each
read at one leg. The row's figure is the later of the two; the whole channel's
supply current is printed apart.
"""

import os
from pathlib import Path

from .measure import settle_time
from .spice import run_bench

SELF_BIASED = ("core", "bandgap")


def read_trace(path):
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path.name} line {number}: expected 2 columns, found {len(fields)}")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    if len(times) < 2:
        raise ValueError(f"{path.name} holds no trace")
    return times, values


def settle_times(folder):
    """Settling time in seconds of each startup_<block>.txt, by block."""
    files = sorted(folder.glob("startup_*.txt"))
    if not files:
        raise ValueError(f"no startup_*.txt in {folder}")
    found = {}
    for path in files:
        times, values = read_trace(path)
        found[path.stem[8:]] = (settle_time(times, values, 0.05), values[-1])
    missing = [block for block in SELF_BIASED if block not in found]
    if missing:
        raise ValueError(f"no start-up trace of {', '.join(missing)} in {folder}")
    return found


def row_figure(found):
    """The row's figure: the later settling time of the self-biased blocks."""
    return max(found[block][0] for block in SELF_BIASED)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = settle_times(folder)
    for block, (settled, final) in found.items():
        print(f"{block}: final current {final * 1e6:.3f} uA")
        print(f"{block}_settle_us = {settled * 1e6:.3f}")
    print(f"settle_us = {row_figure(found) * 1e6:.3f}")


if __name__ == "__main__":
    run_bench(main, "start-up")
