import math
from dataclasses import dataclass

from tabcell.params import ParameterError, build
from tabcell.primitives import on_grid

FIELDS = {
    "unit": float,
    "rows": int,
    "columns": int,
    "assignment": str,
    "dummy_ring": int,
}

PORTS = ("A", "B", "VSS")

# placement in um
TAB_CLEARANCE = 0.60
SHEET_MARGIN = 0.50
RING_WIDTH = 0.40
BAR_CLEARANCE = 0.50


@dataclass(frozen=True)
class Parameters:
    unit: float
    rows: int
    columns: int
    assignment: str
    dummy_ring: int


def ports(p):
    return PORTS


def line_width(kit):
    """Width of a TopMetal2 line that lands on a top plate through one TopVia2."""
    return max(kit.rule("TM2.a"), kit.rule("TV2.a") + 2 * kit.rule("TV2.d"))


def plate_minimum(kit):
    """Narrowest top plate that holds a TopVia2 and meets the TopMetal1 width rule."""
    return max(kit.rule("TM1.a"), kit.rule("TV2.a") + 2 * kit.rule("TV2.c"))


def pitch(kit, unit):
    """Unit pitch: the plan's MIM gap, widened where the plates or the column lines need more."""
    start, end = kit.cmim_top_plate(unit)
    needed = max(unit + kit.mim_gap(), end - start + kit.rule("TM1.b"), line_width(kit) + kit.rule("TM2.b"))
    return math.ceil(needed / kit.GRID - 1e-6) * kit.GRID


def assignment_rows(p):
    """The assignment as rows of letters, top row first."""
    return p.assignment.split()


def check(p, kit):
    """Refuse, by name, any parameter that the kit's cmim PCell or this array can't draw."""
    minimum = kit.cmim_min_side()
    maximum = kit.cmim_max_side()
    if p.unit < minimum - 1e-9:
        raise ParameterError(f"unit = {p.unit} um is below the cmim minimum of {minimum:g} um")
    if p.unit > maximum + 1e-9:
        raise ParameterError(f"unit = {p.unit} um is above the cmim maximum of {maximum:g} um")
    if not on_grid(p.unit, kit.GRID):
        raise ParameterError(f"unit = {p.unit} um is not on the {kit.GRID * 1000:g} nm drawing grid")
    start, end = kit.cmim_top_plate(p.unit)
    if end - start < plate_minimum(kit) - 1e-9:
        raise ParameterError(
            f"unit = {p.unit} um gets a {end - start:.2f} um top plate from the cmim PCell, "
            f"narrower than the {plate_minimum(kit):g} um that TopMetal1 and a TopVia2 need")
    if p.rows < 1:
        raise ParameterError(f"rows = {p.rows} must be at least 1")
    if p.columns < 1:
        raise ParameterError(f"columns = {p.columns} must be at least 1")
    if p.dummy_ring not in (0, 1):
        raise ParameterError(f"dummy_ring = {p.dummy_ring} must be 0 or 1")
    _check_assignment(p)


def _check_assignment(p):
    rows = assignment_rows(p)
    if len(rows) != p.rows or any(len(row) != p.columns for row in rows):
        raise ParameterError(f"assignment '{p.assignment}' is not {p.rows} rows of {p.columns} units")
    letters = set("".join(rows))
    if not letters <= {"A", "B"}:
        raise ParameterError(f"assignment '{p.assignment}' holds {', '.join(sorted(letters - {'A', 'B'}))}; only A and B are allowed")
    places = {name: [(row, column) for row, text in enumerate(rows) for column, letter in enumerate(text) if letter == name]
              for name in "AB"}
    if len(places["A"]) != len(places["B"]):
        raise ParameterError(f"assignment '{p.assignment}' gives A {len(places['A'])} units and B {len(places['B'])}")
    for axis, name in ((0, "row"), (1, "column")):
        if sum(place[axis] for place in places["A"]) != sum(place[axis] for place in places["B"]):
            raise ParameterError(f"assignment '{p.assignment}' is not common-centroid: the {name} centroids of A and B differ")
    # each column is joined by one TopMetal2 line, which can serve only one capacitor
    for column in range(p.columns):
        if len({row[column] for row in rows}) > 1:
            raise ParameterError(f"assignment '{p.assignment}' mixes A and B in column {column + 1}; each column must hold one capacitor")


