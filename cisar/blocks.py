# ------------------------------------------------------------------
# blocks.py  block runs of the model in ngspice
# ------------------------------------------------------------------

import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# four ngspice runs at once, one thread each
PARALLEL = 4

# lines of an ngspice log that void a run
FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
    r"no such vector|unable to open|is not a valid .* line|^undefined parameter|"
    r"too (few|many) parameters for subcircuit|measure .* failed|^\s*\S+\s*=\s*failed",
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(Exception):
    """A block run that failed, or printed less than the model needs."""


class Run:
    """One block run: a deck template, its parameters and its log."""

    def __init__(self, name, template, params=None):
        self.name = name
        self.template = Path(template)
        self.params = dict(params or {})
        self.log = ""

    def figure(self, name):
        """Last value printed as 'name = number'."""
        found = [value for key, value in FIGURE.findall(self.log) if key == name]
        if not found:
            raise SimulationError(f"{self.name}: no figure {name} in its log")
        return float(found[-1])

    def rows(self, tag):
        """Numbers of each line that starts with tag, as lists of floats."""
        rows = []
        for line in self.log.splitlines():
            fields = line.split()
            if fields and fields[0] == tag:
                try:
                    rows.append([float(field) for field in fields[1:]])
                except ValueError:
                    raise SimulationError(f"{self.name}: '{line.strip()}' is not a row of numbers")
        if not rows:
            raise SimulationError(f"{self.name}: no '{tag}' lines in its log")
        return rows


def deck(template, header, netlist, params=None):
    """A deck from a template, with the corner's header and cells included.

    The title line stays first. $ROOT becomes the project's root, and
    each entry of params replaces the value of the one .param line of
    that name.
    """
    lines = Path(template).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        body, count = re.subn(
            rf"(?im)^(\.param\s+{re.escape(name)}\s*=\s*)\S+", rf"\g<1>{value}", body
        )
        if count != 1:
            raise SimulationError(f"{template}: no single .param {name} to set")
    return f'{lines[0]}\n.include "{header}"\n.include "{netlist}"\n{body}\n'


def simulate(runs, folder, header, netlist):
    """Write each run's deck into folder and run them, four at a time.

    Every run must end cleanly, or SimulationError names the first that
    did not.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waiting = list(runs)
    active = []
    failures = []

    while waiting or active:
        while waiting and len(active) < PARALLEL:
            run = waiting.pop(0)
            path = folder / f"{run.name}.sp"
            path.write_text(deck(run.template, header, netlist, run.params))
            output = open(folder / f"{run.name}.log", "w")
            # stdbuf keeps stderr lines out of the middle of printed numbers
            process = subprocess.Popen(
                ["stdbuf", "-oL", "ngspice", "-b", path.name],
                cwd=folder, stdout=output, stderr=subprocess.STDOUT,
            )
            active.append((run, process, output))

        time.sleep(0.2)
        for entry in list(active):
            run, process, output = entry
            if process.poll() is None:
                continue
            active.remove(entry)
            output.close()
            run.log = (folder / f"{run.name}.log").read_text(errors="replace")
            failure = FAILURE.search(run.log)
            if failure:
                failures.append(f"{folder / run.name}.log: {failure.group(0).strip()}")
            elif process.returncode != 0:
                failures.append(f"{folder / run.name}.log: ngspice exit code {process.returncode}")

    if failures:
        raise SimulationError("; ".join(failures))
    return runs
