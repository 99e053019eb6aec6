import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import hdl21 as h  # noqa: E402

from tabcell import cells  # noqa: E402


def main(cell, output):
    module = cells.schematic(cell)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w") as handle:
        h.netlist(module, handle, fmt="spice")


if __name__ == "__main__":
    main(*sys.argv[1:])
