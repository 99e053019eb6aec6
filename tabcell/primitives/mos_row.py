from dataclasses import dataclass

from tabcell.params import ParameterError
from tabcell.primitives import MATCHED_SUFFIX, on_grid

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


@dataclass(frozen=True)
class Unit:
    """One PCell instance of a row: its fingers and the tracks of its drain, gate and source.

    A terminal without a track (None) joins the ring, which is the row's rail.
    """

    drain: str | None
    gate: str | None
    fingers: int
    source: str | None = None


def check_device(kit, width, length, width_name, length_name):
    """Refuse a finger width or gate length that the kit's MOS PCells can't draw."""
    if width < kit.FINGER_MIN_WIDTH - 1e-9:
        raise ParameterError(f"{width_name} = {width} um is below the finger minimum of {kit.FINGER_MIN_WIDTH} um")
    if not on_grid(width, kit.FINGER_GRID):
        raise ParameterError(f"{width_name} = {width} um is not on the {kit.FINGER_GRID * 1000:.0f} nm grid")
    if length < kit.MOS_MIN_LENGTH - 1e-9:
        raise ParameterError(f"{length_name} = {length} um is below the kit minimum of {kit.MOS_MIN_LENGTH} um")
    if length > kit.MOS_MAX_LENGTH + 1e-9:
        raise ParameterError(f"{length_name} = {length} um is above the kit maximum of {kit.MOS_MAX_LENGTH} um")
    if not on_grid(length, kit.FINGER_GRID):
        raise ParameterError(f"{length_name} = {length} um is not on the {kit.FINGER_GRID * 1000:.0f} nm grid")


