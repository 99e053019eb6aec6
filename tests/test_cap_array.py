import dataclasses
import math
import re
import subprocess

import pytest

from conftest import ROOT, draw_cell, read_layout, top_labels
from tabcell import kits, params, spice
from tabcell.params import ParameterError
from tabcell.primitives import cap_array

KIT = kits.load("ihp-sg13g2")
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
GOOD = cap_array.Parameters(unit=3.0, rows=1, columns=8, assignment="ABBABAAB", dummy_ring=1)


def changed(**values):
    return dataclasses.replace(GOOD, **values)


def test_committed_parameters_are_drawable():
    data = params.read(params.PARAMS_DIR / "cap_array_test.toml")
    assert cap_array.parameters(data, KIT) == GOOD


def test_unit_below_the_cmim_minimum():
    minimum = KIT.cmim_min_side()
    with pytest.raises(ParameterError, match="unit = .* below the cmim minimum"):
        cap_array.check(changed(unit=minimum - KIT.GRID), KIT)


# At 2.4 um the PCell fits two Vmim cuts a side and draws a 2.52 um plate; below that its
# single cut gets a 1.26 um plate, too narrow for TopMetal1 and for the TopVia2 of the column line.
def test_unit_at_the_top_plate_limit():
    cap_array.check(changed(unit=2.4), KIT)
    for unit in (2.395, KIT.cmim_min_side()):
        with pytest.raises(ParameterError, match="unit = .* top plate"):
            cap_array.check(changed(unit=unit), KIT)


def test_unit_above_the_cmim_maximum():
    maximum = KIT.cmim_max_side()
    cap_array.check(changed(unit=maximum), KIT)
    with pytest.raises(ParameterError, match="unit = .* above the cmim maximum"):
        cap_array.check(changed(unit=maximum + KIT.GRID), KIT)


def test_unit_off_the_drawing_grid():
    cap_array.check(changed(unit=3.005), KIT)
    with pytest.raises(ParameterError, match="unit = .* grid"):
        cap_array.check(changed(unit=3.002), KIT)


@pytest.mark.parametrize("field", ["rows", "columns"])
def test_empty_array(field):
    with pytest.raises(ParameterError, match=f"{field} = 0"):
        cap_array.check(changed(**{field: 0}), KIT)


def test_dummy_ring():
    cap_array.check(changed(dummy_ring=0), KIT)
    cap_array.check(changed(dummy_ring=1), KIT)
    with pytest.raises(ParameterError, match="dummy_ring = 2"):
        cap_array.check(changed(dummy_ring=2), KIT)


@pytest.mark.parametrize("rows, columns, assignment", [
    (1, 8, "ABBABAAB"),
    (1, 4, "ABBA"),
    (2, 8, "ABBABAAB ABBABAAB"),
])
def test_common_centroid_assignments_pass(rows, columns, assignment):
    cap_array.check(changed(rows=rows, columns=columns, assignment=assignment), KIT)


@pytest.mark.parametrize("rows, columns, assignment, message", [
    (1, 8, "ABBABABA", "not common-centroid"),
    (2, 4, "AAAA BBBB", "not common-centroid"),
    (1, 8, "ABBABAAA", "gives A 5 units and B 3"),
    (1, 8, "ABBA", "not 1 rows of 8 units"),
    (2, 4, "ABBA", "not 2 rows of 4 units"),
    (1, 4, "ABDA", "holds D"),
    (2, 4, "ABBA BAAB", "mixes A and B in column 1"),
])
def test_bad_assignments_are_refused(rows, columns, assignment, message):
    with pytest.raises(ParameterError, match=f"assignment .*{message}"):
        cap_array.check(changed(rows=rows, columns=columns, assignment=assignment), KIT)


def test_pitch_keeps_the_plan_gap():
    assert cap_array.pitch(KIT, 3.0) == pytest.approx(3.0 + 1.41)


@pytest.mark.parametrize("case, message", [
    ("cap_array_garbled.toml", "not valid TOML"),
    ("absent.toml", "does not exist"),
])
def test_unreadable_parameter_file(cases, case, message):
    with pytest.raises(ParameterError, match=message):
        params.read(cases / case)


