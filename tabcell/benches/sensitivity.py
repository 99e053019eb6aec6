from tabcell import emulation, netlist as netlists
from tabcell.benches import harness

SHIFT_MV = 20
PAPER_RATIO = 16


def finger(netlist):
    """The model and parameters of one finger of the stressed Mpi, as shift_gate selects it."""
    top = netlists.root(netlist)
    fingers = [leaf for leaf in netlists.flatten(netlist, top) if emulation.selected(leaf, "str_in", "str_out", "VDD")]
    if not fingers:
        raise harness.BenchError(f"no finger of the stressed Mpi in {top}")
    return fingers[0]


def deck(header, device, vdd):
    """The device alone, with and without the shift on its gate, its drain at VSS and its gate at VSS then VDD."""
    line = " ".join([device.model, *device.parameters])
    return "\n".join([
        "* one stressed Mpi finger, on and off",
        f".include {header}",
        "Vdd vdd 0 {vdd}",
        "Vgate gate 0 0",
        f"Vshift shifted gate dc {SHIFT_MV}m",
        "Vplain plain_drain 0 0",
        "Vaged aged_drain 0 0",
        f"xplain plain_drain gate vdd vdd {line}",
        f"xaged aged_drain shifted vdd vdd {line}",
        ".control",
        f"dc Vgate 0 {vdd} {vdd}",
        "meas dc ion_plain find i(Vplain) at=0",
        "meas dc ion_aged find i(Vaged) at=0",
        f"meas dc ioff_plain find i(Vplain) at={vdd}",
        f"meas dc ioff_aged find i(Vaged) at={vdd}",
        ".endc",
        ".end",
    ]) + "\n"


def ratio(figures):
    """Relative change of the off-current over the relative change of the on-current."""
    on = (figures["ion_aged"] - figures["ion_plain"]) / figures["ion_plain"]
    off = (figures["ioff_aged"] - figures["ioff_plain"]) / figures["ioff_plain"]
    if on == 0:
        raise harness.BenchError("the shift does not change the on-current")
    return {"ion_change_pct": on * 100, "ioff_change_pct": off * 100, "ioff_over_ion": off / on}


def main():
    folder, header, netlist = harness.inputs()
    figures = harness.run(folder, "sensitivity", deck(header, finger(netlist.read_text()), harness.vdd()),
                          ("ion_plain", "ion_aged", "ioff_plain", "ioff_aged"))
    harness.print_figures(ratio(figures))
    harness.print_figures({"paper_ioff_over_ion": PAPER_RATIO})


if __name__ == "__main__":
    harness.guarded(main, "sensitivity")
