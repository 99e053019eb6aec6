import os
import re
import subprocess
from pathlib import Path

from tabcell import kits

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+[a-z]+\s*=.*)?\s*$")
PROBLEM = re.compile(r"\berror\b|failed", re.IGNORECASE)
AID_FAILED = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)
RECOVERED = re.compile(r"stepping completed|transient op finished successfully", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def parse_figures(text):
    """Every `name = number` line of an ngspice log; a name printed twice is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        if name in figures:
            raise SimulationError(f"figure {name} is printed more than once")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} has no number: {line.strip()}") from None
    return figures


def problems(log):
    """The lines of an ngspice log that report an error or a failure.

    To find an operating point ngspice tries gmin stepping, then source stepping, then a transient
    from zero, and notes each aid that fails. Such a note is no problem when a later aid succeeds
    before any other failure is logged, since the analysis then goes on from a converged point.
    """
    lines = log.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not PROBLEM.search(line):
            continue
        if AID_FAILED.search(line) and _recovered(lines[index + 1:]):
            continue
        found.append(line.strip())
    return found


def _recovered(later):
    for line in later:
        if RECOVERED.search(line):
            return True
        if PROBLEM.search(line) and not AID_FAILED.search(line):
            return False
    return False


def run(body, folder, netlists=(), kit="ihp-sg13g2", process="tt", res="typ", cap="typ", temp=27, vdd=1.2):
    """Run one ngspice deck with one thread in `folder` and return its printed figures.

    `body` holds the stimulus, analyses and .meas lines; the kit's models of the corner,
    the temperature, a `vdd` parameter and the given netlists are added in front of it.
    """
    module = kits.load(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ngbehavior=hsa", *module.spice_init_lines()]) + "\n")
    lines = [f"* tabcell run at {process}, res {res}, cap {cap}, {temp} C"]
    lines += module.spice_model_lines(process, res, cap)
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += [f".temp {temp}", f".param vdd={vdd}", body, ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)
    failed = problems(log)
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed in {folder}: " + "; ".join(failed[:3] or [f"exit {result.returncode}"]))
    return parse_figures(log)
