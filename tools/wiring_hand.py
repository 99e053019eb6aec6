"""Wiring capacitance of a labelled net by hand: the area and perimeter of each of its layers in the GDS times
the kit's coefficients for Magic, against the capacitors that the extraction puts on the net."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import kits, netlist as netlists  # noqa: E402
from tabcell.wiring import TOP  # noqa: E402

# Magic's type of each layer whose wiring is counted, and the layers that join them
COUNTED = {"GatPoly": "allpoly", "Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4"}
CUTS = (("Cont", "GatPoly", "Metal1"), ("Cont", "Diffusion", "Metal1"), ("Via1", "Metal1", "Metal2"),
        ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5"))
LIMIT_PCT = 30.0

# the layers from the substrate up, and the Magic type of each that a coefficient names
STACK = ("Diffusion", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
MAGIC = {"Diffusion": "alldifflvnonfet", "GatPoly": "allpoly", "Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3",
         "Metal4": "allm4", "Metal5": "allm5"}

# how far a facing edge of another net's shape still counts, in um
SIDE_REACH = 1.0


class HandError(ValueError):
    pass


def tech_path():
    """The kit's extraction style for Magic, under PDK_ROOT."""
    try:
        return kits.load("ihp-sg13g2").root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    except RuntimeError as error:
        raise HandError(f"the kit's extraction style can't be found: {error}") from None


