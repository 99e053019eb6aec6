import math
import tomllib
from pathlib import Path

from tabcell import netlist as netlists, params

ALLOWANCE = params.PARAMS_DIR / "nbti_wiring_allowance.toml"
WIRING_MAP = params.PARAMS_DIR / "nbti_wiring_map.toml"

# the allowance of the conversion, from the first layout at a quarter, with the map of its old nets
FIRST_ALLOWANCE = params.PARAMS_DIR / "nbti_wiring_allowance_first.toml"
FIRST_MAP = params.PARAMS_DIR / "nbti_wiring_map_first.toml"
TOP = "nbti_sensor"
RESISTOR = "rppd"


class WiringError(ValueError):
    pass


def nets_of(leaves, ports):
    return {netlists.flat_name(net) for leaf in leaves for net in leaf.nets} | set(ports)


def schematic_nets(text, strings=None):
    """The nets of the schematic's flat top, with the inner nets of each resistor of `strings` once it is split."""
    ports, _ = netlists.subcircuits(text)[TOP]
    return nets_of(split(netlists.flatten(text, TOP), strings or {}), ports)


def micrometres(leaf, name):
    """A parameter of an element, such as w='500n' or l=25u, in um."""
    for word in leaf.parameters:
        key, _, value = word.partition("=")
        if key.lower() == name:
            return round(netlists.value(value.strip("'\"")) * 1e6, 6)
    raise WiringError(f"{netlists.flat_name(leaf.path)} has no parameter {name}")


def checked(name, string, resistor):
    """Fail unless the segments of a string have the width of the schematic's resistor and add up to its length."""
    width, length = micrometres(resistor, "w"), micrometres(resistor, "l")
    widths = sorted({segment["w"] for segment in string["segments"]})
    total = sum(segment["l"] for segment in string["segments"])
    if widths != [width] or not math.isclose(total, length, rel_tol=1e-6):
        raise WiringError(f"the string of {name} is {total:g} um long with widths {', '.join(f'{w:g}' for w in widths)} um, "
                          f"against the schematic's {length:g} by {width:g} um")


def split(leaves, strings):
    """The leaves with each resistor of `strings` replaced by its segments in series, each with the resistor's
    bulk and its parameters other than w and l."""
    result = []
    for leaf in leaves:
        name = netlists.flat_name(leaf.path)
        string = strings.get(name)
        if string is None or leaf.model != RESISTOR:
            result.append(leaf)
            continue
        nets = [netlists.flat_name(net) for net in leaf.nets[:2]]
        if nets != string["nets"]:
            raise WiringError(f"{name} joins {' and '.join(nets)}, "
                              f"but its string in the wiring joins {' and '.join(string['nets'])}")
        checked(name, string, leaf)
        others = tuple(word for word in leaf.parameters if word.partition("=")[0].lower() not in ("w", "l"))
        result += [netlists.Leaf(f"{leaf.path}_{index}", leaf.model, (*segment["nets"], *leaf.nets[2:]),
                                 (f"w={segment['w']:g}u", f"l={segment['l']:g}u", *others))
                   for index, segment in enumerate(string["segments"], start=1)]
    return result


def inner_nets(strings):
    return {segment["nets"][1] for string in strings.values() for segment in string["segments"][:-1]}


def _read_toml(path, kind):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise WiringError(f"the {kind} {path} does not exist") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"the {kind} {path} is not valid TOML: {error}") from None


def _names(value):
    return isinstance(value, list) and all(isinstance(name, str) for name in value)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_allowance(path=ALLOWANCE):
    """The scale, the capacitors {(net, net): fF} and the resistor strings of a wiring allowance."""
    data = _read_toml(path, "wiring allowance")

    # check the shape
    problem = None
    if not _number(data.get("scale")) or data["scale"] <= 0:
        problem = "scale is not a number above 0"
    elif not isinstance(data.get("capacitors"), list):
        problem = "it has no list of capacitors"
    else:
        wrong = [entry for entry in data["capacitors"]
                 if not (isinstance(entry, list) and len(entry) == 3 and _names(entry[:2]) and _number(entry[2]))]
        strings = data.get("strings", {})
        if wrong:
            problem = f"capacitor {wrong[0]!r} is not [net, net, fF]"
        elif not isinstance(strings, dict):
            problem = "strings is not a table"
        else:
            for name, string in strings.items():
                segments = string.get("segments") if isinstance(string, dict) else None
                if not (_names(string.get("nets") if isinstance(string, dict) else None) and isinstance(segments, list)
                        and all(isinstance(segment, dict) and _names(segment.get("nets"))
                                and _number(segment.get("w")) and _number(segment.get("l")) for segment in segments)):
                    problem = f"string {name} is not nets and segments of nets, w and l"
    if problem:
        raise WiringError(f"the wiring allowance {path} can't be read: {problem}")

    pairs = {}
    for first, second, farads in data["capacitors"]:
        pair = tuple(sorted((first, second)))
        pairs[pair] = pairs.get(pair, 0.0) + farads
    return data["scale"], pairs, data.get("strings", {})


