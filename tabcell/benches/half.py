from tabcell import emulation, sizing
from tabcell.benches import harness

SHIFT_MV = 40


def deck(header, netlist, sources):
    """Seven pulses at no shift and at the full shift in one run, so that both see the same mismatch sample."""
    alters = "\n".join(f"alter v.xhalf.{source} dc = {SHIFT_MV / 1000}" for source in sources)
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
{alters}
tran 5p {sizing.END_NS + 3}n
meas tran out_shifted find v(out) at={sizing.END_NS + 2}n
.endc
.end
"""


def main():
    folder, header, netlist = harness.inputs()
    text = emulation.shift_gate(netlist.read_text(), 0)
    shifted = folder / "shifted.spice"
    shifted.write_text(text)
    figures = harness.run(folder, "half", deck(header, shifted, emulation.sources(text)), ("out_zero", "out_shifted"))
    print(f"gain_mv_per_mv = {(figures['out_zero'] - figures['out_shifted']) / SHIFT_MV * 1e3:.6g}")
    print(f"out_zero_mv = {figures['out_zero'] * 1e3:.6g}")


if __name__ == "__main__":
    harness.guarded(main, "half")
