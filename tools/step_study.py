"""Time and figures of the gain and settle benches at several time steps and tolerances, on the schematic
or, with --netlist, on an extracted netlist."""
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import sizing  # noqa: E402
from tabcell.benches import gain, harness, sensor, settle  # noqa: E402

RUNS = ROOT / "build" / "step_study"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/step_study.py")
    parser.add_argument("--corner", default="tt", choices=sizing.CORNERS)
    parser.add_argument("--steps", nargs="+", default=["5p", "10p", "20p"])
    parser.add_argument("--reltol", nargs="+", default=["1e-4"])
    parser.add_argument("--bench", choices=("gain", "settle"), default="gain")
    parser.add_argument("--tmax", nargs="+", default=[settle.TMAX], help="largest steps of the settle bench")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "nbti_sensor.spice")
    arguments = parser.parse_args(argv)
    if arguments.bench == "settle":
        return settle_study(arguments)
    for reltol in arguments.reltol:
        for step in arguments.steps:
            folder = RUNS / arguments.netlist.parent.name / f"{arguments.corner}_{reltol}_{step}"
            folder.mkdir(parents=True, exist_ok=True)
            start = time.time()
            vdiff = gain.run(folder, sensor.header(folder, arguments.corner, reltol), arguments.netlist, step)
            worst, per_load = gain.figures_of(vdiff)
            seconds = time.time() - start
            transients = len(gain.SHIFTS_MV) * len(gain.LOADS_FF)
            print(f"{arguments.corner} reltol {reltol} step {step}: {seconds:.1f} s for {transients} transients; "
                  + ", ".join(f"{name} {value:.5g}" for name, value in worst.items() if value is not None)
                  + "; " + ", ".join(f"{load} fF gain {row['gain']:.5g}" for load, row in per_load.items())
                  + "; " + ", ".join(f"{load} fF Vdiff {curve[0]:.4f} to {curve[40]:.4f} mV" for load, curve in vdiff.items()))
    return 0


def settle_study(arguments):
    for reltol in arguments.reltol:
        for tmax in arguments.tmax:
            folder = RUNS / arguments.netlist.parent.name / f"settle_{arguments.corner}_{reltol}_{tmax}"
            folder.mkdir(parents=True, exist_ok=True)
            start = time.time()
            shifted, sources = sensor.prepare(folder, arguments.netlist)
            deck = sensor.deck("settle", sensor.header(folder, arguments.corner, reltol), shifted, sizing.LOAD_FF,
                               settle.control(sources, tmax))
            harness.run(folder, "settle", deck)
            figures = settle.figures_of(folder / settle.WAVES)
            print(f"settle {arguments.corner} reltol {reltol} largest step {tmax}: {time.time() - start:.1f} s; "
                  + ", ".join(f"{name} {value:.5g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
