"""Reset test of the logic in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .spice import ROOT

SOURCES = [ROOT / "benches" / "logic_reset.sv", ROOT / "rtl" / "hoypix_logic.sv"]
RESULT = re.compile(r"^unknown_outputs = (\d+)\s*$", re.M)


class ResetError(RuntimeError):
    pass


def unknown_outputs(text):
    """The one unknown_outputs figure of a simulation log."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ResetError(f"expected one unknown_outputs line, found {len(found)}")
    return int(found[0])


def simulate(workdir):
    """Compile and run the reset testbench in workdir and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not on the PATH")
    image = Path(workdir) / "logic_reset.vvp"

    # Compile with warnings, less the timescale one, because the logic leaves its
    # timescale to the testbench.
    print("compiling the reset testbench in Icarus", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetError("the reset testbench did not compile")

    # Run and pass the progress lines through
    print("running the reset testbench", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        sys.stdout.write(output)
        raise ResetError(f"vvp exited with {result.returncode}")
    if "$finish called" not in output:
        sys.stdout.write(output)
        raise ResetError("the reset testbench stopped before its end")
    return output


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if workdir:
        Path(workdir).mkdir(parents=True, exist_ok=True)
        output = simulate(workdir)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            output = simulate(scratch)
    count = unknown_outputs(output)
    for line in output.splitlines():
        if not RESULT.match(line) and "$finish" not in line:
            print(line)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, OSError, subprocess.SubprocessError) as problem:
        print(f"logic_reset failed: {problem}", file=sys.stderr)
        sys.exit(1)
