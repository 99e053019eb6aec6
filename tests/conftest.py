import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


@pytest.fixture
def cases():
    return CASES


def generate(cell, folder, parameters=None):
    """The netlist of `cell` from the sensor's generator, run as make runs it."""
    output = Path(folder) / f"{cell}.spice"
    command = [str(HDL21_PYTHON), "-m", "tabcell.blocks.nbti_sensor", "--cell", cell, str(output)]
    if parameters:
        command += ["--parameters", str(parameters)]
    subprocess.run(command, check=True, cwd=ROOT)
    return output.read_text()


@pytest.fixture(scope="session")
def sensor_netlist(tmp_path_factory):
    return generate("nbti_sensor", tmp_path_factory.mktemp("sensor"))


@pytest.fixture(scope="session")
def half_netlist(tmp_path_factory):
    return generate("nbti_half", tmp_path_factory.mktemp("half"))


def draw_cell(name, folder):
    """Draw a test cell with the kit's PCells, as make does, and return its GDS path."""
    from tabcell import kits

    output = Path(folder) / f"{name}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(kits.load("ihp-sg13g2").klayout_path()), TMPDIR=str(folder))
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tools" / "draw.py"),
                    "-rd", f"cell={name}", "-rd", f"output={output}"],
                   check=True, env=environment, cwd=ROOT)
    return output


def read_layout(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    return layout


def top_labels(layout):
    """Text of the top cell, each with its (layer, datatype)."""
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype)
    return found


def model_header(folder, corner="tt"):
    """A header of the kit's models at one corner of the sizing, as signoff writes one for a bench."""
    from tabcell import kits, sizing

    process, res, cap, temp = sizing.CORNERS[corner]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(kits.load("ihp-sg13g2").spice_model_lines(process, res, cap)
                              + [".option reltol=1e-4", f".temp {temp}", ".param vdd=1.2"]) + "\n")
    return path
