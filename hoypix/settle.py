"""Settling time of every start-up current a deck wrote."""

import os
from pathlib import Path

from .measure import settle_time
from .spice import run_bench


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(folder.glob("startup_*.txt"))
    if not files:
        raise ValueError(f"no startup_*.txt in {folder}")
    for path in files:
        times, values = read_trace(path)
        settled = settle_time(times, values, 0.05)
        block = path.stem[8:]
        print(f"{block}: final current {values[-1] * 1e6:.3f} uA")
        # Only the bias cell biases itself; the whole channel's current is printed apart.
        name = "settle_us" if block == "bias" else f"{block}_settle_us"
        print(f"{name} = {settled * 1e6:.3f}")


if __name__ == "__main__":
    run_bench(main, "start-up")
