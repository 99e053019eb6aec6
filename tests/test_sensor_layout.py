import os
import re
import subprocess
import sys
import tomllib
from collections import Counter

import pytest

from conftest import ROOT, read_layout, top_labels
from tabcell import kits
from tabcell.blocks import nbti_layout, nbti_sensor
from tabcell.blocks.nbti_layout import Pin, Router
from tabcell.checks import rings
from tabcell.primitives import cap_array, mos_row

KIT = kits.load("ihp-sg13g2")

# the sizing rewrites c1_units, so the cases below start from the line that it wrote last
C1_UNITS = re.search(r"^c1_units = \d+$", nbti_sensor.PARAMETERS.read_text(), re.MULTILINE).group(0)
WIRING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
          "TopVia2", "TopMetal2")


def draw(folder, parameters=None):
    """Draw the sensor as make does; returns the finished process and the GDS path."""
    output = folder / "nbti_sensor.gds"
    command = ["klayout", "-zz", "-r", str(ROOT / "tools" / "draw.py"), "-rd", "cell=nbti_sensor", "-rd", f"output={output}"]
    if parameters:
        command += ["-rd", f"parameters={parameters}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT.klayout_path()), TMPDIR=str(folder))
    return subprocess.run(command, env=environment, cwd=ROOT, capture_output=True, text=True), output


def edited(folder, old, new):
    """A copy of the sensor's parameter file with one line changed."""
    text = nbti_sensor.PARAMETERS.read_text()
    assert len(re.findall(rf"^{re.escape(old)}$", text, re.MULTILINE)) == 1
    path = folder / "nbti_sensor.toml"
    path.write_text(re.sub(rf"^{re.escape(old)}$", new, text, flags=re.MULTILINE))
    return path


def check(parameters):
    return subprocess.run([sys.executable, "-m", "tabcell.cells", "check", "nbti_sensor", str(parameters)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def sizes(tmp_path):
    """The sensor's sizes with a C1 count that the array can draw, for the tests of the row tables."""
    return nbti_layout.read(edited(tmp_path, C1_UNITS, "c1_units = 6"))


@pytest.fixture(scope="module")
def sensor_gds(tmp_path_factory):
    result, path = draw(tmp_path_factory.mktemp("sensor"))
    assert result.returncode == 0, result.stderr
    return path


def wiring(path):
    """Metal area of each labelled net on each wiring layer, in um2, from the GDS alone."""
    import klayout.db as db

    layout = read_layout(path)
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.layer(*KIT.LAYERS[name]), name) for name in WIRING}
    labels = extractor.make_text_layer(layout.layer(*KIT.LAYERS["Metal3.text"]), "labels")
    for name in WIRING:
        extractor.connect(regions[name])
    for lower, upper in zip(WIRING, WIRING[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.connect(regions["Metal3"], labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    area = {}
    for net in circuit.each_net():
        if net.name:
            area[net.name] = {name: extractor.shapes_of_net(net, regions[name], True).area() * layout.dbu ** 2
                              for name in ("Metal1", "Metal2", "Metal3", "TopMetal2")}
    return area


def test_each_matched_pair_is_placed_once_inside_a_closed_ring(sensor_gds):
    checked, failures = rings.check(sensor_gds)
    assert failures == []
    layout = read_layout(sensor_gds)
    placed = Counter(cell.name for cell, _ in rings.matched_instances(layout, layout.top_cell()))
    expected = {"_".join(group) + "_matched" for group in nbti_layout.MATCHED}
    assert set(placed) == expected
    assert set(placed.values()) == {1}
    assert checked == len(expected)


def test_every_device_of_a_half_has_a_matched_row_and_the_replica_the_rest(sizes):
    matched = [device for group in nbti_layout.MATCHED for device in group]
    assert len(matched) == len(set(matched))
    assert set(nbti_sensor.CORE) <= set(matched)
    rows = nbti_layout.replica_rows(sizes)
    assert sum(len(row["units"]) for row in rows) == len(set(nbti_sensor.REPLICA) - set(matched))


def test_the_replica_detector_sits_between_the_halves_in_the_row_of_mp1(sizes):
    rows = {row["name"]: row for row in nbti_layout.matched_rows(sizes)}
    stressed, replica, reference = rows["mp1_mp1r"]["units"]
    assert (stressed.drain, stressed.gate) == ("xstress.xcore.drive", "str_out")
    assert (replica.drain, replica.gate) == ("run", "xr")
    assert (reference.drain, reference.gate) == ("xreference.xcore.drive", "ref_out")


def test_the_halves_take_their_own_ramp_and_replica_node(sizes):
    assert nbti_layout.side_net("A", "RAMP") == "VDD" and nbti_layout.side_net("A", "XR") == "VSS"
    assert nbti_layout.side_net("B", "RAMP") == "ramp" and nbti_layout.side_net("B", "XR") == "xr"
    rows = {row["name"]: row for row in nbti_layout.matched_rows(sizes)}
    stressed, reference = rows["mswitch"]["units"]
    assert (stressed.drain, stressed.source) == (None, None)
    assert reference.drain == "ramp"


@pytest.mark.parametrize("units, rows, columns", [(6, 3, 4), (8, 2, 8), (2, 1, 4)])
def test_c1_of_each_half_fills_whole_columns_of_a_common_centroid_array(sizes, units, rows, columns):
    sizes["integrator"] = dict(sizes["integrator"], c1_units=units)
    p = nbti_layout.c1_parameters(sizes)
    cap_array.check(p, KIT)
    assert (p.rows, p.columns) == (rows, columns)
    assert p.assignment.count("A") == p.assignment.count("B") == units


def test_ports_are_metal3_pins_on_the_boundary_and_inner_labels_are_not(sensor_gds):
    import klayout.db as db

    layout = read_layout(sensor_gds)
    top = layout.top_cell()
    pins = [shape.dbox for shape in top.shapes(layout.layer(*KIT.LAYERS["Metal3.pin"])).each()]
    boundary = db.DBox()
    for shape in top.shapes(layout.layer(*KIT.LAYERS["prBoundary"])).each():
        boundary += shape.dbox
    labels = {}
    for shape in top.shapes(layout.layer(*KIT.LAYERS["Metal3.text"])).each():
        labels[shape.text.string] = db.DPoint(shape.text.x, shape.text.y) * layout.dbu
    assert set(labels) == set(nbti_sensor.SENSOR_PORTS) | set(nbti_layout.INNER_LABELS)
    assert set(top_labels(layout)) == set(labels)
    pinned = {name for name, point in labels.items() if any(box.contains(point) for box in pins)}
    assert pinned == set(nbti_sensor.SENSOR_PORTS)
    assert len(pins) == len(nbti_sensor.SENSOR_PORTS)
    for box in pins:
        assert abs(box.bottom - boundary.bottom) < 1e-6 or abs(box.top - boundary.top) < 1e-6


def test_the_halves_see_the_same_wiring(sensor_gds):
    # In a row of A B B A the tracks of the two halves lie one pitch apart, so a spine may
    # be one pitch longer on one side.
    pitch = mos_row.TRACK_PITCH * nbti_layout.SPINE_WIDTH
    area = wiring(sensor_gds)
    for stressed, reference in (("OUTSTR", "OUTREF"), ("str_out", "ref_out"), ("str_in", "ref_in")):
        for layer in ("Metal2", "TopMetal2"):
            one, other = area[stressed][layer], area[reference][layer]
            assert one == pytest.approx(other, rel=0.02, abs=0.01), (stressed, layer)
        assert area[stressed]["Metal3"] == pytest.approx(area[reference]["Metal3"], abs=pitch + 0.01), stressed


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: in the row of A B B A of mndisch the strips of the reference half climb one "
                          "track pitch further, so OUTREF has about a quarter more Metal1 than OUTSTR")
def test_the_halves_see_the_same_first_metal(sensor_gds):
    area = wiring(sensor_gds)
    for stressed, reference in (("OUTSTR", "OUTREF"), ("str_out", "ref_out"), ("str_in", "ref_in")):
        assert area[stressed]["Metal1"] == pytest.approx(area[reference]["Metal1"], rel=0.10), stressed


def test_the_outputs_reach_their_capacitors(sensor_gds):
    area = wiring(sensor_gds)
    assert area["OUTSTR"]["TopMetal2"] > 10 and area["OUTREF"]["TopMetal2"] > 10


@pytest.mark.parametrize("old, new, name", [
    ("mpi = {width = 0.30, length = 1.00, fingers = 1}", "mpi = {width = 0.29, length = 1.00, fingers = 1}", "mpi.width"),
    ("mndisch = {width = 0.30, length = 0.13, fingers = 2}", "mndisch = {width = 0.30, length = 0.13, fingers = 3}",
     "mndisch.fingers"),
    ("mndisch = {width = 0.30, length = 0.13, fingers = 2}", "mndisch = {width = 10.10, length = 0.13, fingers = 2}",
     "mndisch.width"),
    (C1_UNITS, "c1_units = 7", "c1_units"),
    (C1_UNITS, "c1_units = 3", "c1_units"),
    ("dummies = 1", "dummies = 0", "dummies"),
])
def test_an_undrawable_size_is_refused_by_name(tmp_path, old, new, name):
    result = check(edited(tmp_path, old, new))
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("old, new", [
    (C1_UNITS, "c1_units = 8"),
    (C1_UNITS, "c1_units = 2"),
    ("mpi = {width = 0.30, length = 1.00, fingers = 1}", "mpi = {width = 0.30, length = 1.00, fingers = 2}"),
    ("mp1r = {width = 0.30, length = 1.00, fingers = 1}", "mp1r = {width = 0.30, length = 1.00, fingers = 2}"),
    ("mndisch = {width = 0.30, length = 0.13, fingers = 2}", "mndisch = {width = 10.00, length = 0.13, fingers = 2}"),
])
def test_a_drawable_change_just_inside_the_limits_passes(tmp_path, old, new):
    result = check(edited(tmp_path, old, new))
    assert result.returncode == 0, result.stderr


def test_missing_or_garbled_layout_table_is_refused(tmp_path):
    text = nbti_sensor.PARAMETERS.read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(re.sub(r"^\[layout\]$", "[spare]", text, flags=re.MULTILINE))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("dummies = 1", "dummies = one"))
    assert "[layout]" in check(missing).stderr
    assert check(garbled).returncode != 0
    assert check(tmp_path / "absent.toml").returncode != 0


def test_the_layout_generator_stops_on_an_undrawable_size(tmp_path):
    result, path = draw(tmp_path, edited(tmp_path, C1_UNITS, "c1_units = 7"))
    assert result.returncode != 0
    assert "c1_units" in result.stdout + result.stderr
    assert not path.exists()


def test_lvs_compares_with_the_netlist_that_the_benches_run():
    configuration = tomllib.loads((ROOT / "signoff" / "nbti_sensor.toml").read_text())
    (cell,) = configuration["cell"]
    assert cell["layout"] == "build/gds/nbti_sensor.gds"
    assert cell["schematic"] == "build/netlist/nbti_sensor.spice"
    makefile = (ROOT / "Makefile").read_text()
    assert "build/netlist/nbti_sensor.spice" in re.search(r"^BLOCK_NETLISTS := (.*)$", makefile, re.MULTILINE).group(1)


def router(pins):
    return Router(None, KIT, pins, 0.0, 100.0, 12.0)


def two_spines(first, second):
    """The places of two nets' spines, each net with pins at the two heights given."""
    pins = [Pin(net, y, -1.0, 1.0, "Metal2") for net, heights in (("one", first), ("two", second)) for y in heights]
    routing = router(pins)
    routing.choose("one")
    routing.choose("two")
    return routing.spines["one"], routing.spines["two"]


def test_spines_whose_heights_overlap_keep_their_pitch():
    one, two = two_spines((10.0, 20.0), (15.0, 25.0))
    assert abs(one - two) >= nbti_layout.SPINE_PITCH - 1e-9


def test_spines_apart_in_height_may_share_a_place():
    one, two = two_spines((10.0, 12.0), (20.0, 22.0))
    assert one == two


def test_a_net_of_the_stressed_half_mirrors_its_partner():
    pins = [Pin(f"{prefix}.xcore.stack1", y + shift, -3.0, 3.0, "Metal2")
            for prefix, shift in (("xstress", 0.0), ("xreference", 1.0)) for y in (10.0, 14.0)]
    routing = router(pins)
    routing.choose("xstress.xcore.stack1", -1)
    assert routing.spines["xstress.xcore.stack1"] < 0
    assert routing.spines["xreference.xcore.stack1"] == -routing.spines["xstress.xcore.stack1"]


@pytest.mark.parametrize("first, second", [("str_out", "other"), ("other", "str_out")])
def test_node_x_keeps_other_spines_away_in_either_order(first, second):
    pins = [Pin(net, y, -0.5, 0.5, "Metal2") for net in ("str_out", "ref_out", "other") for y in (10.0, 20.0)]
    routing = router(pins)
    for net in (first, second):
        routing.choose(net, -1 if nbti_layout.partner(net) else 0)
    gap = abs(routing.spines["str_out"] - routing.spines["other"])
    assert gap >= nbti_layout.QUIET_X - 1e-9
    assert abs(routing.spines["str_out"] - routing.spines["ref_out"]) >= nbti_layout.QUIET_X - 1e-9


def test_the_replica_node_keeps_other_spines_away_as_node_x_does():
    pins = [Pin(net, y, -0.5, 0.5, "Metal2") for net in ("xr", "other") for y in (10.0, 20.0)]
    routing = router(pins)
    routing.choose("xr")
    routing.choose("other")
    assert abs(routing.spines["xr"] - routing.spines["other"]) >= nbti_layout.QUIET_X - 1e-9


def test_a_net_with_no_free_place_is_refused():
    pins = [Pin(net, y, -0.5, 0.5, "Metal2") for net in ("one", "two") for y in (10.0, 20.0)]
    routing = Router(None, KIT, pins, 0.0, 100.0, 0.3)
    routing.choose("one")
    with pytest.raises(RuntimeError, match="two"):
        routing.choose("two")


def test_a_parameter_file_for_a_test_cell_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tabcell.cells", "check", "inverter_pair_test", str(nbti_sensor.PARAMETERS)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "blocks" in result.stderr


def test_the_floorplan_places_every_row_once(sizes):
    rows = nbti_layout.logic_rows(sizes) + nbti_layout.matched_rows(sizes) + nbti_layout.replica_rows(sizes)
    nbti_layout.check_floorplan([row["name"] for row in rows])


@pytest.mark.parametrize("floorplan, flips, message", [
    ((("a", "b"), ("c", "a")), (), "places a more than once"),
    ((("a", "b"), ("c", "d")), (), "do not draw: d"),
    ((("a",), ("c",)), (), "leaves out the rows b"),
    ((("a", "b"), ("c",)), ("e",), "flips rows that it does not place: e"),
])
def test_a_floorplan_that_misplaces_a_row_fails_by_name(floorplan, flips, message):
    with pytest.raises(nbti_layout.FloorplanError, match=message):
        nbti_layout.check_floorplan(["a", "b", "c"], floorplan, flips)


@pytest.mark.parametrize("boundary", [(0.0, 0.0, 50.01, 40.0), (-1.0, 0.0, 40.0, 50.02)])
def test_a_floorplan_just_past_its_box_fails(boundary):
    with pytest.raises(nbti_layout.FloorplanError, match="does not fit its box of 50 by 50 um"):
        nbti_layout.check_fit(boundary, (50.0, 50.0))


def test_a_floorplan_that_fills_its_box_passes():
    nbti_layout.check_fit((-10.0, 0.0, 40.0, 50.0), (50.0, 50.0))


@pytest.mark.parametrize("boxes", [{"one": (0.0, 0.0, 2.0, 2.0), "two": (1.99, 1.0, 3.0, 3.0)},
                                   {"two": (1.99, 1.0, 3.0, 3.0), "one": (0.0, 0.0, 2.0, 2.0)}])
def test_two_rows_on_top_of_each_other_fail_by_name(boxes):
    with pytest.raises(nbti_layout.FloorplanError, match="one and two are placed on top of each other"):
        nbti_layout.check_overlaps(boxes)


def test_rows_that_only_touch_pass():
    nbti_layout.check_overlaps({"one": (0.0, 0.0, 2.0, 2.0), "two": (2.0, 0.0, 3.0, 2.0), "three": (0.0, 2.0, 2.0, 3.0)})


@pytest.mark.parametrize("layer", [None, "Metal3", "Poly"])
def test_a_pin_on_no_layer_that_the_router_joins_fails_by_net(layer):
    with pytest.raises(nbti_layout.FloorplanError, match="pin of one at y = 10"):
        router([Pin("two", 5.0, -1.0, 1.0, "Metal2"), Pin("one", 10.0, -1.0, 1.0, layer)])


def test_a_spine_keeps_within_its_column_about_its_centre():
    pins = [Pin("one", y, 29.0, 31.0, "Metal2") for y in (10.0, 20.0)]
    routing = Router(None, KIT, pins, 0.0, 100.0, 3.0, centre=30.0)
    routing.choose("one")
    assert 29.0 - 1e-9 <= routing.spines["one"] <= 31.0 + 1e-9


def test_a_spine_reaches_the_height_of_its_line_across_columns():
    pins = [Pin("one", y, -1.0, 1.0, "Metal2") for y in (10.0, 12.0)]
    routing = Router(None, KIT, pins, 0.0, 100.0, 3.0, reach={"one": [30.0]})
    assert routing.extent("one") == (10.0, 30.0)


def test_a_spine_leans_towards_the_column_that_its_line_joins():
    pins = [Pin("one", y, -2.0, 2.0, "Metal2") for y in (10.0, 12.0)]
    routing = Router(None, KIT, pins, 0.0, 100.0, 3.0, pull={"one": 20.0})
    routing.choose("one")
    assert routing.spines["one"] == pytest.approx(1.8)


def test_lines_whose_spans_overlap_take_heights_apart():
    lines = nbti_layout.Trunks()
    first = lines.place("one", 10.0, 0.0, 20.0, KIT)
    second = lines.place("two", 10.0, 15.0, 30.0, KIT)
    assert first == 10.0 and abs(second - first) >= nbti_layout.TRUNK_PITCH - 1e-9


def test_lines_apart_in_span_may_share_a_height():
    lines = nbti_layout.Trunks()
    assert lines.place("one", 10.0, 0.0, 5.0, KIT) == lines.place("two", 10.0, 8.0, 12.0, KIT) == 10.0


def test_a_line_with_no_free_height_fails_by_name():
    lines = nbti_layout.Trunks()
    lines.place("one", 10.0, 0.0, 20.0, KIT)
    with pytest.raises(nbti_layout.FloorplanError, match="line of two"):
        lines.place("two", 10.0, 5.0, 25.0, KIT, 10.0, 10.0)


def test_a_line_keeps_clear_of_a_blocked_box():
    lines = nbti_layout.Trunks()
    lines.block((4.0, 9.0, 6.0, 11.0))
    y = lines.place("one", 10.0, 0.0, 20.0, KIT)
    assert y - nbti_layout.SPINE_WIDTH / 2 >= 11.0 + nbti_layout.TRUNK_SPACE - 1e-9 or \
        y + nbti_layout.SPINE_WIDTH / 2 <= 9.0 - nbti_layout.TRUNK_SPACE + 1e-9


@pytest.mark.parametrize("spans, height", [([(10.0, 20.0), (15.0, 30.0)], 17.5), ([(15.0, 30.0), (10.0, 20.0)], 17.5),
                                           ([(0.0, 4.0), (10.0, 12.0)], 7.0), ([(10.0, 12.0), (0.0, 4.0)], 7.0)])
def test_a_line_lies_in_the_middle_of_the_common_span_or_of_the_gap(spans, height):
    assert nbti_layout.ideal_height(spans) == pytest.approx(height)


def test_pieces_leave_out_the_rails_and_span_the_pins_of_each_column():
    columns = [[Pin("one", 3.0, 0, 1, "Metal2"), Pin("one", 7.0, 0, 1, "Metal2"), Pin("VSS", 1.0, 0, 1, "Metal1")],
               [Pin("one", 5.0, 0, 1, "Metal2")]]
    assert nbti_layout.pieces_of(columns) == {"one": {0: (3.0, 7.0), 1: (5.0, 5.0)}}


def test_a_flipped_row_has_its_box_and_pins_mirrored():
    part = nbti_layout.Element("row", None, (-1.0, -2.0, 3.0, 5.0), [Pin("one", 4.0, 0.0, 1.0, "Metal2")])
    turned = nbti_layout.flipped(part)
    assert turned.box == (-1.0, -5.0, 3.0, 2.0) and turned.pins[0].y == -4.0 and turned.flip
    assert nbti_layout.flipped(turned).box == part.box


def test_the_sensor_fits_the_box_of_the_floorplan(sensor_gds):
    layout = read_layout(sensor_gds)
    box = layout.top_cell().dbbox()
    assert box.width() <= nbti_layout.BOX[0] + 1e-6 and box.height() <= nbti_layout.BOX[1] + 1e-6
