# Run as: klayout -zz -r tools/draw.py -rd cell=NAME -rd output=FILE.gds [-rd parameters=FILE.toml]
# with KLAYOUT_PATH set to the kit's klayout folder, so that the SG13_dev PCells load.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabcell import cells  # noqa: E402

drawing, top = cells.layout(cell, globals().get("parameters"))  # noqa: F821 (set by -rd)
Path(output).parent.mkdir(parents=True, exist_ok=True)  # noqa: F821
drawing.write(output)  # noqa: F821
