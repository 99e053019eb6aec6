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

# ports on the lower and the upper edge of the cell
PORTS_BELOW = ("VDD", "VSS", "MEAS", "TEST", "STRESS")
PORTS_ABOVE = ("OUTSTR", "OUTREF")

# nets that the emulation and the read-out find by name in the top cell
INNER_LABELS = ("str_in", "str_out", "ref_in", "ref_out")

# The charge of each half is set by the time between the crossing of its node x and that of
# the replica node XR, both of which ramp slowly, so their spines keep furthest from every
# other spine. The detector output, whose edge ends the charge, and the integrator keep a
# smaller distance.
QUIET_X = 2.4
QUIET_ANALOG = 1.8
NODES_X = {"str_out", "ref_out", "xr"}
ANALOG = {"OUTSTR", "OUTREF"}
ANALOG_CORE = ("drive",)

# nets of the stressed half from the most sensitive down; the rest follow by name
SENSITIVE = ("str_out", "xstress.xcore.drive", "str_in", "OUTSTR")

# placement in um
ROW_GAP = 1.0
RING_CLEARANCE = 0.8
SPINE_PITCH = 0.6
SPINE_WIDTH = 0.3
SPINE_CLEARANCE = 0.6
PAD = 0.3
MARGIN = 1.0
PIN_LENGTH = 0.6
CHANNEL = 3.0
RAIL_OUTSET = 1.2
STACK_OUTSET = 1.0
SHEET_TAPS = 4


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
        rows.append({"name": "_".join(group), "kind": TRANSISTORS[own[0]][0], "width": size["width"],
                     "length": size["length"], "units": units, "matched": True, "split": not halved and not shared})
    return rows


def _gate_units(gate, inputs, scope):
    """Units of one logic gate by kind; `inputs` maps its A, B and Y to top-cell nets."""
    units = {"pmos": [], "nmos": []}
    for device, (kind, drain, gate_net, source) in gate.items():
        nets = [inputs.get(net, f"{scope}.{net}") for net in (drain, gate_net, source)]
        units[kind].append((device, nets))
    return units


def mux_rows(sizes):
    """Two rows for each gate of the input multiplexers, one of pMOS and one of nMOS, with the
    units of the reference half mirroring those of the stressed half."""
    rows = []
    for instance, gate, first, second, output in MUX_GATES:
        sides = {}
        for half in HALVES:
            net = {name: side_net(half, name, "xmux") for name in (first, second, output)}
            inputs = {"A": net[first], "B": net[second], "Y": net[output], "VDD": "VDD", "VSS": "VSS"}
            sides[half] = _gate_units(gate, inputs, f"{HALVES[half][0]}.xmux.x{instance}")
        for kind in ("pmos", "nmos"):
            size = sizes["logic"][kind]
            pick = [_unit(kind, nets, size["fingers"]) for _, nets in sides["A"][kind]]
            mirror = [_unit(kind, nets, size["fingers"]) for _, nets in sides["B"][kind]][::-1]
            rows.append({"name": f"{instance}_{kind}", "kind": kind, "width": size["width"], "length": size["length"],
                         "units": pick + mirror, "matched": False, "split": True})
    return rows


