import importlib.util

import pytest

from conftest import ROOT
from tabcell import kits

spec = importlib.util.spec_from_file_location("wiring_hand", ROOT / "tools" / "wiring_hand.py")
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)

KIT = kits.load("ihp-sg13g2")


@pytest.fixture
def tech(cases):
    return (cases / "magic_extract_small.tech").read_text()


def test_the_nominal_variant_gives_the_coefficients(tech):
    table, overlaps, sidewalls = hand.coefficients(tech)
    assert table["allm3"] == (10.0, 30.0)
    assert overlaps[("allm3", "allm2")] == 60.0
    assert sidewalls["allm3"] == (40.0, -0.1)


@pytest.mark.parametrize("old, new, message", [
    (" defaultareacap     allm4 metal4 8.0\n", "", "no area and perimeter coefficient for allm4"),
    ("allm2 metal2 30.0", "allm2 metal2 thirty", "has no number"),
    ("defaultsidewall    allm3 metal3 40.0 -0.1", "defaultsidewall    allm3 metal3 40.0", "has 4 words, not 5"),
])
def test_a_garbled_or_short_extraction_style_fails(tech, old, new, message):
    with pytest.raises(hand.HandError, match=message):
        hand.coefficients(tech.replace(old, new))


def test_the_estimate_adds_substrate_overlaps_and_facing_edges(tech):
    coefficients = hand.coefficients(tech)
    shapes = {"Metal3": {"substrate": 2.0, "perimeter": 20.0, "below": {"Metal2": 1.0}, "above": {},
                         "sides": [(5.0, 0.3)], "area": 3.0}}
    # 2 um2 * 10 + (20 - 5) um * 30 + 1 um2 * 60 + 5 um * 40 / (0.3 - 0.1) aF
    assert hand.estimate(shapes, coefficients) == pytest.approx((20 + 450 + 60 + 1000) / 1000)


def test_an_overlap_without_a_coefficient_fails(tech):
    shapes = {"Metal3": {"substrate": 0.0, "perimeter": 0.0, "below": {"Metal1": 1.0}, "above": {}, "sides": [], "area": 1.0}}
    with pytest.raises(hand.HandError, match="allm3 over allm1"):
        hand.estimate(shapes, hand.coefficients(tech))


def draw(path, gap):
    """A labelled Metal3 line of 10 by 0.3 um with another net's line `gap` beside it."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = KIT.DBU
    top = layout.create_cell("nbti_sensor")
    metal = layout.layer(*KIT.LAYERS["Metal3"])
    top.shapes(metal).insert(db.DBox(0, 0, 10, 0.3))
    top.shapes(metal).insert(db.DBox(0, 0.3 + gap, 10, 0.6 + gap))
    top.shapes(layout.layer(*KIT.LAYERS["Metal3.text"])).insert(db.DText("one", db.DTrans(db.DVector(5, 0.15))))
    layout.write(str(path))


def test_the_geometry_of_a_lone_line_and_its_neighbour(tmp_path):
    path = tmp_path / "line.gds"
    draw(path, 0.3)
    shapes, devices = hand.geometry(path, ["one"], KIT)
    found = shapes["one"]["Metal3"]
    assert found["substrate"] == pytest.approx(3.0)
    assert found["perimeter"] == pytest.approx(20.6)
    assert sum(length for length, _ in found["sides"]) == pytest.approx(10.0)
    assert all(distance == pytest.approx(0.3) for _, distance in found["sides"])
    assert devices["one"] == (0.0, 0.0)


def test_a_net_that_the_layout_does_not_label_fails(tmp_path):
    path = tmp_path / "line.gds"
    draw(path, 0.3)
    with pytest.raises(hand.HandError, match="no net labelled two"):
        hand.geometry(path, ["two"], KIT)


@pytest.mark.parametrize("share, code", [(1 / 1.31, 1), (1 / 1.29, 0), (1 / 0.69, 1), (1 / 0.71, 0)])
def test_a_net_just_past_its_limit_fails(tmp_path, cases, share, code):
    path = tmp_path / "line.gds"
    draw(path, 0.3)
    shapes, _ = hand.geometry(path, ["one"], KIT)
    estimate = hand.estimate(shapes["one"], hand.coefficients(hand.tech_path().read_text()))
    extraction = tmp_path / "extracted.spice"
    extraction.write_text(f".subckt nbti_sensor one VSS\nC1 one VSS {estimate * share:.9g}f\n.ends nbti_sensor\n")
    assert hand.main(["--gds", str(path), "--extraction", str(extraction), "--nets", "one"]) == code


def test_a_missing_input_fails(tmp_path):
    assert hand.main(["--gds", str(tmp_path / "absent.gds"), "--nets", "one"]) == 1


def test_a_net_without_extracted_capacitance_can_not_be_compared():
    with pytest.raises(hand.HandError, match="no capacitance"):
        hand.deviation_pct(1.0, 0.0)
