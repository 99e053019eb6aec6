from dataclasses import dataclass

from tabcell.params import ParameterError, build

PORTS = ("VDD", "VSS", "PW", "D", "G", "S")

# the nMOS that the test cell isolates
DEVICE = {"width": 1.0, "length": 0.13, "fingers": 2}
TEST_INNER_MIN = 3.0

FIELDS = {
    "inner_width": float,
    "inner_height": float,
    "tap_width": float,
    "well_tap_width": float,
}

# placement in um
TAP_TO_WELL = 0.62
WELL_ENCLOSURE = 0.31
SUBSTRATE_SPACE = 1.0


@dataclass(frozen=True)
class Parameters:
    inner_width: float
    inner_height: float
    tap_width: float
    well_tap_width: float


def ports(p):
    return PORTS


def check(p, kit):
    contact = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    for name in ("inner_width", "inner_height"):
        value = getattr(p, name)
        if value < TEST_INNER_MIN - 1e-9:
            raise ParameterError(f"{name} = {value} um can't hold the test nMOS and its wiring, "
                                 f"which need {TEST_INNER_MIN} um")
    if p.tap_width < contact - 1e-9:
        raise ParameterError(f"tap_width = {p.tap_width} um is below {contact:g} um, a contact and its enclosure")
    if p.well_tap_width < kit.rule("NBL.a") - 1e-9:
        raise ParameterError(f"well_tap_width = {p.well_tap_width} um is below {kit.rule('NBL.a'):g} um, the rule NBL.a beside nBuLay")
    for name in FIELDS:
        value = getattr(p, name)
        if abs(value / kit.GRID - round(value / kit.GRID)) > 1e-6:
            raise ParameterError(f"{name} = {value} um is not on the {kit.GRID * 1000:.0f} nm grid")


def parameters(data, kit, table="guard_ring"):
    return build(data, table, FIELDS, Parameters, check, kit)


def draw_ring(paint, p, inner):
    """Draw the isolating ring around the box `inner`; returns the boxes of its three rings.

    The inner ptap ring ties the isolated p-well, the ntap ring in its NWell ties the
    tub, and nBuLay under the whole tub closes it from below.
    """
    x0, y0, x1, y1 = inner
    well_tie = paint.tap_ring(inner, p.tap_width, implant="pSD")
    well_inner = tuple(value + offset for value, offset in zip(well_tie, (-TAP_TO_WELL, -TAP_TO_WELL, TAP_TO_WELL, TAP_TO_WELL)))
    tap_inner = tuple(value + offset for value, offset in zip(well_inner, (-WELL_ENCLOSURE, -WELL_ENCLOSURE, WELL_ENCLOSURE, WELL_ENCLOSURE)))
    tub_tie = paint.tap_ring(tap_inner, p.well_tap_width)
    well_outer = (tub_tie[0] - WELL_ENCLOSURE, tub_tie[1] - WELL_ENCLOSURE, tub_tie[2] + WELL_ENCLOSURE, tub_tie[3] + WELL_ENCLOSURE)
    paint.ring("NWell", well_inner, well_outer)
    paint.box("nBuLay", *tub_tie)
    return {"well_tie": well_tie, "tub_tie": tub_tie, "well": well_outer}


def draw(layout, kit, p, name="guard_ring"):
    """One nMOS in an isolated p-well inside the ring, with a substrate tie on VSS around it."""
    import klayout.db as db
    from tabcell.primitives.mos_row import device_cell
    from tabcell.primitives.painter import Painter, boxes

    check(p, kit)
    cell = layout.create_cell(name)
    paint = Painter(layout, cell, kit)
    inner = (0.0, 0.0, p.inner_width, p.inner_height)

    # the device at the centre of the p-well
    device = device_cell(layout, kit, "nmos", DEVICE["width"], DEVICE["length"], DEVICE["fingers"])
    activ = boxes(layout, device, kit.LAYERS["Activ"])[0]
    origin = db.DVector(round((p.inner_width - activ.width()) / 2 / kit.GRID) * kit.GRID,
                        round((p.inner_height - activ.height()) / 2 / kit.GRID) * kit.GRID)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(origin)))
    strips = [box.moved(origin) for box in boxes(layout, device, kit.LAYERS["Metal1"])]
    gates = [box.moved(origin) for box in boxes(layout, device, kit.LAYERS["GatPoly"])]

    # gate contact below, sources joined above, drain up on Metal2
    contact = kit.rule("Cnt.a")
    bottom = gates[0].bottom
    paint.box("GatPoly", gates[0].left - 0.085, bottom - 0.32, gates[-1].right + 0.085, bottom)
    centres = [gate.center().x for gate in gates]
    for centre in centres:
        paint.square("Cont", centre, bottom - 0.16, contact)
    paint.box("Metal1", centres[0] - contact / 2 - 0.05, bottom - 0.29, centres[-1] + contact / 2 + 0.05, bottom - 0.03)
    top = strips[0].top
    sources, drain = strips[0::2], strips[1]
    for strip in sources:
        paint.box("Metal1", strip.left, strip.top - 0.01, strip.right, top + 0.48)
    paint.box("Metal1", sources[0].left, top + 0.2, sources[-1].right, top + 0.48)
    paint.via1(drain.center().x, drain.center().y)
    paint.box("Metal2", drain.center().x - 0.15, drain.center().y - 0.15, inner[2] - 0.2, drain.center().y + 0.15)

    rings = draw_ring(paint, p, inner)
    substrate = tuple(value + offset for value, offset in zip(rings["well"], (-SUBSTRATE_SPACE, -SUBSTRATE_SPACE, SUBSTRATE_SPACE, SUBSTRATE_SPACE)))
    outer = paint.tap_ring(substrate, p.tap_width, implant="pSD")

    labels = {
        "D": ("Metal2", inner[2] - 0.35, drain.center().y),
        "G": ("Metal1", sum(centres) / len(centres), bottom - 0.16),
        "S": ("Metal1", (sources[0].left + sources[-1].right) / 2, top + 0.34),
        "PW": ("Metal1", p.inner_width / 2, -p.tap_width / 2),
        "VDD": ("Metal1", p.inner_width / 2, rings["tub_tie"][1] + p.well_tap_width / 2),
        "VSS": ("Metal1", p.inner_width / 2, outer[1] + p.tap_width / 2),
    }
    return cell, labels


def schematic(p, kit, name="guard_ring"):
    """Hdl21 module of the test cell: the nMOS with its body on the isolated p-well."""
    import hdl21 as h
    from hdl21.prefix import n

    devices = kit.hdl21_devices()
    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in PORTS}
    params = devices["mos_params"](w=round(DEVICE["width"] * DEVICE["fingers"] * 1000) * n, l=round(DEVICE["length"] * 1000) * n,
                                   ng=DEVICE["fingers"])
    module.add(devices["nmos"](params)(d=nets["D"], g=nets["G"], s=nets["S"], b=nets["PW"]), name="mn")
    return module
