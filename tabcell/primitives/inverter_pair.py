from dataclasses import dataclass

from tabcell.params import ParameterError, section

FIELDS = {
    "nmos_width": float,
    "nmos_length": float,
    "nmos_fingers": int,
    "pmos_width": float,
    "pmos_length": float,
    "pmos_fingers": int,
    "dummies": int,
}

PORTS = ("VDD", "VSS", "INA", "INB", "OUTA", "OUTB")

# placement in um
DEVICE_GAP = 0.34
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.56
PAD = 0.29
RING_WIDTH = 0.40
CLEARANCE_X = 0.60
CLEARANCE_Y = 0.30
WELL_SPACE = 0.62
WELL_ENCLOSURE = 0.31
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


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def check(p, kit):
    """Refuse, by name, any parameter that the kit's PCells can't draw."""
    for device in ("nmos", "pmos"):
        width = getattr(p, f"{device}_width")
        length = getattr(p, f"{device}_length")
        fingers = getattr(p, f"{device}_fingers")
        if width < kit.FINGER_MIN_WIDTH - 1e-9:
            raise ParameterError(f"{device}_width = {width} um is below the finger minimum of {kit.FINGER_MIN_WIDTH} um")
        if not _on_grid(width, kit.FINGER_GRID):
            raise ParameterError(f"{device}_width = {width} um is not on the {kit.FINGER_GRID * 1000:.0f} nm grid")
        if length < kit.MOS_MIN_LENGTH - 1e-9:
            raise ParameterError(f"{device}_length = {length} um is below the kit minimum of {kit.MOS_MIN_LENGTH} um")
        if length > kit.MOS_MAX_LENGTH + 1e-9:
            raise ParameterError(f"{device}_length = {length} um is above the kit maximum of {kit.MOS_MAX_LENGTH} um")
        if not _on_grid(length, kit.FINGER_GRID):
            raise ParameterError(f"{device}_length = {length} um is not on the {kit.FINGER_GRID * 1000:.0f} nm grid")
        # each device is drawn as two halves in the order A B B A
        if fingers < 2 or fingers % 2:
            raise ParameterError(f"{device}_fingers = {fingers} must be even and at least 2, one half on each side of the pair")
        if width * fingers / 2 > kit.MOS_MAX_WIDTH + 1e-9:
            raise ParameterError(
                f"{device}_width * {device}_fingers / 2 = {width * fingers / 2:g} um is above the kit maximum of {kit.MOS_MAX_WIDTH} um")
    if p.dummies < 1:
        raise ParameterError(f"dummies = {p.dummies} must be at least 1 at each end")
    for device in ("nmos", "pmos"):
        width = getattr(p, f"{device}_width")
        if width * p.dummies > kit.MOS_MAX_WIDTH + 1e-9:
            raise ParameterError(
                f"dummies * {device}_width = {width * p.dummies:g} um is above the kit maximum of {kit.MOS_MAX_WIDTH} um")


def parameters(data, kit, table="inverter_pair"):
    values = section(data, table, FIELDS)
    p = Parameters(**values)
    check(p, kit)
    return p


def _boxes(layout, cell, layer):
    import klayout.db as db

    index = layout.layer(*layer)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.each())),
                  key=lambda box: box.left)