def device_cell(layout, kit, device, width, length, fingers):
    cell = layout.create_cell(kit.PCELLS[device], kit.PCELL_LIBRARY,
                              kit.mos_pcell_parameters(width, length, fingers))
    if cell is None:
        raise RuntimeError(f"PCell {kit.PCELLS[device]} of {kit.PCELL_LIBRARY} is not available; "
                           "set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def draw_row(layout, kit, name, device, width, length, units, dummies, drain_tracks, gate_tracks, reach=0.0,
             suffix=MATCHED_SUFFIX, clearance=CLEARANCE_Y):
    """A row of like devices with dummies at both ends, in a cell of its own.

    Local frame: device diffusion from y = 0 to the finger width, gate contacts below and
    drain and source tracks above. `drain_tracks` and `gate_tracks` name the Metal2 tracks
    from the devices outwards. A track named alone spans every unit and reaches at least
    `reach` to each side of the row's centre. A tuple of names shares one height, and each
    of its tracks spans only the units that it joins. Terminals without a track and the
    dummies run to the ring that the parent draws around `ring_inner`, `clearance` beyond
    the outermost tracks. Returns the cell and the positions that the parent wires to.
    """
    import klayout.db as db
    from tabcell.primitives.painter import Painter, boxes

    cell = layout.create_cell(name + suffix)
    paint = Painter(layout, cell, kit)
    variants = {}

    # place the instances
    # Every second unit is mirrored. With an odd finger count this puts the drains of
    # neighbouring units face to face and each source beside a source or a dummy.
    order = []
    if dummies:
        dummy = device_cell(layout, kit, device, width, length, dummies)
        order.append((None, dummy, False))
    for index, unit in enumerate(units):
        if unit.fingers not in variants:
            variants[unit.fingers] = device_cell(layout, kit, device, width, length, unit.fingers)
        order.append((unit, variants[unit.fingers], index % 2 == 1))
    if dummies:
        order.append((None, dummy, True))
    placed = []
    x = 0.0
    for unit, variant, mirrored in order:
        span = boxes(layout, variant, kit.LAYERS["Activ"])[0].width()
        if mirrored:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + span, 0))
        else:
            trans = db.DTrans(db.DVector(x, 0))
        cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        strips = sorted((box.transformed(trans) for box in boxes(layout, variant, kit.LAYERS["Metal1"])),
                        key=lambda box: box.left)
        gates = sorted((box.transformed(trans) for box in boxes(layout, variant, kit.LAYERS["GatPoly"])),
                       key=lambda box: box.left)
        placed.append((unit, mirrored, strips, gates, x, x + span))
        x += span + DEVICE_GAP
    right = x - DEVICE_GAP

    # tracks span every unit and the reach that the parent asks for
    active = [entry for entry in placed if entry[0] is not None]
    first = min(active[0][4], right / 2 - reach)
    last = max(active[-1][5], right / 2 + reach)

    # vertical positions
    top = max(strip.top for _, _, strips, _, _, _ in placed for strip in strips)
    gate_bottom = min(gate.bottom for _, _, _, gates, _, _ in placed for gate in gates)
    bar = (gate_bottom - 0.29, gate_bottom - 0.03)
    # a diode-connected device has its net on a track above and on one below
    # a net named on two levels joins its devices on the inner one
    def heights(levels, start, step):
        found = []
        for index, level in enumerate(levels):
            for track in (level if isinstance(level, tuple) else (level,)):
                found.append((track, start + index * step))
        return found

    upper_levels = heights(drain_tracks, top + 0.35, TRACK_PITCH)
    lower_levels = heights(gate_tracks, bar[0] - 0.18 - PAD / 2, -TRACK_PITCH)
    upper, lower = ({}, {})
    for found, levels in ((upper, upper_levels), (lower, lower_levels)):
        for track, y in levels:
            found.setdefault(track, y)
    tracks = {**upper, **lower}
    highest = max((y for _, y in upper_levels), default=top + 0.35)
    lowest = min((y for _, y in lower_levels), default=bar[0] - 0.18 - PAD / 2)
    ring_inner = (min(0.0, first) - CLEARANCE_X, lowest - TRACK_WIDTH / 2 - clearance,
                  max(right, last) + CLEARANCE_X, highest + TRACK_WIDTH / 2 + clearance)
    ring_overlap = RING_WIDTH / 2
    contact = kit.rule("Cnt.a")
    strip_width = kit.rule("M1.a")

    for unit, mirrored, strips, gates, left, end in placed:
        # gate contacts on a poly bar below the diffusion
        paint.box("GatPoly", gates[0].left - 0.085, gate_bottom - 0.32, gates[-1].right + 0.085, gate_bottom)
        centres = [gate.center().x for gate in gates]
        for centre in centres:
            paint.square("Cont", centre, gate_bottom - 0.16, contact)
        paint.box("Metal1", centres[0] - contact / 2 - 0.05, bar[0], centres[-1] + contact / 2 + 0.05, bar[1])
        stub = sum(centres) / len(centres)
        if unit is None or unit.gate is None:
            paint.box("Metal1", stub - strip_width / 2, ring_inner[1] - ring_overlap, stub + strip_width / 2, bar[1])
        else:
            track = lower[unit.gate]
            paint.box("Metal1", stub - strip_width / 2, track, stub + strip_width / 2, bar[1])
            paint.via1(stub, track, PAD)

        # drains and sources to their tracks, or to the ring
        count = len(strips) - 1
        for index, strip in enumerate(strips):
            original = count - index if mirrored else index
            net = None
            if unit is not None:
                net = unit.drain if original % 2 == 1 else unit.source
            if net is not None:
                track = upper[net]
                paint.box("Metal1", strip.left, strip.top - 0.01, strip.right, track)
                paint.via1(strip.center().x, track, PAD)
            else:
                paint.box("Metal1", strip.left, strip.top - 0.01, strip.right, ring_inner[3] + ring_overlap)

    # a track alone spans all units, so that all carry the same wiring
    shared = {track for level in list(drain_tracks) + list(gate_tracks) if isinstance(level, tuple) for track in level}
    pins = []
    for terminals, found in ((("drain", "source"), upper_levels), (("gate",), lower_levels)):
        for track, y in found:
            reach_left, reach_right = first, last
            if track in shared:
                joined = [(start, end) for unit, _, _, _, start, end in placed
                          if unit is not None and track in [getattr(unit, terminal) for terminal in terminals]]
                reach_left, reach_right = min(start for start, _ in joined), max(end for _, end in joined)
            paint.box("Metal2", reach_left, y - TRACK_WIDTH / 2, reach_right, y + TRACK_WIDTH / 2)
            pins.append((track, y, reach_left, reach_right))

    return {"cell": cell, "centre": right / 2, "ring_inner": ring_inner, "tracks": tracks, "pins": pins,
            "span": (first, last)}


def draw_ring(paint, inner, device):
    """The closed tap ring of a row: ptap for nMOS, ntap inside an NWell for pMOS.

    Returns the outer box of the ring, or of the NWell for pMOS.
    """
    if device == "nmos":
        return paint.tap_ring(inner, RING_WIDTH, implant="pSD")
    outer = paint.tap_ring(inner, RING_WIDTH)
    well = (outer[0] - WELL_ENCLOSURE, outer[1] - WELL_ENCLOSURE, outer[2] + WELL_ENCLOSURE, outer[3] + WELL_ENCLOSURE)
    paint.box("NWell", *well)
    return well