def coefficients(text):
    """{magic type: (area aF/um2, perimeter aF/um)}, {(upper, lower): overlap aF/um2} and {type: (sidewall aF, offset um)}
    of the nominal variant of the kit's extraction style."""
    found, overlaps, sidewalls, nominal = {}, {}, {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            nominal = words[1:] == ["()"]
            continue
        if not nominal or words[:1] not in (["defaultareacap"], ["defaultperimeter"], ["defaultoverlap"], ["defaultsidewall"]):
            continue
        shape = {"defaultareacap": 4, "defaultperimeter": 4, "defaultoverlap": 6, "defaultsidewall": 5}[words[0]]
        if len(words) != shape:
            raise HandError(f"the line {line.strip()!r} of the extraction style has {len(words)} words, not {shape}")
        try:
            values = [float(word) for word in words[shape - (2 if words[0] == "defaultsidewall" else 1):]]
        except ValueError:
            raise HandError(f"the line {line.strip()!r} of the extraction style has no number") from None
        if words[0] == "defaultoverlap":
            overlaps[(words[1], words[3])] = values[0]
        elif words[0] == "defaultsidewall":
            sidewalls[words[1]] = (values[0], values[1])
        else:
            area, perimeter = found.get(words[1], (None, None))
            found[words[1]] = (values[0], perimeter) if words[0] == "defaultareacap" else (area, values[0])
    missing = sorted(kind for kind in COUNTED.values() if None in found.get(kind, (None, None)))
    if missing:
        raise HandError(f"the nominal extraction style gives no area and perimeter coefficient for {', '.join(missing)}")
    return found, overlaps, sidewalls


def estimate(shapes, coefficients_of):
    """The capacitance in fF of a net from the geometry of each of its layers: the area over no other
    shape and the perimeter to the substrate, each overlap with another net's shape above or below it,
    and each stretch of edge that faces another net's shape on the same layer."""
    table, overlaps, sidewalls = coefficients_of
    total = 0.0
    for layer, found in shapes.items():
        kind = COUNTED[layer]
        # an edge that faces another net couples to it instead of fringing to the substrate
        facing = sum(length for length, _ in found["sides"])
        total += found["substrate"] * table[kind][0] + max(0.0, found["perimeter"] - facing) * table[kind][1]
        for pairs, key in ((found["below"], lambda other: (kind, MAGIC[other])), (found["above"], lambda other: (MAGIC[other], kind))):
            for other, area in pairs.items():
                if area <= 0:
                    continue
                if key(other) not in overlaps:
                    raise HandError(f"the extraction style gives no overlap coefficient of {' over '.join(key(other))}")
                total += area * overlaps[key(other)]
        value, offset = sidewalls[kind]
        total += sum(length * value / (distance + offset) for length, distance in found["sides"])
    return total / 1000


def geometry(path, nets, kit):
    """{net: {layer: geometry}} of each labelled net, with the poly over field only, and {net: (gate area,
    diffusion area)} in um2."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.layer(*kit.LAYERS[name]), name)
               for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
                            "Via4", "Metal5")}
    activ = regions.pop("Activ")
    regions["Diffusion"] = activ - regions["GatPoly"]
    extractor.register(regions["Diffusion"], "Diffusion")
    labels = extractor.make_text_layer(layout.layer(*kit.LAYERS["Metal3.text"]), "labels")
    for region in regions.values():
        extractor.connect(region)
    for cut, lower, upper in CUTS:
        extractor.connect(regions[cut], regions[lower])
        extractor.connect(regions[cut], regions[upper])
    extractor.connect(regions["Metal3"], labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ" if name == "Diffusion" else name]))).merged()
            for name in STACK}
    active = flat["Diffusion"]
    flat["Diffusion"] = active - flat["GatPoly"]
    found, devices = {}, {}
    unit = layout.dbu
    for net in circuit.each_net():
        if net.name not in nets:
            continue
        own = {name: extractor.shapes_of_net(net, regions[name], True).merged() for name in STACK}
        shapes = {}
        for layer in COUNTED:
            region = own[layer]
            if layer == "GatPoly":
                region = region - active
            level = STACK.index(layer)
            below, above = {}, {}
            remaining = region.dup()
            for lower in reversed(STACK[:level]):
                over = remaining & flat[lower]
                below[lower] = (over - own[lower]).area() * unit ** 2
                remaining -= flat[lower]
            substrate = remaining.area() * unit ** 2
            remaining = region.dup()
            for upper in STACK[level + 1:]:
                under = remaining & flat[upper]
                above[upper] = (under - own[upper]).area() * unit ** 2
                remaining -= flat[upper]
            others = flat[layer] - own[layer]
            sides = [(pair.first.length() * unit, pair.distance() * unit)
                     for pair in region.separation_check(others, round(SIDE_REACH / unit), False,
                                                         db.Metrics.Projection).each()]
            shapes[layer] = {"substrate": substrate, "perimeter": region.perimeter() * unit, "below": below,
                             "above": above, "sides": sides, "area": region.area() * unit ** 2}
        gate_area = (own["GatPoly"] & active).area() * unit ** 2
        found[net.name] = shapes
        devices[net.name] = (gate_area, own["Diffusion"].area() * unit ** 2)
    missing = sorted(set(nets) - set(found))
    if missing:
        raise HandError(f"{path} has no net labelled {', '.join(missing)} on Metal3")
    return found, devices


def deviation_pct(hand, extracted):
    if extracted <= 0:
        raise HandError("the extraction puts no capacitance on the net, so the estimate can't be compared")
    return (hand / extracted - 1) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/wiring_hand.py")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "nbti_sensor.gds")
    parser.add_argument("--extraction", type=Path, default=ROOT / "build" / "extracted" / "nbti_sensor.spice")
    parser.add_argument("--tech", type=Path, help="the extraction style, by default the kit's")
    parser.add_argument("--nets", nargs="+", default=["MEAS", "str_out"])
    arguments = parser.parse_args(argv)
    try:
        arguments.tech = arguments.tech or tech_path()
        for path in (arguments.gds, arguments.extraction, arguments.tech):
            if not path.exists():
                raise HandError(f"{path} does not exist")
        table = coefficients(arguments.tech.read_text())
        shapes, devices = geometry(arguments.gds, arguments.nets, kits.load("ihp-sg13g2"))
        pairs = netlists.capacitances(arguments.extraction.read_text(), TOP)
    except (HandError, netlists.NetlistError) as error:
        print(f"wiring_hand: {error}", file=sys.stderr)
        return 1
    failed = False
    for net in arguments.nets:
        extracted = netlists.net_capacitance(pairs, net)[0]
        hand = estimate(shapes[net], table)
        deviation = deviation_pct(hand, extracted)
        layers = ", ".join(f"{layer} {found['area']:.2f} um2 and {found['perimeter']:.1f} um" for layer, found in shapes[net].items())
        gate, diffusion = devices[net]
        print(f"{net}: by hand {hand:.2f} fF from {layers}; extracted {extracted:.2f} fF; {deviation:+.1f} %; "
              f"gate {gate:.2f} um2 and diffusion {diffusion:.2f} um2 on the net, which the devices carry")
        failed |= abs(deviation) > LIMIT_PCT
    if failed:
        print(f"wiring_hand: a net lies more than {LIMIT_PCT:g} % from its extracted wiring", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
