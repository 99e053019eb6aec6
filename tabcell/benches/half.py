import os
import subprocess
import sys
from pathlib import Path

from tabcell import sizing, spice

SHIFT_MV = 40
SHIFT_SOURCE = "v.xhalf.xcore.vshift_mpi"


class BenchError(RuntimeError):
    pass


def deck(header, netlist):
    """Seven pulses at no shift and at the full shift in one run, so that both see the same mismatch sample."""
    return f"""* sensor half, seven pulses at 0 and {SHIFT_MV} mV of shift
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
{sizing.sources()}
xhalf vdd 0 meas test stress out nbti_half
Cload out 0 {sizing.LOAD_FF}f
.control
tran 5p {sizing.END_NS + 3}n
meas tran out_zero find v(out) at={sizing.END_NS + 2}n
alter {SHIFT_SOURCE} dc = {SHIFT_MV / 1000}
tran 5p {sizing.END_NS + 3}n
meas tran out_shifted find v(out) at={sizing.END_NS + 2}n
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    shifted = folder / "shifted.spice"
    shifted.write_text(sizing.shift_mpi(netlist.read_text(), 0))
    (folder / "half.sp").write_text(deck(header, shifted))
    result = subprocess.run(["ngspice", "-b", "half.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "half.log").write_text(log)
    figures = spice.parse_figures(log)
    if result.returncode != 0 or not {"out_zero", "out_shifted"} <= set(figures):
        raise BenchError(f"ngspice failed in {folder}; see half.log")
    print(f"gain_mv_per_mv = {(figures['out_zero'] - figures['out_shifted']) / SHIFT_MV * 1e3:.6g}")
    print(f"out_zero_mv = {figures['out_zero'] * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sizing.SizingError, spice.SimulationError, OSError) as error:
        print(f"half bench: {error}", file=sys.stderr)
        sys.exit(1)
