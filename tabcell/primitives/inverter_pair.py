from dataclasses import dataclass

from tabcell.params import ParameterError, build
from tabcell.primitives.mos_row import RING_WIDTH, TRACK_WIDTH, WELL_ENCLOSURE, WELL_SPACE, Unit, check_device, draw_ring, draw_row

FIELDS = {
    "nmos_width": float,
    "nmos_length": float,
    "nmos_fingers": int,
    "pmos_width": float,
    "pmos_length": float,
    "pmos_fingers": int,
    "dummies": int,
    "order": str,
}

# A B B A splits each device into two halves around the centre; A B keeps a device whole,
# for a device whose best size is a single finger
ORDERS = ("ABBA", "AB")

PORTS = ("VDD", "VSS", "INA", "INB", "OUTA", "OUTB")

OUT_OFFSET = 0.45
IN_OFFSET = 1.35


@dataclass(frozen=True)
class Parameters:
    nmos_width: float
    nmos_length: float
    nmos_fingers: int
    pmos_width: float
    pmos_length: float
    pmos_fingers: int
    dummies: int
    order: str = "ABBA"


def ports(p):
    return PORTS


def check(p, kit):
    """Refuse, by name, any parameter that the kit's PCells can't draw."""
    if p.order not in ORDERS:
        raise ParameterError(f"order = {p.order!r} must be one of {', '.join(ORDERS)}")
    halves = 2 if p.order == "ABBA" else 1
    for device in ("nmos", "pmos"):
        width = getattr(p, f"{device}_width")
        length = getattr(p, f"{device}_length")
        fingers = getattr(p, f"{device}_fingers")
        check_device(kit, width, length, f"{device}_width", f"{device}_length")
        if halves == 2 and (fingers < 2 or fingers % 2):
            raise ParameterError(f"{device}_fingers = {fingers} must be even and at least 2 in the order ABBA, one half on each side of the pair")
        if fingers < 1:
            raise ParameterError(f"{device}_fingers = {fingers} must be at least 1")
        if width * fingers / halves > kit.MOS_MAX_WIDTH + 1e-9:
            raise ParameterError(
                f"{device}_width * {device}_fingers / {halves} = {width * fingers / halves:g} um is above the kit maximum of {kit.MOS_MAX_WIDTH} um")
    if p.dummies < 1:
        raise ParameterError(f"dummies = {p.dummies} must be at least 1 at each end")
    for device in ("nmos", "pmos"):
        width = getattr(p, f"{device}_width")
        if width * p.dummies > kit.MOS_MAX_WIDTH + 1e-9:
            raise ParameterError(
                f"dummies * {device}_width = {width * p.dummies:g} um is above the kit maximum of {kit.MOS_MAX_WIDTH} um")


def parameters(data, kit, table="inverter_pair"):
    return build(data, table, FIELDS, Parameters, check, kit)


def draw(layout, kit, p, name="inverter_pair"):
    """Draw the pair into `layout`; returns the cell and where each port may be labelled."""
    import klayout.db as db
    from tabcell.primitives.painter import Painter

    check(p, kit)

    # A's tracks are outside in the nMOS row and B's in the pMOS row, so that both
    # outputs and both inputs carry the same wiring
    rows = {}
    for device, outer, inner in (("nmos", "A", "B"), ("pmos", "B", "A")):
        fingers = getattr(p, f"{device}_fingers") // p.order.count("A")
        units = [Unit("OUT" + side, "IN" + side, fingers) for side in p.order]
        rows[device] = draw_row(layout, kit, f"{name}_{device}", device,
                                getattr(p, f"{device}_width"), getattr(p, f"{device}_length"), units, p.dummies,
                                drain_tracks=["OUT" + inner, "OUT" + outer], gate_tracks=["IN" + inner, "IN" + outer],
                                reach=IN_OFFSET + TRACK_WIDTH)
    nrow, prow = rows["nmos"], rows["pmos"]
    cell = layout.create_cell(name)
    paint = Painter(layout, cell, kit)

    # nMOS pair in a ptap ring
    cell.insert(db.DCellInstArray(nrow["cell"].cell_index(), db.DTrans()))
    nouter = draw_ring(paint, nrow["ring_inner"], "nmos")

    # pMOS pair mirrored above, in an ntap ring inside its NWell
    shift = nrow["centre"] - prow["centre"]
    base = nouter[3] + WELL_SPACE + WELL_ENCLOSURE + RING_WIDTH + prow["ring_inner"][3]
    cell.insert(db.DCellInstArray(prow["cell"].cell_index(), db.DTrans(db.DTrans.M0, db.DVector(shift, base))))
    x0, y0, x1, y1 = prow["ring_inner"]
    pinner = (x0 + shift, base - y1, x1 + shift, base - y0)
    draw_ring(paint, pinner, "pmos")

    # inputs and outputs on Metal3 between the rows
    centre = nrow["centre"]
    labels = {}
    for net, offset in (("INA", -IN_OFFSET), ("OUTA", -OUT_OFFSET), ("OUTB", OUT_OFFSET), ("INB", IN_OFFSET)):
        x = centre + offset
        low = nrow["tracks"][net]
        high = base - prow["tracks"][net]
        paint.via2(x, low)
        paint.via2(x, high)
        paint.box("Metal3", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)
        labels[net] = ("Metal3", x, (low + high) / 2)
    labels["VSS"] = ("Metal1", centre, nrow["ring_inner"][1] - RING_WIDTH / 2)
    labels["VDD"] = ("Metal1", centre, pinner[3] + RING_WIDTH / 2)
    return cell, labels


def schematic(p, kit, name="inverter_pair"):
    """Hdl21 module of the pair; each device is one instance with all of its fingers."""
    import hdl21 as h
    from hdl21.prefix import n

    devices = kit.hdl21_devices()
    module = h.Module(name=name)
    ports = {port: module.add(h.Port(name=port)) for port in PORTS}

    def mos(device, width, length, fingers):
        params = devices["mos_params"](w=round(width * fingers * 1000) * n, l=round(length * 1000) * n, ng=fingers)
        return devices[device](params)

    for side in ("A", "B"):
        gate, drain = ports["IN" + side], ports["OUT" + side]
        module.add(mos("pmos", p.pmos_width, p.pmos_length, p.pmos_fingers)(d=drain, g=gate, s=ports["VDD"], b=ports["VDD"]), name=f"mp{side.lower()}")
        module.add(mos("nmos", p.nmos_width, p.nmos_length, p.nmos_fingers)(d=drain, g=gate, s=ports["VSS"], b=ports["VSS"]), name=f"mn{side.lower()}")
    for end in (1, 2):
        rail = ports["VDD"]
        module.add(mos("pmos", p.pmos_width, p.pmos_length, p.dummies)(d=rail, g=rail, s=rail, b=rail), name=f"mpdummy{end}")
        rail = ports["VSS"]
        module.add(mos("nmos", p.nmos_width, p.nmos_length, p.dummies)(d=rail, g=rail, s=rail, b=rail), name=f"mndummy{end}")
    return module
