import re
import subprocess

import pytest

from conftest import ROOT
from tabcell.blocks import nbti_sensor
from tabcell.params import ParameterError

HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


def edited(tmp_path, old, new):
    text = nbti_sensor.PARAMETERS.read_text()
    assert old in text
    path = tmp_path / "nbti_sensor.toml"
    path.write_text(text.replace(old, new))
    return path


def test_committed_sizes_are_drawable():
    sizes = nbti_sensor.read()
    assert set(sizes["devices"]) == set(nbti_sensor.TRANSISTORS)


@pytest.mark.parametrize("old, new, message", [
    ("mpi = {width = ", "mpx = {width = ", "unknown"),
    ("mkick = {", "# mkick = {", "missing"),
    ("[r1]", "[resistor]", r"\[r1\]"),
    ("c1_units = ", "c1_count = ", "c1_units"),
])
def test_malformed_sizes_are_refused(tmp_path, old, new, message):
    with pytest.raises(ParameterError, match=message):
        nbti_sensor.read(edited(tmp_path, old, new))


def test_finger_below_the_kit_minimum_is_refused(tmp_path):
    text = nbti_sensor.PARAMETERS.read_text()
    line = re.search(r"^mhold = .*$", text, re.MULTILINE).group(0)
    path = edited(tmp_path, line, "mhold = {width = 0.29, length = 0.13, fingers = 1}")
    with pytest.raises(ParameterError, match="mhold.width"):
        nbti_sensor.read(path)


def test_netlist_holds_every_device_once_with_prefixed_sizes(tmp_path):
    output = tmp_path / "nbti_half.spice"
    subprocess.run([str(HDL21_PYTHON), "-m", "tabcell.blocks.nbti_sensor", str(output)], check=True, cwd=ROOT)
    text = output.read_text()
    for name in nbti_sensor.TRANSISTORS:
        assert len(re.findall(rf"^x{name}$", text, re.MULTILINE)) == 1, name
    for value in re.findall(r"\b[wl]='([^']*)'", text):
        assert re.fullmatch(r"[0-9.]+n", value), value
    units = nbti_sensor.read()["integrator"]["c1_units"]
    assert len(re.findall(r"^xc1_\d+$", text, re.MULTILINE)) == units


def test_half_holds_no_ideal_element(tmp_path):
    output = tmp_path / "nbti_half.spice"
    subprocess.run([str(HDL21_PYTHON), "-m", "tabcell.blocks.nbti_sensor", str(output)], check=True, cwd=ROOT)
    lines = [line for line in output.read_text().splitlines() if line and not line.startswith(("*", "+", "."))]
    assert lines and all(line.startswith("x") for line in lines)
    models = set(re.findall(r"^\+ (\w+) $", output.read_text(), re.MULTILINE))
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "nbti_half_core", "nbti_bias"}
