from dataclasses import dataclass

from tabcell.params import ParameterError, build
from tabcell.primitives.mos_row import RING_WIDTH, TRACK_WIDTH, Unit, check_device, draw_ring, draw_row

FIELDS = {
    "device": str,
    "width": float,
    "length": float,
    "fingers": int,
    "ratio": int,
    "order": str,
    "dummies": int,
}

RAILS = {"nmos": "VSS", "pmos": "VDD"}


@dataclass(frozen=True)
class Parameters:
    device: str
    width: float
    length: float
    fingers: int
    ratio: int
    order: str
    dummies: int


def ports(p):
    return (RAILS[p.device], "IN", "OUT")


def check(p, kit):
    """Refuse, by name, any parameter that the kit's PCells can't draw or that breaks the centroid."""
    if p.device not in RAILS:
        raise ParameterError(f"device = {p.device!r} must be one of {', '.join(sorted(RAILS))}")
    check_device(kit, p.width, p.length, "width", "length")
    if p.fingers < 1:
        raise ParameterError(f"fingers = {p.fingers} must be at least 1")
    if p.width * p.fingers > kit.MOS_MAX_WIDTH + 1e-9:
        raise ParameterError(f"width * fingers = {p.width * p.fingers:g} um is above the kit maximum of {kit.MOS_MAX_WIDTH} um")
    if p.ratio < 1:
        raise ParameterError(f"ratio = {p.ratio} must be at least 1")
    if not p.order or set(p.order) - {"A", "B"}:
        raise ParameterError(f"order = {p.order!r} must be a sequence of units A (input) and B (output)")
    if p.order != p.order[::-1]:
        raise ParameterError(f"order = {p.order!r} is not common-centroid; it must read the same from both ends")
    inputs, outputs = p.order.count("A"), p.order.count("B")
    if inputs == 0 or outputs != p.ratio * inputs:
        raise ParameterError(f"order = {p.order!r} has {inputs} input and {outputs} output units, not 1 : ratio = {p.ratio}")
    if p.dummies < 1:
        raise ParameterError(f"dummies = {p.dummies} must be at least 1 at each end")
    if p.width * p.dummies > kit.MOS_MAX_WIDTH + 1e-9:
        raise ParameterError(f"dummies * width = {p.width * p.dummies:g} um is above the kit maximum of {kit.MOS_MAX_WIDTH} um")


def parameters(data, kit, table="current_mirror"):
    return build(data, table, FIELDS, Parameters, check, kit)


def draw(layout, kit, p, name="current_mirror"):
    """Draw the mirror into `layout`; returns the cell and where each port may be labelled."""
    import klayout.db as db
    from tabcell.primitives.painter import Painter

    check(p, kit)
    units = [Unit("IN" if letter == "A" else "OUT", "GATE", p.fingers) for letter in p.order]
    row = draw_row(layout, kit, f"{name}_{p.device}", p.device, p.width, p.length, units, p.dummies,
                   drain_tracks=["OUT", "IN"], gate_tracks=["GATE"])
    cell = layout.create_cell(name)
    paint = Painter(layout, cell, kit)
    cell.insert(db.DCellInstArray(row["cell"].cell_index(), db.DTrans()))
    draw_ring(paint, row["ring_inner"], p.device)

    # the input's drain track joins the gates on Metal3
    x = row["centre"]
    low, high = row["tracks"]["GATE"], row["tracks"]["IN"]
    paint.via2(x, low)
    paint.via2(x, high)
    paint.box("Metal3", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)

    labels = {
        "IN": ("Metal3", x, (low + high) / 2),
        "OUT": ("Metal2", row["span"][0] + TRACK_WIDTH, row["tracks"]["OUT"]),
        RAILS[p.device]: ("Metal1", x, row["ring_inner"][1] - RING_WIDTH / 2),
    }
    return cell, labels


def schematic(p, kit, name="current_mirror"):
    """Hdl21 module of the mirror; the input and the output device each hold all of their units."""
    import hdl21 as h
    from hdl21.prefix import n

    devices = kit.hdl21_devices()
    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in ports(p)}
    rail = nets[RAILS[p.device]]

    def mos(fingers):
        params = devices["mos_params"](w=round(p.width * fingers * 1000) * n, l=round(p.length * 1000) * n, ng=fingers)
        return devices[p.device](params)

    inputs = p.order.count("A") * p.fingers
    outputs = p.order.count("B") * p.fingers
    module.add(mos(inputs)(d=nets["IN"], g=nets["IN"], s=rail, b=rail), name="minput")
    module.add(mos(outputs)(d=nets["OUT"], g=nets["IN"], s=rail, b=rail), name="moutput")
    for end in (1, 2):
        module.add(mos(p.dummies)(d=rail, g=rail, s=rail, b=rail), name=f"mdummy{end}")
    return module
