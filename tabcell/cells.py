from tabcell import kits, params
from tabcell.primitives import cap_array, current_mirror, guard_ring, inverter_pair, resistor_string

# test cell: (primitive module, parameter table)
TEST_CELLS = {
    "inverter_pair_test": (inverter_pair, "inverter_pair"),
    "current_mirror_test": (current_mirror, "current_mirror"),
    "resistor_string_test": (resistor_string, "resistor_string"),
    "cap_array_test": (cap_array, "cap_array"),
    "guard_ring_test": (guard_ring, "guard_ring"),
}


# blocks: the module that reads and draws each
BLOCKS = {"nbti_sensor": "tabcell.blocks.nbti_layout"}


def _block(name):
    import importlib

    return importlib.import_module(BLOCKS[name])


def _load(name):
    if name not in TEST_CELLS:
        known = sorted(TEST_CELLS) + sorted(BLOCKS)
        raise KeyError(f"unknown cell {name}; known cells: {', '.join(known)}")
    primitive, table = TEST_CELLS[name]
    data = params.read(params.PARAMS_DIR / f"{name}.toml")
    kit = kits.load(data["kit"])
    return primitive, kit, primitive.parameters(data, kit, table)


def layout(name, parameters=None):
    """The cell drawn into a new layout, with its ports labelled in the top cell.

    A block reads its sizes from `parameters`, or from its own parameter file.
    """
    import klayout.db as db
    from tabcell.primitives.painter import Painter

    if name in BLOCKS:
        block = _block(name)
        return block.layout(parameters) if parameters else block.layout()
    primitive, kit, values = _load(name)
    drawing = db.Layout()
    drawing.dbu = kit.DBU
    drawing.technology_name = kit.TECHNOLOGY
    inner, labels = primitive.draw(drawing, kit, values, name=primitive.__name__.rsplit(".", 1)[1])
    top = drawing.create_cell(name)
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))
    paint = Painter(drawing, top, kit)
    for port in primitive.ports(values):
        layer, x, y = labels[port]
        paint.label(f"{layer}.text", port, x, y)
    return drawing, top


def schematic(name):
    """Hdl21 module of the test cell, with the primitive's ports."""
    import hdl21 as h

    primitive, kit, values = _load(name)
    short = primitive.__name__.rsplit(".", 1)[1]
    inner = primitive.schematic(values, kit, name=short)
    top = h.Module(name=name)
    ports = {port: top.add(h.Port(name=port)) for port in primitive.ports(values)}
    top.add(inner(**ports), name=short)
    return top


def main(argv):
    if len(argv) not in (2, 3) or argv[0] != "check":
        raise SystemExit("usage: python -m tabcell.cells check CELL [PARAMETERS]")
    try:
        if argv[1] in BLOCKS:
            block = _block(argv[1])
            block.read(*argv[2:])
        elif len(argv) == 3:
            raise KeyError(f"a parameter file is taken only by the blocks {', '.join(sorted(BLOCKS))}")
        else:
            _load(argv[1])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{argv[1]}: {error}") from None
    print(f"{argv[1]}: parameters are drawable")


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
