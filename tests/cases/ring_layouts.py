import klayout.db as db

from tabcell import kits
from tabcell.primitives import MATCHED_SUFFIX
from tabcell.primitives.painter import Painter

KIT = kits.load("ihp-sg13g2")
RING_WIDTH = 0.4


def _pair_cell(layout, name):
    """A stand-in matched pair: two diffusions with a gate across each, as the PCells draw them."""
    cell = layout.create_cell(name + MATCHED_SUFFIX)
    paint = Painter(layout, cell, KIT)
    for x in (0.0, 2.0):
        paint.box("Activ", x, 0.0, x + 1.3, 1.0)
        paint.box("GatPoly", x + 0.6, -0.2, x + 0.73, 1.2)
        paint.square("Cont", x + 0.15, 0.5, 0.16)
    return cell


def write(path, pairs, ringed, gap=False):
    """Place `pairs` stand-in pairs 10 um apart; ring those whose index is in `ringed`.

    The rings are drawn in the order given by `ringed`. With `gap`, the first ring's
    top side is cut by one contact width.
    """
    layout = db.Layout()
    layout.dbu = KIT.DBU
    top = layout.create_cell("ring_case")
    paint = Painter(layout, top, KIT)
    cells = [_pair_cell(layout, f"case_pair{index}") for index in range(pairs)]
    for index, cell in enumerate(cells):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(10.0 * index, 0.0))))
    for order, index in enumerate(ringed):
        inner = (10.0 * index - 0.8, -0.8, 10.0 * index + 4.1, 2.0)
        paint.tap_ring(inner, RING_WIDTH, implant="pSD")
        if gap and order == 0:
            cut = db.DBox(10.0 * index + 1.5, 1.9, 10.0 * index + 1.66, 2.5)
            for layer in ("Activ", "Metal1", "Cont"):
                index_ = layout.layer(*KIT.LAYERS[layer])
                region = db.Region(top.shapes(index_)) - db.Region(cut.to_itype(layout.dbu))
                top.shapes(index_).clear()
                top.shapes(index_).insert(region)
    layout.write(str(path))
    return path
