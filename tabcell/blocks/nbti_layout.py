import math
from dataclasses import dataclass

from tabcell import params
from tabcell.blocks import nbti_sensor
from tabcell.blocks.nbti_sensor import CONTROL_GATES, MUX_GATES, NETS, RAILS, REPLICA, TRANSISTORS
from tabcell.params import ParameterError
from tabcell.primitives import MATCHED_SUFFIX, cap_array
from tabcell.primitives.mos_row import RING_WIDTH, Unit

LAYOUT_FIELDS = {"dummies": int}

# The halves by their letter in the matched rows: A is the stressed half, B the reference.
# Each maps the nets of its subcircuit that the top cell names; the stressed half has RAMP
# and XR on the rails, so that its mswitch and mreset only load its input.
HALVES = {
    "A": ("xstress", {"IN": "str_in", "X": "str_out", "OUT": "OUTSTR", "STRESS": "STRESS", "PICK": "xstress.pick",
                      "RAMP": "VDD", "XR": "VSS"}),
    "B": ("xreference", {"IN": "ref_in", "X": "ref_out", "OUT": "OUTREF", "STRESS": "VDD", "PICK": "xreference.pick",
                         "RAMP": "ramp", "XR": "xr"}),
}
SHARED = {"MEAS": "MEAS", "MEASB": "measb", "LIFT": "lift", "TEST": "TEST", "RUN": "run", "VDD": "VDD", "VSS": "VSS"}
MIRRORED = {"str_in": "ref_in", "str_out": "ref_out", "OUTSTR": "OUTREF"}

# the replica ramp shares RAMP and XR with the reference half
REPLICA_NETS = {**SHARED, "RAMP": "ramp", "XR": "xr"}

# matched rows of the halves from the bottom up, each with the replica device that is drawn in the same row
MATCHED = (("mnm",), ("mni",), ("mpm",), ("mpi",), ("mswitch",), ("mreset",), ("mresetm",),
           ("mp1", "mp1r"), ("mn1",), ("mnrun",), ("mntest",), ("mnmeas",), ("mpmeas",), ("mptest",), ("mprun",),
           ("mhold",), ("msource",), ("mndisch",))
SHARED_DEVICES = set(REPLICA)

# ports on the lower edge of the cell, and the outputs among them, which lie on the edge nearer to the output stage
PORTS_BELOW = ("VDD", "VSS", "MEAS", "TEST", "STRESS", "OUTSTR", "OUTREF")
OUTPUTS = ("OUTSTR", "OUTREF")

# nets that the emulation and the read-out find by name in the top cell
INNER_LABELS = ("str_in", "str_out", "ref_in", "ref_out")

# The charge of each half is set by the time between the crossing of its node x and that of
# the replica node XR, both of which ramp slowly, so their spines keep an empty track to every
# other spine, as do the detector output, whose edge ends the charge, and the integrator. A
# wider distance did not fit the compact columns.
QUIET_X = 1.2
QUIET_ANALOG = 1.2
NODES_X = {"str_out", "ref_out", "xr"}
ANALOG = {"OUTSTR", "OUTREF"}
ANALOG_CORE = ("drive",)

# nets of the stressed half from the most sensitive down; the rest follow by name
SENSITIVE = ("str_out", "xstress.xcore.drive", "str_in", "OUTSTR")

# placement in um
ROW_GAP = 0.4
# two NWells of VDD closer than NW.b would have to merge
WELL_GAP = 0.65
RING_CLEARANCE = 0.4
SPINE_PITCH = 0.6
SPINE_WIDTH = 0.3
SPINE_CLEARANCE = 0.6
PAD = 0.3
MARGIN = 0.6
PIN_LENGTH = 0.6
CHANNEL = 0.6
RAIL_OUTSET = 0.3
STACK_OUTSET = 1.0
SHEET_TAPS = 4
SHEET_INSET = 1.0
TRUNK_PITCH = 0.6
TRUNK_SPACE = 0.3
STACK_HALF = 1.0
BUS_BAND = 1.8

# columns of the floorplan from the left, each with its rows from the bottom up
FLOORPLAN = (
    ("mnm", "mswitch", "mni", "mpi", "mpm", "mn1", "mprun", "mnrun", "mnmeas",),
    ("mramp", "mn1r_mnmeasr", "mreset", "mhigh_mpmeasr", "mp1_mp1r", "msource", "mhold", "mndisch",),
    ("mresetm", "logic_nmos", "logic_pmos", "mptest", "mntest", "mpmeas",),
)

# rows drawn upside down, with their gate tracks above their devices
FLIPPED = ("logic_pmos", "mhold", "mndisch", "mnmeas", "mnrun", "mpm", "mpmeas", "mprun", "mreset", "mswitch")

