from dataclasses import dataclass


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    """One instance line: its name, the nets of its terminals, the model or subcircuit, and its parameters."""

    name: str
    nets: tuple
    model: str
    parameters: tuple


def statements(text):
    """The logical lines of a SPICE netlist, continuation lines joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number} continues nothing")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def _instance(words):
    """An x instance: the words up to the first parameter are nets and then the model."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise NetlistError(f"instance {words[0]} has no nets or no model: {' '.join(words)}")
    return Instance(words[0], tuple(words[1:split - 1]), words[split - 1], tuple(words[split:]))


def subcircuits(text):
    """{name: (ports, [Instance])} of every subcircuit; only x instances are allowed inside."""
    found, current = {}, None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} starts inside {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt line names no subcircuit")
            current = words[1]
            found[current] = (tuple(word for word in words[2:] if "=" not in word), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            if keyword[0] != "x":
                raise NetlistError(f"{words[0]} in {current} is not a subcircuit instance")
            found[current][1].append(_instance(words))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def flatten(text, top):
    """Every leaf instance under the subcircuit `top` as (path, model, nets), with nets named from the top.

    A path joins the instance names with dots, as ngspice names them (xcore.xmp2); a net of the top
    keeps its name and an inner net is prefixed with the path of its subcircuit (xcore.d2).
    """
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    leaves = []

    def walk(name, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests too deep")
        ports, instances = cells[name]
        for instance in instances:
            nets = tuple(mapping.get(net, f"{prefix}{net}") for net in instance.nets)
            path = f"{prefix}{instance.name}"
            if instance.model in cells:
                inner_ports = cells[instance.model][0]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"{path} gives {len(nets)} nets to {instance.model}, which has {len(inner_ports)} ports")
                walk(instance.model, path + ".", dict(zip(inner_ports, nets)), depth + 1)
            else:
                leaves.append((path, instance.model, nets))

    top_ports = cells[top][0]
    walk(top, "", {port: port for port in top_ports}, 0)
    return leaves
