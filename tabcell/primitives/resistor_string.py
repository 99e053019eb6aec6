from dataclasses import dataclass

from tabcell.params import ParameterError, build
from tabcell.primitives import MATCHED_SUFFIX, on_grid

FIELDS = {
    "width": float,
    "length": float,
    "gap": float,
    "segments": int,
    "interleaving": str,
    "dummies": int,
}

PORTS = ("A1", "A2", "B1", "B2", "VSS")

# placement in um
TRACK_WIDTH = 0.30
TRACK_SPACE = 0.30
RING_WIDTH = 0.40
CLEARANCE = 0.50


@dataclass(frozen=True)
class Parameters:
    width: float
    length: float
    gap: float
    segments: int
    interleaving: str
    dummies: int


def ports(p):
    return PORTS


def sequence(p):
    """The resistor of every active segment from left to right, the interleaving repeated."""
    repeats = (2 * p.segments) // len(p.interleaving)
    return p.interleaving * repeats


def chains(order):
    """Positions of the segments of A and of B, in the order in which they are joined."""
    return {side: [index for index, name in enumerate(order) if name == side] for side in "AB"}


def joints(order):
    """Every series joint as (position, position, end, resistor), end "top" or "bottom".

    Each chain starts at the bottom end of its first segment and turns at alternate ends,
    so the joints of one chain alternate between the top and the bottom of the row.
    """
    found = []
    for side, positions in chains(order).items():
        for index in range(len(positions) - 1):
            end = "top" if index % 2 == 0 else "bottom"
            found.append((positions[index], positions[index + 1], end, side))
    return found


def terminals(order):
    """(position, end) of the two ends of A and of B."""
    found = {}
    for side, positions in chains(order).items():
        last = "bottom" if len(positions) % 2 == 0 else "top"
        found[side + "1"] = (positions[0], "bottom")
        found[side + "2"] = (positions[-1], last)
    return found


def levels(order):
    """Metal1 track level of each joint; 0 joins neighbours at the heads, and a joint
    that spans others runs one level above the highest of them."""
    assigned = {}
    for end in ("top", "bottom"):
        spans = sorted((joint for joint in joints(order) if joint[2] == end), key=lambda joint: joint[1] - joint[0])
        for joint in spans:
            low, high = joint[0], joint[1]
            inner = [assigned[other] for other in assigned
                     if other[2] == end and low < other[0] and other[1] < high]
            if high - low == 1:
                assigned[joint] = 0
            else:
                assigned[joint] = 1 + max(inner, default=0)
    return assigned


def _crossing(order):
    """Two joints at one end that overlap without nesting, which Metal1 alone can't wire."""
    spans = joints(order)
    for first in spans:
        for second in spans:
            if first is second or first[2] != second[2]:
                continue
            if first[0] < second[0] < first[1] < second[1]:
                return first, second
    return None


def check(p, kit):
    """Refuse, by name, any parameter that the kit's rppd PCell can't draw."""
    grid = kit.GRID
    minimum = {"width": kit.rppd_min_width(), "length": kit.rppd_min_length()}
    for name in ("width", "length"):
        value = getattr(p, name)
        if value < minimum[name] - 1e-9:
            raise ParameterError(f"{name} = {value} um is below the rppd minimum of {minimum[name]} um")
        if not on_grid(value, grid):
            raise ParameterError(f"{name} = {value} um is not on the {grid * 1000:.0f} nm drawing grid")
    least = kit.rppd_min_gap()
    if p.gap < least - 1e-9:
        raise ParameterError(f"gap = {p.gap} um between segments is below {least} um, where their implants and blocks keep their spacing")
    if not on_grid(p.gap, grid):
        raise ParameterError(f"gap = {p.gap} um is not on the {grid * 1000:.0f} nm drawing grid")
    if p.segments < 1:
        raise ParameterError(f"segments = {p.segments} must be at least 1 for each resistor")
    if p.dummies < 1:
        raise ParameterError(f"dummies = {p.dummies} must be at least 1 at each end")

    pattern = p.interleaving
    if not pattern or set(pattern) - set("AB"):
        raise ParameterError(f"interleaving = {pattern!r} must be a string of A and B")
    if (2 * p.segments) % len(pattern):
        raise ParameterError(f"segments = {p.segments}: the {2 * p.segments} segments of A and B are no whole number of repeats of interleaving {pattern!r}")
    order = sequence(p)
    positions = chains(order)
    if len(positions["A"]) != len(positions["B"]):
        raise ParameterError(f"interleaving = {pattern!r} gives A {len(positions['A'])} and B {len(positions['B'])} segments")
    if sum(positions["A"]) != sum(positions["B"]):
        raise ParameterError(f"interleaving = {pattern!r} is not common centroid: A and B have different centres in {order}")
    crossing = _crossing(order)
    if crossing:
        first, second = crossing
        raise ParameterError(
            f"interleaving = {pattern!r}: the {first[2]} joints of {first[3]} ({first[0]} to {first[1]}) and of "
            f"{second[3]} ({second[0]} to {second[1]}) cross, so Metal1 can't join them")


def parameters(data, kit, table="resistor_string"):
    return build(data, table, FIELDS, Parameters, check, kit)


