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
    """One PCell instance of a row: its fingers and the tracks of its drain and gate."""

    drain: str
    gate: str
    fingers: int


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


def draw_row(layout, kit, name, device, width, length, units, dummies, drain_tracks, gate_tracks, reach=0.0):
    """A row of like devices with dummies at both ends, in a cell of its own.

    Local frame: device diffusion from y = 0 to the finger width, gate contacts below and
    drain tracks above. `drain_tracks` and `gate_tracks` name the Metal2 tracks from the
    devices outwards. Every track reaches at least `reach` to each side of the row's centre. Sources and dummies run to the ring that the parent draws around
    `ring_inner`. Returns the cell and the positions that the parent wires to.
    """
    import klayout.db as db
    from tabcell.primitives.painter import Painter, boxes

    cell = layout.create_cell(name + MATCHED_SUFFIX)
    paint = Painter(layout, cell, kit)
    dummy = device_cell(layout, kit, device, width, length, dummies)
    variants = {}

    # place the instances
    # Every second unit is mirrored. With an odd finger count this puts the drains of
    # neighbouring units face to face and each source beside a source or a dummy.
    order = [(None, dummy, False)]
    for index, unit in enumerate(units):
        if unit.fingers not in variants:
            variants[unit.fingers] = device_cell(layout, kit, device, width, length, unit.fingers)
        order.append((unit, variants[unit.fingers], index % 2 == 1))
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
    first = min(placed[1][4], right / 2 - reach)
    last = max(placed[-2][5], right / 2 + reach)

    # vertical positions
    top = max(strip.top for _, _, strips, _, _, _ in placed for strip in strips)
    gate_bottom = min(gate.bottom for _, _, _, gates, _, _ in placed for gate in gates)
    bar = (gate_bottom - 0.29, gate_bottom - 0.03)
    tracks = {}
    for index, track in enumerate(drain_tracks):
        tracks[track] = top + 0.35 + index * TRACK_PITCH
    for index, track in enumerate(gate_tracks):
        tracks[track] = bar[0] - 0.18 - PAD / 2 - index * TRACK_PITCH
    highest = max(tracks[track] for track in drain_tracks)
    lowest = min(tracks[track] for track in gate_tracks)
    ring_inner = (min(0.0, first) - CLEARANCE_X, lowest - TRACK_WIDTH / 2 - CLEARANCE_Y,
                  max(right, last) + CLEARANCE_X, highest + TRACK_WIDTH / 2 + CLEARANCE_Y)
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
        if unit is None:
            paint.box("Metal1", stub - strip_width / 2, ring_inner[1] - ring_overlap, stub + strip_width / 2, bar[1])
        else:
            track = tracks[unit.gate]
            paint.box("Metal1", stub - strip_width / 2, track, stub + strip_width / 2, bar[1])
            paint.via1(stub, track, PAD)

        # sources to the ring, drains to their track
        count = len(strips) - 1
        for index, strip in enumerate(strips):
            original = count - index if mirrored else index
            if unit is not None and original % 2 == 1:
                track = tracks[unit.drain]
                paint.box("Metal1", strip.left, strip.top - 0.01, strip.right, track)
                paint.via1(strip.center().x, track, PAD)
            else:
                paint.box("Metal1", strip.left, strip.top - 0.01, strip.right, ring_inner[3] + ring_overlap)

    # every track spans all units, so that all carry the same wiring
    for y in tracks.values():
        paint.box("Metal2", first, y - TRACK_WIDTH / 2, last, y + TRACK_WIDTH / 2)

    return {"cell": cell, "centre": right / 2, "ring_inner": ring_inner, "tracks": tracks, "span": (first, last)}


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