def shared_rows(sizes):
    """Rows of the shared control and of the replica devices that no matched row holds, one for
    each device size in each."""
    groups = {}
    for instance, gate, first, second, output in CONTROL_GATES:
        inputs = {"A": SHARED.get(first, f"xcontrol.{first}"), "Y": SHARED.get(output, f"xcontrol.{output}"),
                  "VDD": "VDD", "VSS": "VSS"}
        if second:
            inputs["B"] = SHARED.get(second, f"xcontrol.{second}")
        for kind, found in _gate_units(gate, inputs, f"xcontrol.x{instance}").items():
            size = sizes["logic"][kind]
            for _, nets in found:
                key = ("control", kind, size["width"], size["length"])
                groups.setdefault(key, []).append(_unit(kind, nets, size["fingers"]))
    matched = {device for group in MATCHED for device in group}
    for device in REPLICA:
        if device in matched:
            continue
        size = sizes["devices"][device]
        key = ("replica", TRANSISTORS[device][0], size["width"], size["length"])
        groups.setdefault(key, []).append(_replica_unit(device, size["fingers"]))
    rows = []
    for (group, kind, width, length), units in groups.items():
        name = f"{group}_{kind}_{round(width * 1000)}_{round(length * 1000)}"
        rows.append({"name": name, "group": group, "kind": kind, "width": width, "length": length, "units": units,
                     "matched": False, "split": False})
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
    pairs = [(net, partner(net)) for net in _order(nets) if net in MIRRORED or net.startswith("xstress.")]
    return [pair if pair[1] in nets else pair[0] for pair in pairs] + [net for net in nets if partner(net) is None]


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
    return Element(row["name"], cell, box, pins)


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
    """Every part of the sensor from the bottom of the cell to its top, in its own frame.

    The logic lies below, then the matched rows of the inverter under test with mswitch and
    mreset, which share its input, the rows of the replica ramp, the detector rows from the
    row of mp1 and mp1r on, and the output stage under C1 at the top. The replica rows sit
    between mreset and mp1r, so that XR is as short as node x.
    """
    shared = shared_rows(sizes)
    matched = matched_rows(sizes)
    split = next(index for index, row in enumerate(matched) if row["name"].startswith("mp1"))
    rows = [row for row in shared if row["group"] == "control"] + mux_rows(sizes) + matched[:split]
    rows += [row for row in shared if row["group"] == "replica"] + matched[split:]
    return [_row_element(layout, kit, row, sizes["layout"]["dummies"]) for row in rows]


def _grid(value, kit):
    return round(value / kit.GRID) * kit.GRID


def place(parts, kit):
    """Stack the parts with their centres on x = 0; returns each part's offset."""
    y = 0.0
    offsets = []
    for part in parts:
        x0, y0, x1, y1 = part.box
        dx, dy = _grid(-(x0 + x1) / 2, kit), _grid(y - y0, kit)
        offsets.append((dx, dy))
        y = y1 + dy + ROW_GAP
    return offsets


class Router:
    """Joins the pins of each net with one vertical Metal3 spine and horizontal Metal2 stubs.

    Every pin of a row lies at a height of its own, so a stub on Metal2 crosses only spines,
    which are on Metal3. Spines are kept apart by their pitch wherever their heights overlap.
    """

    def __init__(self, paint, kit, pins, bottom, top, limit):
        self.paint = paint
        self.kit = kit
        self.nets = {}
        for pin in pins:
            self.nets.setdefault(pin.net, []).append(pin)
        self.bottom, self.top = bottom, top
        self.limit = limit
        self.spines = {}
        self.taken = []

    def extent(self, net):
        heights = [pin.y for pin in self.nets[net]]
        low, high = min(heights), max(heights)
        if net in PORTS_BELOW:
            low = self.bottom
        if net in PORTS_ABOVE:
            high = self.top
        return low, high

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
        return total + 1e-3 * abs(x)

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
            x = step * SPINE_PITCH
            if side and x > -SPINE_PITCH / 2:
                continue
            if not self.free(x, *self.extent(net), keep(net)):
                continue
            cost = self.cost(net, x)
            if other and abs(2 * x) < max(keep(net), keep(other)) - 1e-6:
                continue
            if other in self.nets:
                if not self.free(-x, *self.extent(other), keep(other)):
                    continue
                cost += self.cost(other, -x)
            if best is None or cost < best[0]:
                best = (cost, x)
        if best is None:
            raise RuntimeError(f"no free spine for {net} within {self.limit:g} um of the centre")
        self.reserve(net, best[1])
        if other in self.nets:
            self.reserve(other, -best[1])

    def draw(self, net):
        paint = self.paint
        x = self.spines[net]
        low, high = self.extent(net)
        paint.box("Metal3", x - SPINE_WIDTH / 2, low - PAD / 2, x + SPINE_WIDTH / 2, high + PAD / 2)
        for pin in self.nets[net]:
            self.join(pin, x)

    def join(self, pin, x):
        paint = self.paint
        if pin.layer == "TopMetal2":
            return
        if pin.layer == "Metal1":
            near = min(max(x, pin.left + PAD / 2), pin.right - PAD / 2)
            paint.via1(near, pin.y, PAD)
        else:
            near = min(max(x, pin.left), pin.right)
        if abs(near - x) > 1e-9:
            paint.box("Metal2", min(near, x), pin.y - SPINE_WIDTH / 2, max(near, x), pin.y + SPINE_WIDTH / 2)
        paint.via2(x, pin.y, PAD)