def _segments(layout, kit, name, p):
    """The row of segments with its series joints on Metal1, dummies tied to the ring.

    Local frame: segment bodies from y = 0 to the length, the first dummy at x = 0.
    Returns the cell, the inner edge of the ring and where each end may be labelled.
    """
    import klayout.db as db
    from tabcell.primitives.painter import Painter, boxes

    order = sequence(p)
    count = len(order) + 2 * p.dummies
    pitch = p.width + p.gap
    cell = layout.create_cell(name)
    paint = Painter(layout, cell, kit)
    row = layout.create_cell(kit.PCELLS["rppd"], kit.PCELL_LIBRARY, kit.rppd_pcell_parameters(p.width, p.length, count, pitch))
    if row is None:
        raise RuntimeError(f"PCell {kit.PCELLS['rppd']} of {kit.PCELL_LIBRARY} is not available; set KLAYOUT_PATH to the kit's klayout folder")
    cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans()))

    # contact heads of the PCell, by position and end
    heads = {}
    for box in boxes(layout, row, kit.LAYERS["Metal1"]):
        position = round(box.left / pitch)
        heads[(position, "top" if box.bottom > p.length / 2 else "bottom")] = box
    if len(heads) != 2 * count:
        raise RuntimeError(f"the rppd PCell drew {len(heads)} contact heads for {count} segments")
    extent = row.dbbox()

    # track heights
    assigned = levels(order)
    depth = {end: max((level for joint, level in assigned.items() if joint[2] == end), default=0) for end in ("top", "bottom")}
    head_top = max(box.top for box in heads.values())
    head_bottom = min(box.bottom for box in heads.values())

    def track(end, level):
        offset = TRACK_SPACE + TRACK_WIDTH / 2 + (level - 1) * (TRACK_WIDTH + TRACK_SPACE)
        return head_top + offset if end == "top" else head_bottom - offset

    top = max(extent.top, track("top", depth["top"]) + TRACK_WIDTH / 2)
    bottom = min(extent.bottom, track("bottom", depth["bottom"]) - TRACK_WIDTH / 2)
    ring_inner = (extent.left - CLEARANCE, bottom - CLEARANCE, extent.right + CLEARANCE, top + CLEARANCE)

    # series joints
    for (low, high, end, _), level in assigned.items():
        first, second = heads[(p.dummies + low, end)], heads[(p.dummies + high, end)]
        if level == 0:
            paint.box("Metal1", first.left, first.bottom, second.right, second.top)
            continue
        y = track(end, level)
        outer = y + TRACK_WIDTH / 2 if end == "top" else y - TRACK_WIDTH / 2
        for head in (first, second):
            inner = head.top if end == "top" else head.bottom
            paint.box("Metal1", head.left, inner, head.right, outer)
        paint.box("Metal1", first.left, y - TRACK_WIDTH / 2, second.right, y + TRACK_WIDTH / 2)

    # dummies, both ends to the ring
    overlap = RING_WIDTH / 2
    for position in list(range(p.dummies)) + list(range(count - p.dummies, count)):
        upper, lower = heads[(position, "top")], heads[(position, "bottom")]
        paint.box("Metal1", upper.left, upper.top, upper.right, ring_inner[3] + overlap)
        paint.box("Metal1", lower.left, lower.bottom, lower.right, ring_inner[1] - overlap)

    ends = {}
    for port, (position, end) in terminals(order).items():
        head = heads[(p.dummies + position, end)]
        ends[port] = (head.center().x, head.center().y)
    return cell, ring_inner, ends


def draw(layout, kit, p, name="resistor_string"):
    """Draw the string into `layout`; returns the cell and where each port may be labelled."""
    drawn = string(layout, kit, p, name)
    return drawn["cell"], drawn["labels"]


def string(layout, kit, p, name="resistor_string"):
    """Draw the string in its ring; returns the cell, the labels and the outer box of the ring."""
    import klayout.db as db
    from tabcell.primitives.painter import Painter

    check(p, kit)
    inner, ring_inner, ends = _segments(layout, kit, f"{name}_segments{MATCHED_SUFFIX}", p)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))
    paint = Painter(layout, cell, kit)
    outer = paint.tap_ring(ring_inner, RING_WIDTH, implant="pSD")

    labels = {port: ("Metal1", x, y) for port, (x, y) in ends.items()}
    labels["VSS"] = ("Metal1", (outer[0] + outer[2]) / 2, outer[1] + RING_WIDTH / 2)
    return {"cell": cell, "labels": labels, "ring": outer}


def schematic(p, kit, name="resistor_string"):
    """Hdl21 module of the string; one rppd instance for each segment, in series."""
    import hdl21 as h
    from hdl21.prefix import n

    devices = kit.hdl21_devices()
    module = h.Module(name=name)
    ports = {port: module.add(h.Port(name=port)) for port in PORTS}
    size = devices["res_params"](w=round(p.width * 1000) * n, l=round(p.length * 1000) * n)

    for side, positions in chains(sequence(p)).items():
        nodes = [ports[side + "1"]]
        nodes += [module.add(h.Signal(name=f"{side.lower()}_joint{index}")) for index in range(1, len(positions))]
        nodes.append(ports[side + "2"])
        for index in range(len(positions)):
            module.add(devices["rppd"](size)(p=nodes[index], n=nodes[index + 1], b=ports["VSS"]),
                       name=f"r{side.lower()}{index}")
    vss = ports["VSS"]
    for index in range(2 * p.dummies):
        module.add(devices["rppd"](size)(p=vss, n=vss, b=vss), name=f"rdummy{index}")
    return module