def parameters(data, kit, table="cap_array"):
    return build(data, table, FIELDS, Parameters, check, kit)


def units(p):
    """(row, column, net) of every unit, row 0 at the bottom, dummies included."""
    ring = p.dummy_ring
    rows = assignment_rows(p)
    total_rows = p.rows + 2 * ring
    total_columns = p.columns + 2 * ring
    placed = []
    for row in range(total_rows):
        for column in range(total_columns):
            inner_row = total_rows - 1 - ring - row
            inner_column = column - ring
            if 0 <= inner_row < p.rows and 0 <= inner_column < p.columns:
                net = rows[inner_row][inner_column]
            else:
                net = "dummy"
            placed.append((row, column, net))
    return placed, total_rows, total_columns


def draw(layout, kit, p, name="cap_array"):
    """Draw the array into `layout`; returns the cell and where each port may be labelled."""
    drawn = array(layout, kit, p, name)
    return drawn["cell"], drawn["labels"]


def array(layout, kit, p, name="cap_array", ring=True):
    """Draw the array; returns its cell, labels, the box of each bar and the box of the Metal5 sheet.

    Without `ring` the array has no tap ring of its own, so that it can sit above other
    devices, and the parent ties the sheet to VSS.
    """
    import klayout.db as db
    from tabcell.primitives.painter import Painter

    check(p, kit)
    cell = layout.create_cell(name)
    paint = Painter(layout, cell, kit)
    cmim = layout.create_cell(kit.PCELLS["cmim"], kit.PCELL_LIBRARY, kit.cmim_pcell_parameters(p.unit))
    if cmim is None:
        raise RuntimeError(f"PCell {kit.PCELLS['cmim']} of {kit.PCELL_LIBRARY} is not available; set KLAYOUT_PATH to the kit's klayout folder")

    step = pitch(kit, p.unit)
    start, end = kit.cmim_top_plate(p.unit)
    centre = (start + end) / 2
    line = line_width(kit)
    placed, total_rows, total_columns = units(p)
    width = (total_columns - 1) * step + p.unit
    height = (total_rows - 1) * step + p.unit

    # units
    for row, column, _ in placed:
        cell.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(db.DVector(column * step, row * step))))

    # dummy top plates to the bottom plate, outwards through TopVia1
    cut = kit.rule("TV1.a")
    cover = kit.rule("TV1.d")
    cut_pitch = cut + kit.rule("TV1.b")
    reach = TAB_CLEARANCE + cut + cover
    count = int((end - start - 2 * cover + kit.rule("TV1.b")) / cut_pitch + 1e-6)
    first = start + (end - start - (count * cut_pitch - kit.rule("TV1.b"))) / 2 + cut / 2
    offsets = [round((first + index * cut_pitch) / kit.GRID) * kit.GRID for index in range(count)]
    for row, column, net in placed:
        if net != "dummy":
            continue
        x, y = column * step, row * step
        if row == 0 or row == total_rows - 1:
            outward = -1 if row == 0 else 1
            edge = y if outward < 0 else y + p.unit
            plate = y + start if outward < 0 else y + end
            paint.box("TopMetal1", x + start, plate, x + end, edge + outward * reach)
            for offset in offsets:
                paint.square("TopVia1", x + offset, edge + outward * (TAB_CLEARANCE + cut / 2), cut)
        else:
            outward = -1 if column == 0 else 1
            edge = x if outward < 0 else x + p.unit
            plate = x + start if outward < 0 else x + end
            paint.box("TopMetal1", plate, y + start, edge + outward * reach, y + end)
            for offset in offsets:
                paint.square("TopVia1", edge + outward * (TAB_CLEARANCE + cut / 2), y + offset, cut)
    border = max(reach if p.dummy_ring else 0.0, kit.rule("Mim.c"))

    # column lines on TopMetal2, A down to its bar and B up to its bar
    columns = {"A": [], "B": []}
    for row, column, net in placed:
        if net in columns:
            x, y = column * step + centre, row * step + centre
            paint.square("TopVia2", x, y, kit.rule("TV2.a"))
            columns[net].append((x, y))
    bottom_b = min(y for _, y in columns["B"]) - line / 2
    top_a = max(y for _, y in columns["A"]) + line / 2
    below = min(-border, bottom_b - kit.rule("TM2.b")) - BAR_CLEARANCE
    above = max(height + border, top_a + kit.rule("TM2.b")) + BAR_CLEARANCE
    bars = {"A": (below - line, below), "B": (above, above + line)}
    # Both bars span every column, so that A and B get the same bar whatever the assignment.
    left = p.dummy_ring * step + centre - line / 2
    right = (p.dummy_ring + p.columns - 1) * step + centre + line / 2
    labels = {}
    for net in ("A", "B"):
        low, high = bars[net]
        for x in sorted({x for x, _ in columns[net]}):
            if net == "A":
                paint.box("TopMetal2", x - line / 2, low, x + line / 2, top_a)
            else:
                paint.box("TopMetal2", x - line / 2, bottom_b, x + line / 2, high)
        paint.box("TopMetal2", left, low, right, high)
        labels[net] = ("TopMetal2", (left + right) / 2, (low + high) / 2)

    # ptap ring on VSS, and a Metal5 sheet across it that joins every bottom plate
    # The sheet stops short of the bars, which would otherwise add their area to both capacitors.
    inner = (-border - SHEET_MARGIN, bars["A"][0] - SHEET_MARGIN,
             width + border + SHEET_MARGIN, bars["B"][1] + SHEET_MARGIN)
    bar_boxes = {net: (left, low, right, high) for net, (low, high) in bars.items()}
    if not ring:
        sheet = (inner[0], -border, inner[2], height + border)
        paint.box("Metal5", *sheet)
        return {"cell": cell, "labels": labels, "bars": bar_boxes, "sheet": sheet}
    outer = paint.tap_ring(inner, RING_WIDTH, implant="pSD")
    paint.box("Metal5", outer[0], -border, outer[2], height + border)

    # ring up to the sheet at the middle of both sides
    stack = layout.create_cell(kit.PCELLS["via"], kit.PCELL_LIBRARY,
                               {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 3})
    box = stack.dbbox()
    middle = height / 2
    for x in (outer[0] + RING_WIDTH / 2, outer[2] - RING_WIDTH / 2):
        shift = db.DVector(round((x - box.center().x) / kit.GRID) * kit.GRID,
                           round((middle - box.center().y) / kit.GRID) * kit.GRID)
        cell.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(shift)))
    labels["VSS"] = ("Metal1", (outer[0] + outer[2]) / 2, outer[1] + RING_WIDTH / 2)
    return {"cell": cell, "labels": labels, "bars": bar_boxes, "sheet": (outer[0], -border, outer[2], height + border)}


def schematic(p, kit, name="cap_array"):
    """Hdl21 module of the array, one cap_cmim per unit with its top plate first."""
    import hdl21 as h
    from hdl21.prefix import n

    devices = kit.hdl21_devices()
    capacitor, capacitor_params = devices["cmim"], devices["cap_params"]
    module = h.Module(name=name)
    ports = {port: module.add(h.Port(name=port)) for port in PORTS}
    side = round(p.unit * 1000) * n
    counts = {}
    placed, _, _ = units(p)
    for _, _, net in placed:
        counts[net] = counts.get(net, 0) + 1
        top = ports["VSS"] if net == "dummy" else ports[net]
        instance = capacitor(capacitor_params(w=side, l=side))(p=top, n=ports["VSS"])
        module.add(instance, name=f"c{net.lower()}{counts[net]}")
    return module