# the box that the floorplan must fit, width by height in um, under the first step's 2500 um2
BOX = (54.0, 46.0)

# C1 lies above the column of this row
OUTPUT_ROW = "msource"

# layers on which a row offers its pins to the router
PIN_LAYERS = ("Metal1", "Metal2")


class FloorplanError(ValueError):
    pass


def keep(net):
    """How far the spine of `net` keeps from any other spine, centre to centre, in um."""
    if net in NODES_X:
        return QUIET_X
    if net in ANALOG or any(net == f"{prefix}.xcore.{name}" for prefix in ("xstress", "xreference") for name in ANALOG_CORE):
        return QUIET_ANALOG
    return SPINE_PITCH


@dataclass(frozen=True)
class Pin:
    """A place where a net can be joined: a horizontal stretch of one layer at height y."""

    net: str
    y: float
    left: float
    right: float
    layer: str


@dataclass
class Element:
    """A drawn part of the sensor in its own frame, with the box that it keeps free and its pins."""

    name: str
    cell: object
    box: tuple
    pins: list
    flip: bool = False
    well: bool = False


def flipped(part):
    """The part mirrored about its x axis, so that its gate tracks lie above its devices."""
    x0, y0, x1, y1 = part.box
    pins = [Pin(pin.net, -pin.y, pin.left, pin.right, pin.layer) for pin in part.pins]
    return Element(part.name, part.cell, (x0, -y1, x1, -y0), pins, not part.flip, part.well)


def read(path=nbti_sensor.PARAMETERS):
    """The sizes of the sensor with the [layout] table, refused by name where the layout can't draw them."""
    sizes = nbti_sensor.read(path)
    data = params.read(path)
    sizes["layout"] = params.section(data, "layout", LAYOUT_FIELDS, source=f"parameters in {path}")
    check(sizes)
    return sizes


def check(sizes):
    kit = sizes["kit"]
    layout = sizes["layout"]
    if layout["dummies"] < 1:
        raise ParameterError(f"layout.dummies = {layout['dummies']} must be at least 1 at each end of a matched row")

    # Each column of the cap_cmim array is joined by one line and holds units of one C1, so an
    # odd count has no placement whose centroid is that of the other C1.
    units = sizes["integrator"]["c1_units"]
    if units % 2:
        raise ParameterError(f"integrator.c1_units = {units} must be even: C1 of each half fills columns in pairs "
                             f"placed about the centre of the common-centroid array")
    for part, size in sizes["devices"].items():
        if size["fingers"] > 1 and size["width"] * size["fingers"] / 2 > kit.MOS_MAX_WIDTH + 1e-9:
            raise ParameterError(f"{part}.width * {part}.fingers / 2 is above the kit maximum of "
                                 f"{kit.MOS_MAX_WIDTH} um for one unit of its matched row")


def side_net(half, net, scope="xcore"):
    """The top-cell name of a net of one half, `scope` naming the subcircuit of an inner net."""
    prefix, own = HALVES[half]
    if net in own:
        return own[net]
    if net in SHARED:
        return SHARED[net]
    return f"{prefix}.{scope}.{net}"


def partner(net):
    """The net of the other half that mirrors `net`, or None for a shared net."""
    for first, second in MIRRORED.items():
        if net == first:
            return second
        if net == second:
            return first
    for first, second in (("xstress.", "xreference."), ("xreference.", "xstress.")):
        if net.startswith(first):
            return second + net[len(first):]
    return None


def _unit(kind, nets, fingers):
    rail = RAILS[kind]
    drain, gate, source = (None if net == rail else net for net in nets)
    return Unit(drain, gate, fingers, source)


def _core_unit(device, half, fingers):
    return _unit(TRANSISTORS[device][0], [side_net(half, net) for net in NETS[device]], fingers)


def _replica_unit(device, fingers):
    names = [REPLICA_NETS.get(net, f"xreplica.{net}") for net in NETS[device]]
    return _unit(TRANSISTORS[device][0], names, fingers)


