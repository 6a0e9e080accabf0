"""Phase margin of every loop-gain file a deck wrote."""

import os
from pathlib import Path

from .measure import phase_margin
from .spice import run_bench


def read_loop(path):
    """Frequency, magnitude in dB and phase in degrees from wrdata columns."""
    frequency, magnitude, phase = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path.name} line {number}: expected 4 columns, found {len(fields)}")
        values = [float(field) for field in fields]
        frequency.append(values[0])
        magnitude.append(values[1])
        phase.append(values[3])
    if len(frequency) < 2:
        raise ValueError(f"{path.name} holds no loop gain")
    return frequency, magnitude, phase


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(folder.glob("loop_*.txt"))
    if not files:
        raise ValueError(f"no loop_*.txt in {folder}")
    for path in files:
        margin, crossing = phase_margin(*read_loop(path))
        print(f"loop {path.stem[5:]}: crossing at {crossing / 1e6:.4g} MHz")
        print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    run_bench(main, "loop gain")
