import re
import subprocess
import sys

import pytest

from conftest import ROOT, draw_cell, read_layout, top_labels
from tabcell import kits, params
from tabcell.primitives import inverter_pair

KIT = kits.load("ihp-sg13g2")
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    return read_layout(draw_cell("inverter_pair_test", tmp_path_factory.mktemp("gds")))


def test_ports_are_labelled_in_the_top_cell(pair_gds):
    assert pair_gds.top_cell().name == "inverter_pair_test"
    found = top_labels(pair_gds)
    assert set(found) == set(inverter_pair.PORTS)
    metal = {KIT.LAYERS[name] for name in ("Metal1.text", "Metal3.text")}
    assert set(found.values()) <= metal


def test_each_like_pair_sits_in_its_own_cell(pair_gds):
    names = {cell.name for cell in pair_gds.each_cell()}
    assert {"inverter_pair_nmos_matched", "inverter_pair_pmos_matched"} <= names


def test_bad_parameter_stops_before_klayout(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tabcell.cells", "check", "no_such_cell"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no_such_cell" in result.stderr


def test_netlist_sizes_carry_their_prefix(tmp_path):
    output = tmp_path / "pair.spice"
    subprocess.run([str(HDL21_PYTHON), str(ROOT / "tools" / "netlist.py"), "inverter_pair_test", str(output)],
                   check=True, cwd=ROOT)
    text = output.read_text()
    sizes = re.findall(r"\b([wl])='([^']*)'", text)
    assert len(sizes) == 2 * 8
    for name, value in sizes:
        assert re.fullmatch(r"[0-9.]+[nu]", value), f"{name}={value} has no prefix"
    pair = inverter_pair.parameters(params.read(params.PARAMS_DIR / "inverter_pair_test.toml"), KIT)
    width = round(pair.pmos_width * pair.pmos_fingers * 1000)
    assert f"w='{width}n' l='{round(pair.pmos_length * 1000)}n' ng='{pair.pmos_fingers}'" in text