def matched_rows(sizes):
    """Each matched row: its name, device kind, finger size and its units from left to right.

    The units of a device are whole in the order A B where it has one finger, and halved in
    A B B A otherwise. A replica device of the row splits around them where it has an even
    finger count and sits between them where it has an odd one.
    """
    rows = []
    devices = sizes["devices"]
    for group in MATCHED:
        own = [device for device in group if device not in SHARED_DEVICES]
        shared = [device for device in group if device in SHARED_DEVICES]
        halved = all(devices[device]["fingers"] % 2 == 0 for device in own)
        parts = 2 if halved else 1
        sides = {half: [_core_unit(device, half, devices[device]["fingers"] // parts) for device in own]
                 for half in HALVES}
        units = sides["A"] + sides["B"][::-1]
        if halved:
            units += sides["B"] + sides["A"][::-1]
        for device in shared:
            fingers = devices[device]["fingers"]
            if fingers % 2 == 0:
                end = _replica_unit(device, fingers // 2)
                units = [end] + units + [end]
            else:
                middle = len(units) // 2
                units = units[:middle] + [_replica_unit(device, fingers)] + units[middle:]
        size = devices[own[0]]
        middle = all(devices[device]["fingers"] % 2 for device in shared)
        rows.append({"name": "_".join(group), "kind": TRANSISTORS[own[0]][0], "width": size["width"],
                     "length": size["length"], "units": units, "matched": True, "split": not halved and middle})
    return rows


def _gate_units(gate, inputs, scope):
    """Units of one logic gate by kind; `inputs` maps its A, B and Y to top-cell nets."""
    units = {"pmos": [], "nmos": []}
    for device, (kind, drain, gate_net, source) in gate.items():
        nets = [inputs.get(net, f"{scope}.{net}") for net in (drain, gate_net, source)]
        units[kind].append((device, nets))
    return units


def logic_rows(sizes):
    """One row of pMOS and one of nMOS for the gates of both input multiplexers and of the control.

    The units of the stressed half lie on the left, those of the reference half mirror them on
    the right, and the shared control sits between them.
    """
    rows = []
    for kind in ("pmos", "nmos"):
        size = sizes["logic"][kind]
        sides = {half: [] for half in HALVES}
        for instance, gate, first, second, output in MUX_GATES:
            for half in HALVES:
                net = {name: side_net(half, name, "xmux") for name in (first, second, output)}
                inputs = {"A": net[first], "B": net[second], "Y": net[output], "VDD": "VDD", "VSS": "VSS"}
                found = _gate_units(gate, inputs, f"{HALVES[half][0]}.xmux.x{instance}")[kind]
                sides[half] += [_unit(kind, nets, size["fingers"]) for _, nets in found]
        shared = []
        for instance, gate, first, second, output in CONTROL_GATES:
            inputs = {"A": SHARED.get(first, f"xcontrol.{first}"), "Y": SHARED.get(output, f"xcontrol.{output}"),
                      "VDD": "VDD", "VSS": "VSS"}
            if second:
                inputs["B"] = SHARED.get(second, f"xcontrol.{second}")
            found = _gate_units(gate, inputs, f"xcontrol.x{instance}")[kind]
            shared += [_unit(kind, nets, size["fingers"]) for _, nets in found]
        rows.append({"name": f"logic_{kind}", "kind": kind, "width": size["width"], "length": size["length"],
                     "units": sides["A"] + shared + sides["B"][::-1], "matched": False, "split": True})
    return rows


def replica_rows(sizes):
    """Rows of the replica devices that no matched row holds, one for each device size, each
    named by its devices."""
    groups = {}
    matched = {device for group in MATCHED for device in group}
    for device in REPLICA:
        if device in matched:
            continue
        size = sizes["devices"][device]
        key = (TRANSISTORS[device][0], size["width"], size["length"])
        groups.setdefault(key, []).append(device)
    rows = []
    for (kind, width, length), devices in groups.items():
        units = [_replica_unit(device, sizes["devices"][device]["fingers"]) for device in devices]
        rows.append({"name": "_".join(devices), "group": "replica", "kind": kind, "width": width, "length": length,
                     "units": units, "matched": False, "split": False})
    return rows


def _order(nets):
    """Tracks from the devices outwards: the nets of the stressed half in falling rank, then
    their partners in rising rank, so that each pair has the same neighbours on either side
    of the most sensitive pair. A shared net in a row with pairs takes a track at both ends,
    so that the row reads the same from either end."""
    rank = {net: index for index, net in enumerate(SENSITIVE)}
    stressed = sorted((net for net in nets if partner(net) in nets and (net in MIRRORED or net.startswith("xstress."))),
                      key=lambda net: (rank.get(net, len(rank)), net))
    shared = [net for net in nets if partner(net) not in nets]
    pairs = stressed[::-1] + [partner(net) for net in stressed]
    if not pairs:
        return shared
    return shared[::-1] + pairs + shared


def _tracks(units, split):
    """Nets of the tracks above the diffusion and below it, from the devices outwards.

    Where the units of each half sit on its own side of the row (`split`), a net and its
    partner share one height, each spanning its own units.
    """
    upper, lower = [], []
    for unit in units:
        for net in (unit.drain, unit.source):
            if net is not None and net not in upper:
                upper.append(net)
        if unit.gate is not None and unit.gate not in lower:
            lower.append(unit.gate)
    if not split:
        return _order(upper), _order(lower)
    return [_pairs(nets) for nets in (upper, lower)]


def _pairs(nets):
    """Levels of a split row: each pair at one height, and each shared net on a height of its own that spans
    only the units that it joins, such as the replica node over the replica's unit in the middle."""
    pairs = [(net, partner(net)) for net in _order(nets) if net in MIRRORED or net.startswith("xstress.")]
    return [pair if pair[1] in nets else pair[0] for pair in pairs] + [(net,) for net in nets if partner(net) is None]


def _row_element(layout, kit, row, dummies):
    import klayout.db as db
    from tabcell.primitives.mos_row import draw_ring, draw_row
    from tabcell.primitives.painter import Painter

    upper, lower = _tracks(row["units"], row["split"])
    suffix = MATCHED_SUFFIX if row["matched"] else "_row"
    drawn = draw_row(layout, kit, row["name"], row["kind"], row["width"], row["length"], row["units"],
                     dummies if row["matched"] else 0, upper, lower, suffix=suffix, clearance=RING_CLEARANCE)
    inner = drawn["ring_inner"]
    pins = [Pin(net, y, left, right, "Metal2") for net, y, left, right in drawn["pins"]]
    cell = layout.create_cell(f"{row['name']}_ringed")
    cell.insert(db.DCellInstArray(drawn["cell"].cell_index(), db.DTrans()))
    paint = Painter(layout, cell, kit)
    outer = draw_ring(paint, inner, row["kind"])
    box = outer
    if row["kind"] == "nmos":
        grow = kit.rule("pSD.c1")
        box = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    pins.append(Pin(RAILS[row["kind"]], inner[1] - RING_WIDTH / 2, inner[0] - RING_WIDTH, inner[2] + RING_WIDTH, "Metal1"))
    return Element(row["name"], cell, box, pins, well=row["kind"] == "pmos")


def c1_parameters(sizes):
    """The cap_cmim array of both C1 with a dummy ring, each column holding units of one C1.

    The columns A B B A B A A B map A onto B under a half turn of the array, so that both
    C1 see the same dummies and wiring; where the unit count is no multiple of four, the
    columns are A B B A, whose outer columns are both A.
    """
    units = sizes["integrator"]["c1_units"]
    pattern = "ABBABAAB" if units % 4 == 0 else "ABBA"
    rows = 2 * units // len(pattern)
    return cap_array.Parameters(unit=sizes["integrator"]["c1_unit"], rows=rows, columns=len(pattern),
                                assignment=" ".join([pattern] * rows), dummy_ring=1)


def elements(layout, kit, sizes):
    """Every row of the sensor in its own frame, by name."""
    rows = logic_rows(sizes) + matched_rows(sizes) + replica_rows(sizes)
    parts = {row["name"]: _row_element(layout, kit, row, sizes["layout"]["dummies"]) for row in rows}
    return {name: flipped(part) if name in FLIPPED else part for name, part in parts.items()}


def _grid(value, kit):
    return round(value / kit.GRID) * kit.GRID


def check_floorplan(names, floorplan=FLOORPLAN, flips=FLIPPED):
    """Fail unless the floorplan places every row of `names` once and no other row, and flips only rows that it places."""
    placed = [name for column in floorplan for name in column]
    strays = sorted(set(flips) - set(placed))
    if strays:
        raise FloorplanError(f"the floorplan flips rows that it does not place: {', '.join(strays)}")
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(names))
    missing = sorted(set(names) - set(placed))
    if twice or unknown or missing:
        raise FloorplanError("the floorplan " + "; ".join(
            text for text in (f"places {', '.join(twice)} more than once" * bool(twice),
                              f"names rows that the sizes do not draw: {', '.join(unknown)}" * bool(unknown),
                              f"leaves out the rows {', '.join(missing)}" * bool(missing)) if text))


def check_overlaps(boxes):
    """Fail where two placed rows overlap, naming them."""
    names = sorted(boxes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            a, b = boxes[first], boxes[second]
            if a[0] < b[2] - 1e-9 and b[0] < a[2] - 1e-9 and a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9:
                raise FloorplanError(f"the rows {first} and {second} are placed on top of each other")


def check_fit(boundary, box=BOX):
    """Fail unless the boundary (x0, y0, x1, y1) fits the floorplan's box of width by height."""
    width, height = boundary[2] - boundary[0], boundary[3] - boundary[1]
    if width > box[0] + 1e-9 or height > box[1] + 1e-9:
        raise FloorplanError(f"the floorplan does not fit its box of {box[0]:g} by {box[1]:g} um: "
                             f"it needs {width:.2f} by {height:.2f} um")


def stack(parts, kit):
    """Offsets that stack the parts from y = 0 up with their centres on x = 0, and the half width of the stack."""
    y = 0.0
    offsets = []
    for index, part in enumerate(parts):
        x0, y0, x1, y1 = part.box
        if index and part.well and parts[index - 1].well:
            y += WELL_GAP - ROW_GAP
        dx, dy = _grid(-(x0 + x1) / 2, kit), _grid(y - y0, kit)
        offsets.append((dx, dy))
        y = y1 + dy + ROW_GAP
    half = max(max(abs(part.box[0] + dx), abs(part.box[2] + dx)) for part, (dx, _) in zip(parts, offsets))
    return offsets, half


@dataclass
class Column:
    """One column of the floorplan: its centre, the x of its rails and the reach of its spines from the centre."""

    names: tuple
    centre: float
    rail: float
    limit: float


def columns(parts, kit, floorplan=FLOORPLAN):
    """Each column of the floorplan placed from the left, and the offset of every part."""
    placed, offsets = [], {}
    left = 0.0
    for names in floorplan:
        found, half = stack([parts[name] for name in names], kit)
        rail = math.ceil((half + RAIL_OUTSET) / SPINE_PITCH) * SPINE_PITCH
        limit = rail + CHANNEL
        centre = left + limit + SPINE_PITCH
        placed.append(Column(tuple(names), centre, rail, limit))
        for name, (dx, dy) in zip(names, found):
            offsets[name] = (dx + centre, dy)
        left = centre + limit + SPINE_PITCH
    return placed, offsets


class Router:
    """Joins the pins of each net in one column with one vertical Metal3 spine and horizontal Metal2 stubs.

    Every pin of a row lies at a height of its own, so a stub on Metal2 crosses only spines,
    which are on Metal3. Spines are kept apart by their pitch wherever their heights overlap.
    A spine stays within `limit` of the column's centre, so that no stub reaches another column.
    """

    def __init__(self, paint, kit, pins, bottom, top, limit, centre=0.0, reach=None, pull=None):
        self.paint = paint
        self.kit = kit
        self.nets = {}
        for pin in pins:
            if pin.layer not in PIN_LAYERS:
                raise FloorplanError(f"the pin of {pin.net} at y = {pin.y:g} um lies on no layer that the router "
                                     f"joins ({pin.layer!r})")
            self.nets.setdefault(pin.net, []).append(pin)
        self.bottom, self.top = bottom, top
        self.limit = limit
        self.centre = centre
        self.reach = dict(reach or {})
        self.pull = dict(pull or {})
        self.spines = {}
        self.taken = []

    def extent(self, net):
        heights = [pin.y for pin in self.nets[net]] + list(self.reach.get(net, ()))
        return min(heights), max(heights)

    def free(self, x, low, high, keep=SPINE_PITCH):
        for other, other_low, other_high, other_keep in self.taken:
            if abs(x - other) < max(keep, other_keep) - 1e-6 and low - SPINE_CLEARANCE < other_high and other_low < high + SPINE_CLEARANCE:
                return False
        return True

    def cost(self, net, x):
        total = 0.0
        for pin in self.nets[net]:
            inset = PAD / 2 if pin.layer == "Metal1" else 0.0
            total += max(0.0, pin.left + inset - x, x - pin.right + inset)
        if net in self.pull:
            total += abs(x - self.pull[net])
        return total + 1e-3 * abs(x - self.centre)

    def reserve(self, net, x):
        low, high = self.extent(net)
        self.taken.append((x, low, high, keep(net)))
        self.spines[net] = x

    def choose(self, net, side=0):
        """The free spine of least stub length; side -1 keeps it left of the centre and places
        the partner's spine at the mirrored place."""
        other = partner(net) if side else None
        steps = int(self.limit / SPINE_PITCH)
        best = None
        for step in range(-steps, steps + 1):
            offset = step * SPINE_PITCH
            x = self.centre + offset
            if side and offset > -SPINE_PITCH / 2:
                continue
            if not self.free(x, *self.extent(net), keep(net)):
                continue
            cost = self.cost(net, x)
            if other and abs(2 * offset) < max(keep(net), keep(other)) - 1e-6:
                continue
            if other in self.nets:
                if not self.free(self.centre - offset, *self.extent(other), keep(other)):
                    continue
                cost += self.cost(other, self.centre - offset)
            if best is None or cost < best[0]:
                best = (cost, x)
        if best is None:
            raise RuntimeError(f"no free spine for {net} within {self.limit:g} um of the centre")
        self.reserve(net, best[1])
        if other in self.nets:
            self.reserve(other, 2 * self.centre - best[1])

    def draw(self, net):
        paint = self.paint
        x = self.spines[net]
        low, high = self.extent(net)

        # a spine of one pin and a line across columns at its height must still hold the least area of Metal3
        short = self.kit.rule("Mn.d") / SPINE_WIDTH - (high - low + PAD)
        if short > 0:
            grow = math.ceil(short / 2 / self.kit.GRID) * self.kit.GRID
            low, high = low - grow, high + grow
        paint.box("Metal3", x - SPINE_WIDTH / 2, low - PAD / 2, x + SPINE_WIDTH / 2, high + PAD / 2)
        for pin in self.nets[net]:
            self.join(pin, x)

    def join(self, pin, x):
        paint = self.paint
        if pin.layer == "Metal1":
            near = min(max(x, pin.left + PAD / 2), pin.right - PAD / 2)
            paint.via1(near, pin.y, PAD)
        else:
            near = min(max(x, pin.left), pin.right)
        if abs(near - x) > 1e-9:
            paint.box("Metal2", min(near, x), pin.y - SPINE_WIDTH / 2, max(near, x), pin.y + SPINE_WIDTH / 2)
        paint.via2(x, pin.y, PAD)


class Trunks:
    """Horizontal Metal4 lines that join the spines of one net in several columns, each at a height
    of its own wherever their spans overlap."""

    def __init__(self):
        self.lines = {}
        self.blocked = []

    def block(self, box):
        self.blocked.append(box)

    def free(self, y, left, right, width=SPINE_WIDTH):
        for other, (other_y, other_left, other_right) in self.lines.items():
            if abs(y - other_y) < TRUNK_PITCH - 1e-6 and left < other_right + TRUNK_PITCH and other_left < right + TRUNK_PITCH:
                return False
        for x0, y0, x1, y1 in self.blocked:
            if y - width / 2 < y1 + TRUNK_SPACE and y0 - TRUNK_SPACE < y + width / 2 and left < x1 + TRUNK_SPACE and x0 - TRUNK_SPACE < right:
                return False
        return True

    def place(self, net, ideal, left, right, kit, low=None, high=None):
        """The free height nearest `ideal` for a line of `net` from `left` to `right`, between `low` and `high`."""
        for step in range(400):
            for sign in (1, -1) if step else (1,):
                y = _grid(ideal + sign * step * TRUNK_PITCH / 2, kit)
                if low is not None and y < low or high is not None and y > high:
                    continue
                if self.free(y, left, right):
                    self.lines[net] = (y, left, right)
                    return y
        raise FloorplanError(f"no free height for the Metal4 line of {net} near y = {ideal:g} um")


def via3(paint, x, y, pad=PAD):
    paint.square("Via3", x, y, paint.kit.rule("Vn.a"))
    paint.square("Metal3", x, y, pad)
    paint.square("Metal4", x, y, pad)


def pieces_of(pins_by_column):
    """{net: {column: (low, high)}} of the pins of each net in each column, rails left out."""
    pieces = {}
    for index, pins in enumerate(pins_by_column):
        for pin in pins:
            if pin.net in RAILS.values():
                continue
            low, high = pieces.setdefault(pin.net, {}).get(index, (pin.y, pin.y))
            pieces[pin.net][index] = (min(low, pin.y), max(high, pin.y))
    return pieces


def ideal_height(spans):
    """The height of a line across pieces [(low, high)]: the middle of their common span, or of the gap between them."""
    return (max(low for low, _ in spans) + min(high for _, high in spans)) / 2


def layout(path=nbti_sensor.PARAMETERS):
    """The sensor drawn into a new layout, with its ports as Metal3 pins on the cell boundary."""
    import klayout.db as db
    from tabcell.primitives.painter import Painter

    sizes = read(path)
    kit = sizes["kit"]
    drawing = db.Layout()
    drawing.dbu = kit.DBU
    drawing.technology_name = kit.TECHNOLOGY
    top = drawing.create_cell("nbti_sensor")
    paint = Painter(drawing, top, kit)

    # rows in the columns of the floorplan
    parts = elements(drawing, kit, sizes)
    check_floorplan(parts)
    frames, offsets = columns(parts, kit)
    boxes = {}
    pins_by_column = []
    for frame in frames:
        found = []
        for name in frame.names:
            part, (dx, dy) = parts[name], offsets[name]
            mirror = db.DTrans.M0 if part.flip else db.DTrans.R0
            top.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(mirror, db.DVector(dx, dy))))
            x0, y0, x1, y1 = part.box
            boxes[name] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
            found += [Pin(pin.net, pin.y + dy, pin.left + dx, pin.right + dx, pin.layer) for pin in part.pins]
        pins_by_column.append(found)
    check_overlaps(boxes)
    stack_top = max(box[3] for box in boxes.values())

    # C1 of both halves above the rows of the output stage, turned so that the bar of A is on the left
    home = next(index for index, frame in enumerate(frames) if OUTPUT_ROW in frame.names)
    c1 = cap_array.array(drawing, kit, c1_parameters(sizes), "c1_array", ring=False)
    turn = db.DTrans(db.DTrans.R270)
    extent = c1["cell"].dbbox().transformed(turn)
    outputs = [pin for pin in pins_by_column[home] if pin.net == "OUTSTR"]
    height = sum(pin.y for pin in outputs) / len(outputs)
    centre_y = min(max(height, extent.height() / 2), stack_top - extent.height() / 2)
    centre = db.DVector(_grid(frames[home].centre - extent.center().x, kit), _grid(centre_y - extent.center().y, kit))
    array_trans = db.DTrans(centre) * turn
    top.insert(db.DCellInstArray(c1["cell"].cell_index(), array_trans))
    bars = {net: db.DBox(*c1["bars"][letter]).transformed(array_trans) for letter, net in (("A", "OUTSTR"), ("B", "OUTREF"))}
    sheet = db.DBox(*c1["sheet"]).transformed(array_trans)
    placed_c1 = extent.transformed(db.DTrans(centre))

    # outputs join the bars of C1 through a stack outside each bar, on a Metal4 line from their spines
    bar = bars["OUTSTR"]
    stack_offset = math.floor((bar.left - STACK_OUTSET - frames[home].centre) / kit.GRID) * kit.GRID
    stack_y = _grid(min(max(height, bar.bottom + 1.5), bar.top - 1.5), kit)
    stacks = {"OUTSTR": frames[home].centre + stack_offset, "OUTREF": frames[home].centre - stack_offset}
    trunks = Trunks()

    # boundary with a band for the power lines below the rows
    low = min(box[1] for box in boxes.values()) - MARGIN - BUS_BAND
    high = max([box[3] for box in boxes.values()] + [placed_c1.top]) + MARGIN
    left = min([frame.centre - frame.limit - SPINE_PITCH for frame in frames] + [placed_c1.left, min(stacks.values()) - STACK_HALF]) - MARGIN
    right = max([frame.centre + frame.limit + SPINE_PITCH for frame in frames] + [placed_c1.right, max(stacks.values()) + STACK_HALF]) + MARGIN

    # lines across columns, the outputs' first
    pieces = pieces_of(pins_by_column)
    reach = [dict() for _ in frames]
    pull = [dict() for _ in frames]
    # the output spines are mirrored at least QUIET_ANALOG apart, so their lines end that far apart
    inner = QUIET_ANALOG / 2 - PAD / 2
    for net, sign in zip(OUTPUTS, (-1, 1)):
        end = frames[home].centre + sign * inner
        y = trunks.place(net, stack_y, min(stacks[net], end), max(stacks[net], end), kit, stack_y, stack_y)
        # the output's port lies on the edge nearer to its rows
        heights = [pin.y for pin in pins_by_column[home] if pin.net == net]
        edge = low if sum(heights) / len(heights) - low < high - sum(heights) / len(heights) else high
        reach[home][net] = [y, edge]
        pull[home][net] = stacks[net]
    for x in stacks.values():
        trunks.block((x - STACK_HALF, stack_y - STACK_HALF, x + STACK_HALF, stack_y + STACK_HALF))
    for net in PORTS_BELOW:
        if net in pieces and net not in OUTPUTS:
            first = min(pieces[net], key=lambda index: pieces[net][index][0])
            reach[first][net] = [low]
    order = sorted((net for net in pieces if len(pieces[net]) > 1 and net not in OUTPUTS),
                   key=lambda net: (net not in NODES_X, net))
    for net in order:
        used = sorted(pieces[net])
        y = trunks.place(net, ideal_height(list(pieces[net].values())),
                         frames[used[0]].centre - frames[used[0]].limit, frames[used[-1]].centre + frames[used[-1]].limit, kit)
        for index in used:
            reach[index].setdefault(net, []).append(y)
            others = [frames[other].centre for other in used if other != index]
            pull[index][net] = sum(others) / len(others)

    # spines of each column, by column
    routers = []
    for index, frame in enumerate(frames):
        router = Router(paint, kit, pins_by_column[index], low, high, frame.limit, frame.centre, reach[index], pull[index])
        rails = {"VDD": frame.centre - frame.rail, "VSS": frame.centre + frame.rail}
        for x in rails.values():
            router.taken.append((x, low, high, SPINE_PITCH))
        nets = router.nets
        ranked = [net for net in ("str_out", "xr", "str_in", "OUTSTR") if net in nets]
        ranked += sorted(net for net in nets if net.startswith("xstress.") and net not in ranked)
        ranked += sorted(net for net in nets if net not in ranked and partner(net) is None and net not in rails)
        ranked += sorted(net for net in nets if net not in ranked and net not in rails)
        for net in ranked:
            if net in router.spines or net in rails:
                continue
            if len(nets[net]) < 2 and not router.reach.get(net):
                continue
            router.choose(net, -1 if partner(net) in nets else 0)

        # rails on both sides; each rail pin crosses the column on Metal2
        for net, x in rails.items():
            paint.box("Metal3", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
            for pin in nets.get(net, []):
                if pin.layer == "Metal1":
                    for near in (pin.left + PAD / 2, pin.right - PAD / 2):
                        paint.via1(near, pin.y, PAD)
                paint.box("Metal2", frame.centre - frame.rail, pin.y - SPINE_WIDTH / 2, frame.centre + frame.rail,
                          pin.y + SPINE_WIDTH / 2)
                paint.via2(x, pin.y, PAD)
        for net in router.spines:
            router.draw(net)
        router.rails = rails
        routers.append(router)

    # the lines across columns with a via to each spine
    for net, (y, _, _) in trunks.lines.items():
        xs = [router.spines[net] for router in routers if net in router.spines]
        if net in stacks:
            xs.append(stacks[net])
        paint.box("Metal4", min(xs) - PAD / 2, y - SPINE_WIDTH / 2, max(xs) + PAD / 2, y + SPINE_WIDTH / 2)
        for router in routers:
            if net in router.spines:
                via3(paint, router.spines[net], y)
        trunks.lines[net] = (y, min(xs), max(xs))

    # power lines below the rows join the rails of every column
    for net, y in (("VSS", low + BUS_BAND / 3), ("VDD", low + 2 * BUS_BAND / 3)):
        xs = [router.rails[net] for router in routers]
        paint.box("Metal2", min(xs) - PAD / 2, y - SPINE_WIDTH / 2, max(xs) + PAD / 2, y + SPINE_WIDTH / 2)
        for x in xs:
            paint.via2(x, y, PAD)

    # the stacks from each output line up to its bar
    via = drawing.create_cell(kit.PCELLS["via"], kit.PCELL_LIBRARY, {"b_layer": "Metal4", "t_layer": "TopMetal2"})
    for net, x in stacks.items():
        top.insert(db.DCellInstArray(via.cell_index(), db.DTrans(db.DVector(x, stack_y))))
        bar = bars[net]
        edge = bar.left if x < bar.left else bar.right
        paint.box("TopMetal2", min(x, edge), stack_y - 1.0, max(x, edge), stack_y + 1.0)

    # the sheet of C1 down to the VSS rails that pass beneath it
    taps = 0
    side = math.ceil(math.sqrt(kit.rule("Mn.d")) / kit.GRID) * kit.GRID
    rails = [router.rails["VSS"] for router in routers if sheet.left + SHEET_INSET < router.rails["VSS"] < sheet.right - SHEET_INSET]
    heights = [_grid(sheet.bottom + SHEET_INSET + step * TRUNK_PITCH / 2, kit)
               for step in range(int((sheet.height() - 2 * SHEET_INSET) / (TRUNK_PITCH / 2)) + 1)]
    for x in rails:
        placed = 0
        for y in sorted(heights, key=lambda y: abs(y - sheet.center().y)):
            if placed >= SHEET_TAPS or not trunks.free(y, x - side / 2, x + side / 2, side):
                continue
            trunks.block((x - side / 2, y - side / 2, x + side / 2, y + side / 2))
            # a lone pad on Metal4 must hold its least area
            via3(paint, x, y, side)
            paint.square("Via4", x, y, kit.rule("Vn.a"))
            placed += 1
        taps += placed
    if taps == 0:
        raise RuntimeError("no VSS rail passes beneath the sheet of C1 where a via can reach it, so its bottom plates "
                           "have no tie to VSS")

    # boundary with the ports as Metal3 pins on its edges, and the inner nets labelled
    boundary = (left, low, right, high)
    check_fit(boundary)
    paint.box("prBoundary", *boundary)
    for net in PORTS_BELOW:
        y = low
        if net in RAILS.values():
            x = routers[0].rails[net]
        elif net in OUTPUTS:
            x = routers[home].spines[net]
            y = low if low in routers[home].reach[net] else high - PIN_LENGTH
        else:
            x = next(router.spines[net] for router in routers if low in router.reach.get(net, []))
        paint.box("Metal3.pin", x - SPINE_WIDTH / 2, y, x + SPINE_WIDTH / 2, y + PIN_LENGTH)
        paint.label("Metal3.text", net, x, y + PIN_LENGTH / 2)
    for net in INNER_LABELS:
        router = next(router for router in routers if net in router.spines)
        y0, y1 = router.extent(net)
        paint.label("Metal3.text", net, router.spines[net], (y0 + y1) / 2)
    return drawing, top