def _device(layout, kit, device, width, length, fingers):
    cell = layout.create_cell(kit.PCELLS[device], kit.PCELL_LIBRARY,
                              kit.mos_pcell_parameters(width, length, fingers))
    if cell is None:
        raise RuntimeError(f"PCell {kit.PCELLS[device]} of {kit.PCELL_LIBRARY} is not available; set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def _row(layout, kit, name, device, width, length, fingers, dummies, outer):
    """One matched pair of like devices in the order A B B A, dummies at both ends.

    Local frame: device diffusion from y = 0 to the finger width, gate contacts below,
    drain tracks above. `outer` is the side (A or B) whose tracks lie farther from the
    devices. Returns the cell and the positions that the parent wires to.
    """
    import klayout.db as db
    from tabcell.primitives.painter import Painter

    cell = layout.create_cell(name)
    paint = Painter(layout, cell, kit)
    half = _device(layout, kit, device, width, length, fingers // 2)
    dummy = _device(layout, kit, device, width, length, dummies)

    # place the instances
    # With an odd finger count per half this order puts the drains of A and B face to
    # face and leaves each source beside a source or a dummy, so both sides see the
    # same neighbours.
    order = [("dummy", dummy, False), ("A", half, False), ("B", half, True),
             ("B", half, False), ("A", half, True), ("dummy", dummy, True)]
    placed = []
    x = 0.0
    for net, variant, mirrored in order:
        activ = _boxes(layout, variant, kit.LAYERS["Activ"])[0]
        span = activ.width()
        if mirrored:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + span, 0))
        else:
            trans = db.DTrans(db.DVector(x, 0))
        cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        strips = sorted((box.transformed(trans) for box in _boxes(layout, variant, kit.LAYERS["Metal1"])),
                        key=lambda box: box.left)
        gates = sorted((box.transformed(trans) for box in _boxes(layout, variant, kit.LAYERS["GatPoly"])),
                       key=lambda box: box.left)
        placed.append((net, mirrored, strips, gates, x, x + span))
        x += span + DEVICE_GAP
    right = x - DEVICE_GAP

    # vertical positions
    top = max(strip.top for _, _, strips, _, _, _ in placed for strip in strips)
    gate_bottom = min(gate.bottom for _, _, _, gates, _, _ in placed for gate in gates)
    bar = (gate_bottom - 0.29, gate_bottom - 0.03)
    inner = "B" if outer == "A" else "A"
    tracks = {
        "OUT" + inner: top + 0.35,
        "OUT" + outer: top + 0.35 + TRACK_PITCH,
        "IN" + inner: bar[0] - 0.18 - PAD / 2,
        "IN" + outer: bar[0] - 0.18 - PAD / 2 - TRACK_PITCH,
    }
    ring_inner = (-CLEARANCE_X, tracks["IN" + outer] - TRACK_WIDTH / 2 - CLEARANCE_Y,
                  right + CLEARANCE_X, tracks["OUT" + outer] + TRACK_WIDTH / 2 + CLEARANCE_Y)
    ring_overlap = RING_WIDTH / 2
    contact = kit.rule("Cnt.a")
    strip_width = kit.rule("M1.a")

    for net, mirrored, strips, gates, left, end in placed:
        # gate contacts on a poly bar below the diffusion
        paint.box("GatPoly", gates[0].left - 0.085, gate_bottom - 0.32, gates[-1].right + 0.085, gate_bottom)
        centres = [gate.center().x for gate in gates]
        for centre in centres:
            paint.square("Cont", centre, gate_bottom - 0.16, contact)
        paint.box("Metal1", centres[0] - contact / 2 - 0.05, bar[0], centres[-1] + contact / 2 + 0.05, bar[1])
        stub = sum(centres) / len(centres)
        if net == "dummy":
            paint.box("Metal1", stub - strip_width / 2, ring_inner[1] - ring_overlap, stub + strip_width / 2, bar[1])
        else:
            track = tracks["IN" + net]
            paint.box("Metal1", stub - strip_width / 2, track, stub + strip_width / 2, bar[1])
            paint.via1(stub, track, PAD)

        # sources to the ring, drains to their track
        count = len(strips) - 1
        for index, strip in enumerate(strips):
            original = count - index if mirrored else index
            drain = net != "dummy" and original % 2 == 1
            centre = strip.center().x
            if drain:
                track = tracks["OUT" + net]
                paint.box("Metal1", strip.left, strip.top - 0.01, strip.right, track)
                paint.via1(centre, track, PAD)
            else:
                paint.box("Metal1", strip.left, strip.top - 0.01, strip.right, ring_inner[3] + ring_overlap)

    # drain and gate tracks, all four of equal length
    first = placed[1][4]
    last = placed[4][5]
    for y in tracks.values():
        paint.box("Metal2", first, y - TRACK_WIDTH / 2, last, y + TRACK_WIDTH / 2)

    return {"cell": cell, "centre": right / 2, "ring_inner": ring_inner, "tracks": tracks}


def draw(layout, kit, p, name="inverter_pair"):
    """Draw the pair into `layout`; returns the cell and where each port may be labelled."""
    import klayout.db as db
    from tabcell.primitives.painter import Painter

    check(p, kit)
    # A's tracks are outside in the nMOS row and B's in the pMOS row, so that both
    # outputs and both inputs carry the same wiring
    nrow = _row(layout, kit, f"{name}_nmos", "nmos", p.nmos_width, p.nmos_length, p.nmos_fingers, p.dummies, "A")
    prow = _row(layout, kit, f"{name}_pmos", "pmos", p.pmos_width, p.pmos_length, p.pmos_fingers, p.dummies, "B")
    cell = layout.create_cell(name)
    paint = Painter(layout, cell, kit)

    # nMOS pair in a ptap ring
    cell.insert(db.DCellInstArray(nrow["cell"].cell_index(), db.DTrans()))
    nouter = paint.tap_ring(nrow["ring_inner"], RING_WIDTH, implant="pSD")

    # pMOS pair mirrored above, in an ntap ring inside one NWell
    shift = nrow["centre"] - prow["centre"]
    base = nouter[3] + WELL_SPACE + WELL_ENCLOSURE + RING_WIDTH + prow["ring_inner"][3]
    cell.insert(db.DCellInstArray(prow["cell"].cell_index(), db.DTrans(db.DTrans.M0, db.DVector(shift, base))))
    x0, y0, x1, y1 = prow["ring_inner"]
    pinner = (x0 + shift, base - y1, x1 + shift, base - y0)
    pouter = paint.tap_ring(pinner, RING_WIDTH)
    paint.box("NWell", pouter[0] - WELL_ENCLOSURE, pouter[1] - WELL_ENCLOSURE,
              pouter[2] + WELL_ENCLOSURE, pouter[3] + WELL_ENCLOSURE)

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
    labels["VSS"] = ("Metal1", centre, nouter[1] + RING_WIDTH / 2)
    labels["VDD"] = ("Metal1", centre, pouter[3] - RING_WIDTH / 2)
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
