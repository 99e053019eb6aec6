import re

from tabcell import netlist as netlists
from tabcell.netlist import NetlistError

PMOS = "sg13_lv_pmos"
SOURCE_PREFIX = "vshift_"
GATE_PREFIX = "shift_gate_"


class EmulationError(ValueError):
    pass


def on_net(net, name):
    """Whether `net` is the net `name` or one of the NET__k pieces that an "rc" extraction splits it into."""
    net, name = net.lower(), name.lower()
    return net == name or net.startswith(name + "__")


def selected(leaf, gate, output, supply):
    """A pMOS finger of the stressed Mpi: its gate on `gate`, one diffusion on `output` and the other on
    `supply`. Magic writes source and drain of mirrored fingers in either order, so both are taken."""
    if leaf.model.lower() != PMOS or len(leaf.nets) != 4:
        return False
    drain, gate_net, source, _ = leaf.nets
    if not on_net(gate_net, gate):
        return False
    return ((on_net(drain, output) and on_net(source, supply))
            or (on_net(source, output) and on_net(drain, supply)))


def shift_gate(netlist, shift_mv, gate="str_in", output="str_out", supply="VDD", top=None):
    """A copy of `netlist` whose top subcircuit is flat, with a source of `shift_mv` in series with the
    gate of every finger of the stressed Mpi, positive towards the gate.

    The top is flattened first, because both halves may be instances of one subcircuit and a source
    inside it would shift the reference Mpi as well. Every other line of the netlist is kept.
    """
    try:
        top = top or netlists.root(netlist)
        leaves = netlists.flatten(netlist, top)
        ports = netlists.subcircuits(netlist)[top][0]
    except NetlistError as error:
        raise EmulationError(f"the netlist can't be read: {error}") from None
    lines = [f".subckt {top} {' '.join(ports)}"]
    count = 0
    for leaf in leaves:
        if selected(leaf, gate, output, supply):
            count += 1
            shifted = f"{GATE_PREFIX}{count}"
            lines.append(f"{SOURCE_PREFIX}{count} {shifted} {netlists.flat_name(leaf.nets[1])} dc {shift_mv}m")
            leaf = netlists.Leaf(leaf.path, leaf.model, (leaf.nets[0], shifted, *leaf.nets[2:]), leaf.parameters)
        lines.append(netlists.element_line(leaf))
    if not count:
        raise EmulationError(f"no {PMOS} in {top} has its gate on {gate} and its diffusions on {output} and {supply}")
    lines.append(f".ends {top}")
    return netlists.replace_subcircuit(netlist, top, "\n".join(lines))


def sources(netlist):
    """Names of the shift sources that shift_gate put into a netlist, in order."""
    return re.findall(rf"^({SOURCE_PREFIX}\d+) ", netlist, re.MULTILINE)