def read_map(path, pairs, strings):
    """{new net: old net} in the order of the map, and the old nets whose capacitance goes to VSS with the
    inner nets of each string that the map sends there."""
    data = _read_toml(path, "wiring map")
    takes, vss = data.get("takes", {}), data.get("vss", {})
    if not (set(data) <= {"takes", "vss"} and isinstance(takes, dict) and _names(list(takes.values()))
            and isinstance(vss, dict) and set(vss) <= {"nets", "strings"}
            and _names(vss.get("nets", [])) and _names(vss.get("strings", []))):
        raise WiringError(f"the wiring map {path} can't be read: it holds [takes] NET = OLD_NET and [vss] nets and strings")

    # every old net that the map names is one of the allowance
    old_nets = {net for pair in pairs for net in pair}
    foreign = [f"{old} (taken by {new})" for new, old in takes.items() if old not in old_nets]
    foreign += [net for net in vss.get("nets", []) if net not in old_nets]
    foreign += [f"string {name}" for name in vss.get("strings", []) if name not in strings]
    if foreign:
        raise WiringError(f"the wiring map {path} names {', '.join(foreign)}, which the allowance lacks")
    return takes, set(vss.get("nets", [])) | inner_nets({name: strings[name] for name in vss.get("strings", [])})


def mapped(pairs, nets, takes, vss):
    """The capacitors of an allowance on the nets of a schematic.

    Each capacitor of the allowance is placed once, between the first nets that stand for its two old nets:
    the net of the old net's own name where the schematic has it, else the first net of the map that takes
    it, else VSS where the map sends the old net there. A further net that takes an old net gets the whole
    capacitance of that old net as one capacitor to VSS, so that it carries the load of its kind without
    counting a neighbour's coupling twice. A capacitor whose two ends fall on one net is dropped.
    """
    old_nets = {net for pair in pairs for net in pair}
    source = {net: takes.get(net, net) for net in nets}
    bare = sorted(net for net, old in source.items() if old not in old_nets)
    if bare:
        raise WiringError(f"the schematic's net {', '.join(bare)} has neither an entry in the wiring allowance "
                          "nor a mapping")
    images = {old: [old] for old in old_nets if source.get(old) == old}
    for net, old in takes.items():
        if net in source and net != old:
            images.setdefault(old, []).append(net)
    homeless = sorted(old for old in old_nets if old not in images and old not in vss)
    if homeless:
        raise WiringError(f"the wiring allowance's net {', '.join(homeless)} is not in the schematic, "
                          "and no net takes it nor does the map send it to VSS")

    totals = {}
    result = {}
    for (first, second), farads in pairs.items():
        for old in (first, second):
            totals[old] = totals.get(old, 0.0) + farads
        one, other = (images.get(net, ["VSS"])[0] for net in (first, second))
        if one != other:
            pair = tuple(sorted((one, other)))
            result[pair] = result.get(pair, 0.0) + farads
    for old, found in images.items():
        for net in found[1:]:
            pair = tuple(sorted((net, "VSS")))
            result[pair] = result.get(pair, 0.0) + totals[old]
    return result


def allowance(text, scale=None, table=ALLOWANCE, wiring_map=WIRING_MAP):
    """The allowance on the nets of the schematic `text` at `scale`, the fraction of the first layout's wiring
    (by default the table's own), as {(net, net): fF}, and the resistor strings that split the schematic's
    resistors where it still has those of the first layout."""
    if scale is not None and not scale >= 0:
        raise WiringError(f"the scale must be a fraction of 0 or more, not {scale}")
    table_scale, pairs, strings = read_allowance(table)
    takes, vss = read_map(wiring_map, pairs, strings)
    leaves = {netlists.flat_name(leaf.path) for leaf in netlists.flatten(text, TOP)}
    present = {name: string for name, string in strings.items() if name in leaves}
    factor = 1.0 if scale is None else scale / table_scale
    whole = mapped(pairs, schematic_nets(text, present), takes, vss)
    return {pair: farads * factor for pair, farads in whole.items()}, present


def allowance_pairs(text, scale=None):
    """The allowance on the nets of a schematic without resistor strings, for the sizing of the sensor."""
    pairs, present = allowance(text, scale)
    if present:
        raise WiringError(f"the schematic still has the resistors {', '.join(present)} of the first layout")
    return pairs
