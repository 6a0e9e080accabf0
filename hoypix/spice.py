"""ngspice sessions for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:$|\s)")
SENTINEL = "@@hoypix_done@@"


class SpiceError(RuntimeError):
    pass


def corner():
    """Read the corner that signoff hands to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("missing signoff settings: " + ", ".join(missing))
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    settings["ileak"] = os.environ.get("SIGNOFF_ILEAK", "")
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for key in ("header", "netlist"):
        if not Path(settings[key]).is_file():
            raise SpiceError(f"signoff {key} file {settings[key]} is missing")
    return settings


def parse_figures(text):
    """Collect every 'name = number' line, in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


DEFAULT_LEAKAGE = "20n"


def compose(settings, body, overrides=""):
    """Build a deck from the corner's header, the leaf cells, the analog top and a bench body."""
    if not settings["ileak"]:
        # rows without a leakage sweep run at the larger leakage
        overrides = f".param ileak={DEFAULT_LEAKAGE}\n" + overrides
    parts = [
        "* hoypix command bench at " + settings["corner"],
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {ROOT / 'cells' / 'hoypix_afe.spice'}",
        overrides,
        body.replace("$ROOT", str(ROOT)),
        ".end",
    ]
    return "\n".join(part for part in parts if part) + "\n"


class Session:
    """One ngspice process in pipe mode, driven command by command."""

    def __init__(self, deck, workdir, name, nodesets=False):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(SPICEINIT)
        if nodesets:
            self.nodesets = operating_point(deck, self.workdir, name, [] if nodesets is True else nodesets)
            deck = insert_lines(deck, self.nodesets, name)
        self.deck = self.workdir / f"{name}.sp"
        self.deck.write_text(deck)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(self.deck)], cwd=self.workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        startup = self.command("")
        if re.search(r"^\s*Error", startup, re.M) or "could not find" in startup:
            self.close()
            raise SpiceError(f"{name}: the deck did not load, see {self.log.name}")

    def command(self, text):
        self.process.stdin.write(text + f"\necho {SENTINEL}\n")
        self.process.stdin.flush()
        received = ""
        while True:
            chunk = os.read(self.process.stdout.fileno(), 65536).decode(errors="replace")
            if not chunk:
                self.log.write(received)
                raise SpiceError(f"ngspice stopped, see {self.log.name}")
            received += chunk
            # ngspice asks on the terminal when a parameter is undefined, and would wait forever
            if "Run Spice anyway?" in received:
                self.log.write(received)
                raise SpiceError(f"ngspice found undefined parameters, see {self.log.name}")
            lines = received.split("\n")
            if any(line.strip() == SENTINEL for line in lines[:-1]):
                break
        self.log.write(received)
        before = []
        for line in lines:
            if line.strip() == SENTINEL:
                break
            before.append(line)
        return "\n".join(before) + "\n"

    def run(self, analysis):
        output = self.command(analysis)
        # A failed operating point turns silently into a transient one, which can leave
        # the 1 s sensor filter and the holder far from their settled state.
        if re.search(r"simulation interrupted|Transient solution failed|timestep too small|singular matrix|Transient op started|^\s*Error", output, re.I | re.M):
            raise SpiceError(f"analysis '{analysis}' failed, see {self.log.name}")
        return output

    def measure(self, statement):
        """Run one meas statement and return its value; a failed measure raises."""
        name = statement.split()[2]
        output = self.command(statement)
        if "failed" in output or "Error" in output:
            raise SpiceError(f"measure failed: {statement}")
        values = parse_figures(output).get(name)
        if not values:
            raise SpiceError(f"measure printed nothing: {statement}")
        return values[-1]

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *args):
        self.close()


NODE_VALUE = re.compile(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def insert_lines(deck, lines, name):
    """The deck with lines added just before its .end."""
    body, end = deck.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise SpiceError(f"{name}: the deck does not close with .end")
    return "\n".join([body, *lines, ".end"]) + "\n"


# Operating points tried from the node voltages of ngspice's transient fallback, after the
# start lines and the deck alone have failed. A count, not a time.
FALLBACK_RETRIES = 3


def nodesets_from(path):
    """A .nodeset line for every node voltage of a 'print all' file."""
    lines = []
    for line in path.read_text().splitlines():
        match = NODE_VALUE.match(line)
        if match:
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    return lines


def operating_point(deck, workdir, name, start=()):
    """A .nodeset line for every node of the deck, from its own operating point.

    A search runs many transients on one deck, and each starts from an operating
    point. Without a guess the channel's needs gmin stepping and takes several
    seconds, which was more than half of every transient; from these nodesets it
    converges at once. The start lines, nodesets of a nearby deck, are tried first.

    ngspice reports a failed operating point on stderr, and its fallback, a
    pseudo-transient, leaves the slow nodes unsettled (the timer of the bandgap's
    start-up hold, the holder, the sensor's filter), so it counts as a failure. Its
    node voltages are near the operating point, though, so after the start lines and
    the deck alone have failed, the operating point is tried again from them, at
    most FALLBACK_RETRIES times; gmin stepping of the whole channel fails or not
    with small changes to the circuit or its mismatch, and in the trim bench's 30
    samples this found the operating point where both first tries had failed.
    """
    values = workdir / f"{name}_op.txt"
    probe = workdir / f"{name}_op.sp"
    log = workdir / f"{name}_op.log"

    guesses = [list(start), []] if start else [[]]
    tries = retries = 0
    while guesses:
        guess = guesses.pop(0)
        tries += 1
        probe.write_text(insert_lines(deck, [*guess, ".control", "op", f"print all > {values}", ".endc"], name))
        values.unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", str(probe)], cwd=workdir, capture_output=True, text=True)
        output = result.stdout + result.stderr
        log.write_text(output)
        printed = result.returncode == 0 and values.is_file()
        error = re.search(r"^\s*Error|aborted|singular", output, re.M | re.I)
        fallback = re.search(r"Transient op started", output, re.I)
        if printed and not error and not fallback:
            break
        if printed and not error and fallback and not guesses and retries < FALLBACK_RETRIES:
            found = nodesets_from(values)
            if found:
                retries += 1
                guesses.append(found)
    else:
        raise SpiceError(f"{name}: the operating point for the nodesets failed after {tries} tries, see {name}_op.log")
    lines = nodesets_from(values)
    if not lines:
        raise SpiceError(f"{name}: the operating point printed no node voltages")
    return lines


def run_bench(main, label):
    """Run a command bench, turning a simulation or measurement fault into a failing exit."""
    try:
        main()
    except (SpiceError, ValueError, OSError) as problem:
        print(f"{label} failed: {problem}", file=sys.stderr)
        sys.exit(1)
