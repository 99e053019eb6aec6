import re
from dataclasses import dataclass


class NetlistError(ValueError):
    pass


# ngspice's ground, which is global inside a subcircuit too
GROUND = "0"

# terminals of each element letter that is not a subcircuit instance
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


@dataclass(frozen=True)
class Instance:
    """One element line: its name, the nets of its terminals, the model, subcircuit or value, and the rest."""

    name: str
    nets: tuple
    model: str
    parameters: tuple


@dataclass(frozen=True)
class Leaf:
    """An element of a flattened subcircuit, with its path and nets named from the top."""

    path: str
    model: str
    nets: tuple
    parameters: tuple = ()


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
    """An element line. For an x instance the words up to the first parameter are nets and then
    the subcircuit; other letters have a fixed count of nets, followed by a value or a model."""
    letter = words[0][0].lower()
    if letter == "x":
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split < 3:
            raise NetlistError(f"instance {words[0]} has no nets or no model: {' '.join(words)}")
        return Instance(words[0], tuple(words[1:split - 1]), words[split - 1], tuple(words[split:]))
    if letter not in TERMINALS:
        raise NetlistError(f"{words[0]} is not an element that the flattener reads: {' '.join(words)}")
    count = TERMINALS[letter]
    if len(words) < count + 2 or any("=" in word for word in words[1:count + 2]):
        raise NetlistError(f"{words[0]} needs {count} nets and a value or model: {' '.join(words)}")
    return Instance(words[0], tuple(words[1:count + 1]), words[count + 1], tuple(words[count + 2:]))


def subcircuits(text):
    """{name: (ports, [Instance])} of every subcircuit."""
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
            if keyword.startswith("."):
                raise NetlistError(f"{words[0]} inside subcircuit {current} is not read")
            found[current][1].append(_instance(words))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def root(text):
    """The one subcircuit that no other instantiates."""
    cells = subcircuits(text)
    used = {instance.model for _, instances in cells.values() for instance in instances}
    roots = [name for name in cells if name not in used]
    if len(roots) != 1:
        raise NetlistError(f"the netlist has {len(roots)} top subcircuits ({', '.join(roots) or 'none'}); name one")
    return roots[0]


def flatten(text, top):
    """Every leaf element under the subcircuit `top`, as a Leaf with its nets named from the top.

    A path joins the instance names with dots, as ngspice names them (xcore.xmp2); a net of the top
    keeps its name, as does the ground 0, and an inner net is prefixed with the path of its subcircuit (xcore.d2).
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
            nets = tuple(net if net == GROUND else mapping.get(net, f"{prefix}{net}") for net in instance.nets)
            path = f"{prefix}{instance.name}"
            if instance.name[0].lower() == "x" and instance.model in cells:
                inner_ports = cells[instance.model][0]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"{path} gives {len(nets)} nets to {instance.model}, which has {len(inner_ports)} ports")
                walk(instance.model, path + ".", dict(zip(inner_ports, nets)), depth + 1)
            else:
                leaves.append(Leaf(path, instance.model, nets, instance.parameters))

    top_ports = cells[top][0]
    walk(top, "", {port: port for port in top_ports}, 0)
    return leaves


def without_shorted(text, top=None):
    """The netlist with `top` flattened and every element whose terminals all lie on one net left out.

    Such an element, a dummy at the end of a matched row, carries no current and its
    capacitances join a net to itself, so leaving it out changes no waveform. Returns the
    netlist and the number of elements left out.
    """
    top = top or root(text)
    ports = subcircuits(text)[top][0]
    leaves = flatten(text, top)
    kept = [leaf for leaf in leaves if len(leaf.nets) < 2 or len(set(leaf.nets)) > 1]
    body = [f".subckt {top} {' '.join(ports)}", *(element_line(leaf) for leaf in kept), f".ends {top}"]
    return replace_subcircuit(text, top, "\n".join(body)), len(leaves) - len(kept)


def flat_name(name):
    """A path or an inner net as one SPICE name, with underscores for the dots, as Magic names x1/n x1_n."""
    return name.replace(".", "_")


def element_line(leaf):
    """The SPICE line of a leaf in a flat subcircuit; its name keeps the letter of its element."""
    letter = leaf.path.rsplit(".", 1)[-1][0]
    name = flat_name(leaf.path)
    if name[0].lower() != letter.lower():
        name = letter + "_" + name
    return " ".join([name, *(flat_name(net) for net in leaf.nets), leaf.model, *leaf.parameters])


def replace_subcircuit(text, name, body):
    """The netlist with the definition of subcircuit `name` replaced by `body`, every other line as it was."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line.strip(), re.IGNORECASE)), None)
    if start is None:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    end = next((index for index in range(start, len(lines)) if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return "\n".join(lines[:start] + body.rstrip("\n").splitlines() + lines[end + 1:]) + "\n"


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def value(text):
    """A SPICE number with its scale suffix, such as 2.0212e-16 or 0.41f, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def capacitances(text, top=None):
    """{(net, net): fF} of the capacitor elements of `top`, flattened, with each pair in sorted order.

    Capacitors between the same two nets are summed, and one that joins a net to itself is left out.
    """
    top = top or root(text)
    found = {}
    for leaf in flatten(text, top):
        if leaf.path.rsplit(".", 1)[-1][0].lower() != "c":
            continue
        if len(leaf.nets) != 2:
            raise NetlistError(f"capacitor {leaf.path} has {len(leaf.nets)} nets")
        if leaf.nets[0] == leaf.nets[1]:
            continue
        pair = tuple(sorted(leaf.nets))
        found[pair] = found.get(pair, 0.0) + value(leaf.model) * 1e15
    return found


def net_capacitance(pairs, net):
    """The total capacitance on `net` in fF and its share to each other net, largest first."""
    shares = {}
    for (first, second), farads in pairs.items():
        if net in (first, second):
            other = second if first == net else first
            shares[other] = shares.get(other, 0.0) + farads
    if not shares:
        raise NetlistError(f"no capacitor lies on {net}")
    return sum(shares.values()), dict(sorted(shares.items(), key=lambda item: -item[1]))