def via3(paint, x, y, pad=PAD):
    paint.square("Via3", x, y, paint.kit.rule("Vn.a"))
    paint.square("Metal3", x, y, pad)
    paint.square("Metal4", x, y, pad)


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

    # parts stacked on the centre line
    parts = elements(drawing, kit, sizes)
    offsets = place(parts, kit)
    pins = []
    boxes = {}
    for part, (dx, dy) in zip(parts, offsets):
        top.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        x0, y0, x1, y1 = part.box
        boxes[part.name] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        pins += [Pin(pin.net, pin.y + dy, pin.left + dx, pin.right + dx, pin.layer) for pin in part.pins]

    # C1 of both halves above the output stage at the top edge, turned so that the bar of A is on the left
    c1 = cap_array.array(drawing, kit, c1_parameters(sizes), "c1_array", ring=False)
    turn = db.DTrans(db.DTrans.R270)
    extent = c1["cell"].dbbox().transformed(turn)
    stack_top = max(box[3] for box in boxes.values())
    centre = db.DVector(_grid(-extent.center().x, kit), _grid(stack_top - extent.top, kit))
    array_trans = db.DTrans(centre) * turn
    top.insert(db.DCellInstArray(c1["cell"].cell_index(), array_trans))
    bars = {net: db.DBox(*c1["bars"][letter]).transformed(array_trans) for letter, net in (("A", "OUTSTR"), ("B", "OUTREF"))}
    sheet = db.DBox(*c1["sheet"]).transformed(array_trans)

    # outputs join the bars of C1 through a stack outside each bar
    outputs = [pin for pin in pins if pin.net == "OUTSTR"]
    height = sum(pin.y for pin in outputs) / len(outputs)
    bar = bars["OUTSTR"]
    stack_x = math.floor((bar.left - STACK_OUTSET) / SPINE_PITCH) * SPINE_PITCH
    stack_y = _grid(min(max(height, bar.bottom + 1.5), bar.top - 1.5), kit)
    for net, x in (("OUTSTR", stack_x), ("OUTREF", -stack_x)):
        pins.append(Pin(net, stack_y, x, x, "TopMetal2"))

    # boundary, then the spines: rails outside the rows and C1, outputs at their stacks, the rest by stub length
    half_width = max([max(abs(box[0]), abs(box[2])) for box in boxes.values()] + [extent.width() / 2, -stack_x])
    low = min(box[1] for box in boxes.values()) - MARGIN
    high = max(box[3] for box in boxes.values()) + MARGIN
    rail_x = math.ceil((half_width + RAIL_OUTSET) / SPINE_PITCH) * SPINE_PITCH
    limit = rail_x + 2 * SPINE_PITCH + CHANNEL
    router = Router(paint, kit, pins, low, high, limit)
    rails = {"VDD": rail_x, "VSS": rail_x + SPINE_PITCH}
    for x in rails.values():
        router.taken += [(-x, low, high, SPINE_PITCH), (x, low, high, SPINE_PITCH)]
    router.reserve("OUTSTR", stack_x)
    router.reserve("OUTREF", -stack_x)
    order = ["str_out", "xr", "str_in"] + sorted(net for net in router.nets if net.startswith("xstress."))
    order += sorted(net for net in router.nets if net not in order and partner(net) is None and net not in rails)
    for net in order:
        if net in router.spines or net in rails or len(router.nets[net]) < 2 and net not in PORTS_BELOW:
            continue
        router.choose(net, -1 if partner(net) else 0)

    # rails on both sides; each rail pin crosses the cell on Metal2
    for net, x in rails.items():
        for side in (-x, x):
            paint.box("Metal3", side - SPINE_WIDTH / 2, low, side + SPINE_WIDTH / 2, high)
        for pin in router.nets[net]:
            if pin.layer == "Metal1":
                for near in (pin.left + PAD / 2, pin.right - PAD / 2):
                    paint.via1(near, pin.y, PAD)
            paint.box("Metal2", -x, pin.y - SPINE_WIDTH / 2, x, pin.y + SPINE_WIDTH / 2)
            paint.via2(-x, pin.y, PAD)
            paint.via2(x, pin.y, PAD)
    for net in router.spines:
        router.draw(net)

    # the stacks from each output spine up to its bar
    stack = drawing.create_cell(kit.PCELLS["via"], kit.PCELL_LIBRARY, {"b_layer": "Metal4", "t_layer": "TopMetal2"})
    for net, x in (("OUTSTR", stack_x), ("OUTREF", -stack_x)):
        via3(paint, x, stack_y)
        top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(db.DVector(x, stack_y))))
        bar = bars[net]
        edge = bar.left if x < bar.left else bar.right
        paint.box("TopMetal2", min(x, edge), stack_y - 1.0, max(x, edge), stack_y + 1.0)

    # the sheet of C1 down to the rings of the nMOS rows beneath it
    taps = 0
    for pin in sorted(router.nets["VSS"], key=lambda pin: abs(pin.y - sheet.center().y)):
        if taps >= SHEET_TAPS or pin.layer != "Metal1" or not sheet.bottom + 1.0 < pin.y < sheet.top - 1.0:
            continue
        for step in range(int(sheet.left / SPINE_PITCH) + 1, int(sheet.right / SPINE_PITCH)):
            x = step * SPINE_PITCH
            if not (pin.left + PAD < x < pin.right - PAD) or not router.free(x, pin.y - PAD, pin.y + PAD):
                continue
            router.taken.append((x, pin.y, pin.y, SPINE_PITCH))
            # a lone pad on Metal3 and Metal4 must hold their least area
            side = math.ceil(math.sqrt(kit.rule("Mn.d")) / kit.GRID) * kit.GRID
            paint.via1(x, pin.y, PAD)
            paint.via2(x, pin.y, PAD)
            via3(paint, x, pin.y, side)
            paint.square("Via4", x, pin.y, kit.rule("Vn.a"))
            taps += 1
            break
    if taps == 0:
        raise RuntimeError("no nMOS ring lies under the sheet of C1, so its bottom plates have no tie to VSS")

    # boundary with the ports as Metal3 pins on its edges, and the inner nets labelled
    right = max(rails.values()) + MARGIN
    paint.box("prBoundary", -right, low, right, high)
    for net in PORTS_BELOW + PORTS_ABOVE:
        x = -rails[net] if net in rails else router.spines[net]
        y = low if net in PORTS_BELOW else high - PIN_LENGTH
        paint.box("Metal3.pin", x - SPINE_WIDTH / 2, y, x + SPINE_WIDTH / 2, y + PIN_LENGTH)
        paint.label("Metal3.text", net, x, y + PIN_LENGTH / 2)
    for net in INNER_LABELS:
        x = router.spines[net]
        y0, y1 = router.extent(net)
        paint.label("Metal3.text", net, x, (y0 + y1) / 2)
    return drawing, top