@pytest.mark.parametrize("case, message", [
    ("cap_array_missing_field.toml", "lacks assignment"),
    ("cap_array_numeric_assignment.toml", "assignment must be a string"),
])
def test_malformed_parameter_table(cases, case, message):
    data = params.read(cases / case)
    with pytest.raises(ParameterError, match=message):
        cap_array.parameters(data, KIT)


@pytest.fixture(scope="module")
def array_gds(tmp_path_factory):
    return read_layout(draw_cell("cap_array_test", tmp_path_factory.mktemp("gds")))


def test_ports_are_labelled_on_metal_in_the_top_cell(array_gds):
    assert array_gds.top_cell().name == "cap_array_test"
    found = top_labels(array_gds)
    assert found == {"A": KIT.LAYERS["TopMetal2.text"], "B": KIT.LAYERS["TopMetal2.text"],
                     "VSS": KIT.LAYERS["Metal1.text"]}


def test_plate_geometry_matches_the_pcell(array_gds):
    units = [cell for cell in array_gds.each_cell() if cell.name.startswith(KIT.PCELLS["cmim"])]
    assert len(units) == 1
    plates = list(units[0].shapes(array_gds.layer(*KIT.LAYERS["TopMetal1"])).each())
    assert len(plates) == 1
    box = plates[0].dbbox()
    start, end = KIT.cmim_top_plate(3.0)
    assert (box.left, box.right, box.bottom, box.top) == pytest.approx((start, end, start, end))
    instances = sum(1 for instance in array_gds.cell("cap_array").each_inst() if instance.cell.name == units[0].name)
    assert instances == 3 * 10


def test_netlist_has_one_cmim_per_unit_with_its_top_plate_first(tmp_path):
    output = tmp_path / "caps.spice"
    subprocess.run([str(HDL21_PYTHON), str(ROOT / "tools" / "netlist.py"), "cap_array_test", str(output)],
                   check=True, cwd=ROOT)
    text = output.read_text()
    devices = re.findall(r"^x(c\w+)\n\+ (\S+) (\S+) \n\+ cap_cmim\n\+ w='([^']*)' l='([^']*)'", text, re.MULTILINE)
    assert len(devices) == 30
    assert all(width == length == "3000n" for *_, width, length in devices)
    plates = {}
    for name, top, bottom, *_ in devices:
        assert bottom == "VSS"
        plates[top] = plates.get(top, 0) + 1
    assert plates == {"A": 4, "B": 4, "VSS": 22}


AC_CURRENT = """
Hia ia 0 Va 1
.save all
.ac dec 10 100k 10meg
.meas ac i_a find vi(ia) at=1meg
"""


def test_schematic_capacitance_of_a_matches_the_hand_calculation(tmp_path):
    # Four 3 um units at 1.5 fF/um2 give 54 fF. The model adds 0.04 fF/um of perimeter,
    # 1.92 fF or 3.6 %, which the 15 % bound leaves room for.
    expected = 4 * 3.0 * 3.0 * 1.5e-15
    body = "Va a 0 dc {vdd} ac 1\nxdut a 0 0 cap_array_test\n" + AC_CURRENT
    figures = spice.run(body, tmp_path, netlists=[ROOT / "build" / "netlist" / "cap_array_test.spice"])
    capacitance = -figures["i_a"] / (2 * math.pi * 1e6)
    assert capacitance == pytest.approx(expected, rel=0.15)


def test_caps_bench_reads_a_one_percent_mismatch(tmp_path):
    deck = (ROOT / "benches" / "caps.sp").read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text(".subckt cap_array_test A B VSS\nCa A VSS 56f\nCb B VSS 56.56f\n.ends\n")
    figures = spice.run(body, tmp_path / "run", netlists=[stand_in])
    assert figures["c_a"] == pytest.approx(56.0, rel=1e-4)
    assert figures["c_b"] == pytest.approx(56.56, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (1 - 56.0 / 56.56), rel=1e-3)
