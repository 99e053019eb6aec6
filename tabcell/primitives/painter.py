import math

import klayout.db as db


def boxes(layout, cell, layer):
    """Bounding boxes of the merged shapes of one layer below `cell`, in um, left to right."""
    index = layout.layer(*layer)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Painter:
    """Draws boxes, vias, contacts, rings and labels into one cell, in um."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit

    def layer(self, name):
        number, datatype = self.kit.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(layer)).insert(box)

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def ring(self, layer, inner, outer):
        """A closed ring of one layer between two boxes."""
        region = db.Region(db.DBox(*outer).to_itype(self.layout.dbu)) - db.Region(db.DBox(*inner).to_itype(self.layout.dbu))
        self.cell.shapes(self.layer(layer)).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def via1(self, x, y, pad=0.29):
        """Via1 with Metal1 and Metal2 pads that enclose it on every side by the line-end rule."""
        self.square("Via1", x, y, self.kit.rule("V1.a"))
        self.square("Metal1", x, y, pad)
        self.square("Metal2", x, y, pad)

    def via2(self, x, y, pad=0.30):
        self.square("Via2", x, y, self.kit.rule("V1.a"))
        self.square("Metal2", x, y, pad)
        self.square("Metal3", x, y, pad)

    def contacts(self, x0, y0, x1, y1, pitch):
        """A row or column of contacts along the centre line of a box, on the drawing grid."""
        size = self.kit.rule("Cnt.a")
        enclosure = self.kit.rule("Cnt.c")
        grid = self.kit.GRID
        horizontal = (x1 - x0) >= (y1 - y0)
        start, end = (x0, x1) if horizontal else (y0, y1)
        room = end - start - 2 * enclosure - size
        count = max(1, int(room / pitch + 1e-9) + 1)
        slack = room - (count - 1) * pitch
        first = start + enclosure + size / 2 + math.floor(slack / 2 / grid + 1e-9) * grid
        middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
        for index in range(count):
            along = first + index * pitch
            if horizontal:
                self.square("Cont", along, middle, size)
            else:
                self.square("Cont", middle, along, size)

    def tap_ring(self, inner, width, implant=None, pitch=0.40):
        """A closed ring of contacted tap diffusion with Metal1 on top, around the box `inner`."""
        x0, y0, x1, y1 = inner
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [
            (outer[0], outer[1], outer[2], y0),
            (outer[0], y1, outer[2], outer[3]),
            (outer[0], y0, x0, y1),
            (x1, y0, outer[2], y1),
        ]
        for side in sides:
            self.box("Activ", *side)
            self.box("Metal1", *side)
        for side in sides[:2]:
            self.contacts(*side, pitch=pitch)
        space = self.kit.rule("Cnt.b")
        for side in sides[2:]:
            self.contacts(side[0], side[1] + space, side[2], side[3] - space, pitch=pitch)
        if implant:
            grow = self.kit.rule("pSD.c1")
            region = db.Region(db.DBox(outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow).to_itype(self.layout.dbu))
            region -= db.Region(db.DBox(x0 + grow, y0 + grow, x1 - grow, y1 - grow).to_itype(self.layout.dbu))
            self.cell.shapes(self.layer(implant)).insert(region)
        return outer
