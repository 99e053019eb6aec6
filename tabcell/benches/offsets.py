import argparse
import math
import re
import sys
from pathlib import Path

from tabcell import spice

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "nbti_sensor" / "spec" / "mismatch"
SAMPLES = 40
FIGURES = ("gain_mv_per_mv", "vdiff_zero_mv")
TABLE = "offsets.txt"
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class OffsetError(RuntimeError):
    pass


def read_samples(folder, count=SAMPLES):
    """{sample: {figure: value}} from the command.log of every sample that signoff ran."""
    folder = Path(folder)
    if not folder.is_dir():
        raise OffsetError(f"{folder} does not exist; the mismatch bench has not run")
    found = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE.match(path.name)
        if not match:
            continue
        log = path / "command.log"
        if not log.is_file():
            raise OffsetError(f"{log} is missing")
        try:
            figures = spice.parse_figures(log.read_text())
        except spice.SimulationError as error:
            raise OffsetError(f"{log}: {error}") from None
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise OffsetError(f"{log} prints no {', '.join(missing)}")
        if not all(math.isfinite(figures[name]) for name in FIGURES):
            raise OffsetError(f"{log} prints a figure that is not finite")
        found[int(match.group(1))] = {name: figures[name] for name in FIGURES}
    if sorted(found) != list(range(1, count + 1)):
        raise OffsetError(f"{folder} holds samples {sorted(found)}, not 1 to {count}")
    return found


def statistics(values):
    """Mean and sample sigma of a list of numbers."""
    if len(values) < 2:
        raise OffsetError(f"a sigma needs two samples, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def table(samples):
    lines = [f"{'sample':>6} {'Vdiff at 0 mV (mV)':>19} {'gain (mV/mV)':>13}"]
    for sample, figures in sorted(samples.items()):
        lines.append(f"{sample:>6} {figures['vdiff_zero_mv']:>19.3f} {figures['gain_mv_per_mv']:>13.4f}")
    for name, label in (("vdiff_zero_mv", "Vdiff at 0 mV"), ("gain_mv_per_mv", "gain")):
        mean, sigma = statistics([figures[name] for figures in samples.values()])
        lines.append(f"{label}: mean {mean:.4g}, sigma {sigma:.4g} over {len(samples)} samples")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tabcell.benches.offsets")
    parser.add_argument("run", type=Path, nargs="?", default=RUN)
    arguments = parser.parse_args(argv)
    text = table(read_samples(arguments.run))
    (arguments.run / TABLE).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OffsetError, OSError) as error:
        print(f"FAIL zero-shift offsets: {error}")
        sys.exit(1)
