from tabcell import emulation, netlist as netlists
from tabcell.benches import harness

SHIFT_MV = 40
CURRENT_UA = 10
GATE, OUTPUT, SUPPLY = "str_in", "str_out", "VDD"

# the gate sweeps down to 1.2 V below VSS, so that a long Mpi reaches the 10 uA even at ss_cold
SWEEP = "dc Vgate -1.2 1.2 0.5m"


def fingers(shifted, top):
    """The pMOS fingers of the stressed Mpi and their shift sources, from a netlist that shift_gate edited.

    Every pMOS whose gate is on str_in is taken, shifted or not, so that a finger that shift_gate
    missed shows as an error of the shift instead of dropping out of the bench. The gate, the output
    and the supply become the bench's nets gate, drain and vdd; any other net, the well, goes to vdd.
    """
    leaves = netlists.flatten(shifted, top)
    shift_nets = {leaf.nets[0].lower() for leaf in leaves if leaf.path.lower().startswith(emulation.SOURCE_PREFIX)}

    def bench_net(net):
        if net.lower() in shift_nets:
            return net
        for name, family in (("gate", GATE), ("drain", OUTPUT), ("vdd", SUPPLY)):
            if emulation.on_net(net, family):
                return name
        return "vdd"

    lines = []
    for leaf in leaves:
        gate_net = leaf.nets[1].lower() if len(leaf.nets) == 4 else ""
        is_finger = leaf.model.lower() == emulation.PMOS and (emulation.on_net(gate_net, GATE) or gate_net in shift_nets)
        if is_finger or leaf.path.lower().startswith(emulation.SOURCE_PREFIX):
            lines.append(netlists.element_line(netlists.Leaf(leaf.path, leaf.model, tuple(bench_net(net) for net in leaf.nets),
                                                             leaf.parameters)))
    if not any(line.lower().startswith(emulation.SOURCE_PREFIX) for line in lines):
        raise harness.BenchError("the edited netlist holds no shift source")
    return lines


def deck(header, lines):
    """The drain current of the fingers against their gate, with the drain at VSS."""
    return "\n".join([
        "* stressed Mpi alone, gate swept",
        f".include {header}",
        "Vdd vdd 0 {vdd}",
        "Vgate gate 0 0",
        "Vdrain drain 0 0",
        *lines,
        ".control",
        SWEEP,
        "let current = abs(i(Vdrain))",
        f"meas dc gate_volts find v(gate) when current={CURRENT_UA}u",
        ".endc",
        ".end",
    ]) + "\n"


def shift_at_current(folder, header, netlist):
    """How much lower the gate must go for |Id| = 10 uA with the shift of shift_gate than without, in mV.

    An aged pMOS needs more gate drive for the same current, so a shift in the right sense reads positive.
    """
    volts, top = {}, netlists.root(netlist)
    for shift in (0, SHIFT_MV):
        shifted = emulation.shift_gate(netlist, shift, GATE, OUTPUT, SUPPLY, top)
        (folder / f"shifted_{shift}mV.spice").write_text(shifted)
        figures = harness.run(folder, f"emulation_{shift}mV", deck(header, fingers(shifted, top)), ("gate_volts",))
        volts[shift] = figures["gate_volts"]
    return (volts[0] - volts[SHIFT_MV]) * 1e3


def main():
    folder, header, netlist = harness.inputs()
    moved = shift_at_current(folder, header, netlist.read_text())
    print(f"shift_mv = {moved:.6g}")
    print(f"shift_error_mv = {abs(moved - SHIFT_MV):.6g}")


if __name__ == "__main__":
    harness.guarded(main, "emulation")
