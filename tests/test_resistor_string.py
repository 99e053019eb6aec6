import dataclasses
import re
import subprocess

import pytest

from conftest import ROOT, draw_cell, read_layout, top_labels
from tabcell import kits, params, spice
from tabcell.params import ParameterError
from tabcell.checks import rings
from tabcell.primitives import resistor_string

KIT = kits.load("ihp-sg13g2")
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
GOOD = resistor_string.Parameters(width=0.5, length=2.0, gap=0.82, segments=4, interleaving="ABBA", dummies=1)


def changed(**values):
    return dataclasses.replace(GOOD, **values)


def test_committed_parameters_are_drawable():
    data = params.read(params.PARAMS_DIR / "resistor_string_test.toml")
    assert resistor_string.parameters(data, KIT) == GOOD


def test_minima_come_from_the_kit():
    assert KIT.rppd_min_width() == 0.5
    assert KIT.rppd_min_length() == 0.5
    # SalBlock of each segment reaches Sal.c = 0.2 past its body and needs Sal.b = 0.42
    assert KIT.rppd_min_gap() == pytest.approx(2 * 0.2 + 0.42)


@pytest.mark.parametrize("name, bad, good", [
    ("width", 0.495, 0.5),
    ("width", 0.5025, 0.505),
    ("length", 0.495, 0.5),
    ("length", 2.0025, 2.005),
    ("gap", 0.815, 0.82),
    ("gap", 0.8225, 0.825),
    ("segments", 0, 2),
    ("segments", 3, 4),
    ("dummies", 0, 1),
])
def test_limits(name, bad, good):
    resistor_string.check(changed(**{name: good}), KIT)
    with pytest.raises(ParameterError, match=name):
        resistor_string.check(changed(**{name: bad}), KIT)


@pytest.mark.parametrize("bad, good, segments, message", [
    ("ABAB", "ABBA", 4, "not common centroid"),
    ("AABBA", "ABBAB", 5, "gives A 6 and B 4"),
    ("ABBC", "ABBA", 4, "string of A and B"),
    ("", "ABBA", 4, "string of A and B"),
    # common centroid, but the top joints of A (0 to 2) and B (1 to 3) cross
    ("ABABBABA", "ABBAABBA", 4, "cross"),
])
def test_interleaving(bad, good, segments, message):
    if good != "ABBAB":
        resistor_string.check(changed(interleaving=good, segments=segments), KIT)
    with pytest.raises(ParameterError, match=f"interleaving.*{message}"):
        resistor_string.check(changed(interleaving=bad, segments=segments), KIT)


def test_series_joints_nest_in_metal1():
    order = resistor_string.sequence(GOOD)
    assert order == "ABBAABBA"
    levels = {(low, high, end): level for (low, high, end, _), level in resistor_string.levels(order).items()}
    assert levels == {(0, 3, "top"): 1, (4, 7, "top"): 1, (3, 4, "bottom"): 0,
                      (1, 2, "top"): 0, (5, 6, "top"): 0, (2, 5, "bottom"): 1}
    assert resistor_string.terminals(order) == {"A1": (0, "bottom"), "A2": (7, "bottom"),
                                                "B1": (1, "bottom"), "B2": (6, "bottom")}


@pytest.mark.parametrize("case, message", [
    ("resistor_string_missing_field.toml", "interleaving"),
    ("resistor_string_text_value.toml", "length"),
    ("resistor_string_number_pattern.toml", "interleaving"),
])
def test_malformed_parameter_table(cases, case, message):
    data = params.read(cases / case)
    with pytest.raises(ParameterError, match=message):
        resistor_string.parameters(data, KIT)


@pytest.mark.parametrize("case, message", [
    ("resistor_string_absent.toml", "does not exist"),
    ("resistor_string_garbled.toml", "not valid TOML"),
])
def test_unreadable_parameter_file(cases, case, message):
    with pytest.raises(ParameterError, match=message):
        params.read(cases / case)


@pytest.fixture(scope="module")
def string_gds_path(tmp_path_factory):
    return draw_cell("resistor_string_test", tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def string_gds(string_gds_path):
    return read_layout(string_gds_path)


def test_ports_are_labelled_on_metal_in_the_top_cell(string_gds):
    top = string_gds.top_cell()
    assert top.name == "resistor_string_test"
    found = top_labels(string_gds)
    assert set(found) == set(resistor_string.PORTS)
    assert set(found.values()) == {KIT.LAYERS["Metal1.text"]}


def test_segments_sit_inside_the_tap_ring(string_gds_path):
    checked, failures = rings.check(string_gds_path)
    assert (checked, failures) == (1, [])


def test_netlist_has_one_rppd_for_each_segment(tmp_path):
    output = tmp_path / "string.spice"
    subprocess.run([str(HDL21_PYTHON), str(ROOT / "tools" / "netlist.py"), "resistor_string_test", str(output)],
                   check=True, cwd=ROOT)
    text = output.read_text()
    instances = re.findall(r"^\+ rppd\n\+ w='([^']*)' l='([^']*)'", text, re.M)
    assert instances == [("500n", "2000n")] * (2 * GOOD.segments + 2 * GOOD.dummies)


def test_model_constants_of_the_hand_calculation():
    # rsh_rppd of res_typ in cornerRES.lib; rzspec, weff = w + 0.006e-6 and xw = 0.006 of
    # the rppd subcircuit and its r3_cmc card in resistors_mod.lib
    assert KIT.rppd_model_constants("typ") == (260.0, 35e-6, 0.012)


def test_schematic_resistance_of_a_matches_the_hand_calculation(tmp_path):
    # Each segment is rsh * l / (w + 12 nm) plus rzspec / w at each of its two contact
    # heads: 260 * 2 / 0.512 + 2 * 35e-6 / 0.5e-6 = 1015.6 + 140 ohm.
    squares = GOOD.length / (GOOD.width + 0.012)
    heads = 2 * 35e-6 / (GOOD.width * 1e-6)
    expected = GOOD.segments * (260.0 * squares + heads)

    body = "\n".join([
        "xdut a1 a2 b1 b2 0 resistor_string_test",
        "Va a1 0 0.01",
        "Vsense a2 0 0",
        "Vb b1 0 0",
        ".tran 1n 2n",
        ".meas tran r_a find par('v(a1)/i(vsense)') at=1n",
    ])
    figures = spice.run(body, tmp_path, netlists=[ROOT / "build" / "netlist" / "resistor_string_test.spice"])
    assert figures["r_a"] == pytest.approx(expected, rel=0.02)
