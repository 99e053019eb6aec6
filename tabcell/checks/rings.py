import argparse
import sys

from tabcell import kits
from tabcell.primitives import MATCHED_SUFFIX


class RingCheckError(RuntimeError):
    pass


def _region(layout, cell, layer):
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tap_holes(layout, top, kit):
    """Holes of the closed rings of tap diffusion: Activ with contacts on it and no gate across it."""
    import klayout.db as db

    activ = _region(layout, top, kit.LAYERS["Activ"])
    poly = _region(layout, top, kit.LAYERS["GatPoly"])
    contacts = _region(layout, top, kit.LAYERS["Cont"])
    taps = activ.not_interacting(poly).interacting(contacts)
    holes = db.Region()
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes


def matched_instances(layout, top):
    """Every placement of a matched-pair cell below `top`, with its cell and full transformation.

    The devices of such a cell are its diffusion and its poly, so that MOS rows and
    poly resistors are judged alike.
    """
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        if cell.name.endswith(MATCHED_SUFFIX):
            found.append((cell, iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return found


def check(path, kit_name="ihp-sg13g2"):
    """Return (checked, failures); each failure names the cell and where it sits, in um."""
    import klayout.db as db

    kit = kits.load(kit_name)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path}: can't read the layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingCheckError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    instances = matched_instances(layout, top)
    if not instances:
        raise RingCheckError(f"{path}: no cell ending in {MATCHED_SUFFIX} below {top.name}, so nothing was checked")

    holes = tap_holes(layout, top, kit)
    failures = []
    for cell, trans in instances:
        devices = (_region(layout, cell, kit.LAYERS["Activ"]) + _region(layout, cell, kit.LAYERS["GatPoly"])).transformed(trans)
        if devices.is_empty() or not (devices - holes).is_empty():
            centre = devices.bbox().center().to_dtype(layout.dbu) if not devices.is_empty() else trans.disp.to_dtype(layout.dbu)
            failures.append(f"{cell.name} at ({centre.x:.3f}, {centre.y:.3f}) is not inside a closed, contacted tap ring")
    return len(instances), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tabcell.checks.rings",
                                     description="Fail unless every matched pair lies inside a closed tap ring.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--kit", default="ihp-sg13g2")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            checked, failures = check(path, arguments.kit)
        except (RingCheckError, ValueError) as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for failure in failures:
            print(f"FAIL {path}: {failure}")
        if failures:
            failed = True
        else:
            print(f"PASS {path}: {checked} matched pairs, each inside a closed ring")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
