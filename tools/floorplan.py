# Run as: klayout -zz -r tools/floorplan.py -rd gds=build/gds/nbti_sensor.gds -rd output=doc/nbti_sensor_floorplan.png
# Draws the floorplan picture of a layout and prints the area of each part that its top cell places.
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabcell import kits  # noqa: E402

WIDTH = 400


def parts(layout):
    """(name, width, height) of each instance in the top cell, in um, by the centre of each from the left and
    then from the bottom up, so that a column of rows is listed in one stretch."""
    top = layout.top_cell()
    found = []
    for instance in top.each_inst():
        box = instance.dbbox()
        name = instance.cell.name.replace("_ringed", "")
        found.append((round(box.center().x), box.bottom, name, box.width(), box.height()))
    return [(name, width, height) for _, _, name, width, height in sorted(found)]


def table(layout):
    rows = [".. list-table:: Parts of the sensor, by column from the left and from the bottom up",
            "   :header-rows: 1", "", "   * - part", "     - width (um)", "     - height (um)", "     - area (um2)"]
    for name, width, height in parts(layout):
        rows += [f"   * - ``{name}``", f"     - {width:.1f}", f"     - {height:.1f}", f"     - {width * height:.0f}"]
    box = layout.top_cell().dbbox()
    rows += ["   * - the cell", f"     - {box.width():.1f}", f"     - {box.height():.1f}", f"     - {box.width() * box.height():.0f}"]
    return "\n".join(rows)


def draw(gds, output, box):
    properties = kits.load("ihp-sg13g2").klayout_path() / "tech" / "sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.load_layer_props(str(properties))
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(str(output), WIDTH, round(WIDTH * (box.height() + 4.0) / (box.width() + 4.0)))


layout = db.Layout()
layout.read(gds)  # noqa: F821 (set by -rd)
if not layout.top_cells():
    sys.exit(f"{gds} has no top cell")  # noqa: F821
draw(gds, output, layout.top_cell().dbbox())  # noqa: F821
print(table(layout))
