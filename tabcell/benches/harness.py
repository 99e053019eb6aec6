import os
import subprocess
import sys
from pathlib import Path

from tabcell import emulation, kits, netlist, spice


class BenchError(RuntimeError):
    pass


def inputs():
    """The run folder, the header and the netlist that signoff gives a command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    return folder, header, cells


def run(folder, name, deck, required=()):
    """Run one deck with one ngspice thread in `folder` and return its printed figures.

    The kit's compiled device models are loaded from a .spiceinit in the folder, as tabcell.spice does.
    A run that fails, logs an error or does not print every figure in `required` raises BenchError.
    ngspice exits 0 after an error inside .control, such as an alter of a source that does not exist,
    so the log is searched with tabcell.spice.problems.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ngbehavior=hsa",
                                                  *kits.load("ihp-sg13g2").spice_init_lines()]) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    figures = spice.parse_figures(log)
    missing = sorted(set(required) - set(figures))
    errors = spice.problems(log)
    if result.returncode != 0 or missing or errors:
        raise BenchError(f"ngspice failed in {folder / name}.sp" + (f", no {', '.join(missing)}" if missing else "")
                         + (f": {errors[0]}" if errors else "") + f"; see {name}.out")
    return figures


def guarded(bench, name):
    """Run a bench's main and exit non-zero with one line on stderr when it fails."""
    try:
        bench()
    except (BenchError, emulation.EmulationError, netlist.NetlistError, spice.SimulationError, OSError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)


def print_figures(figures):
    """Print each figure as `name = number`, leaving out one that is undefined, so that its row is unmet."""
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")


def vdd():
    """The supply of the corner that signoff runs, in V."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError(f"SIGNOFF_VDD is {os.environ.get('SIGNOFF_VDD')!r}, not a voltage") from None
