import importlib.util

import pytest

from conftest import ROOT
from tabcell import netlist, wiring
from tabcell.wiring import WiringError

spec = importlib.util.spec_from_file_location("wiring_study", ROOT / "tools" / "wiring_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_words_give_capacitors_to_vss_and_between_nets():
    assert study.pairs_of(["OUTSTR=16.37", "OUTSTR,OUTREF=6.19"]) == {("OUTSTR", "VSS"): 16.37, ("OUTSTR", "OUTREF"): 6.19}


@pytest.mark.parametrize("word", ["OUTSTR", "OUTSTR=", "a,b,c=1", "OUTSTR=ten"])
def test_a_garbled_word_fails(word):
    with pytest.raises((SystemExit, ValueError)):
        study.pairs_of([word])


def test_capacitors_join_the_flat_top_by_magic_names(cases):
    text = study.added((cases / "wiring_schematic.spice").read_text(), {("x1_n", "VSS"): 2.0, ("OUTSTR", "OUTREF"): 0.5})
    leaves = netlist.flatten(text, "nbti_sensor")
    assert [(leaf.nets, leaf.model) for leaf in leaves if leaf.path.startswith("cwire")] == [
        (("x1_n", "VSS"), "2f"), (("OUTSTR", "OUTREF"), "0.5f")]
    assert netlist.subcircuits(text).keys() == {"nbti_sensor"}


def test_a_net_that_the_schematic_lacks_fails(cases):
    with pytest.raises(SystemExit, match="no net net_12_5"):
        study.added((cases / "wiring_schematic.spice").read_text(), {("net_12_5", "VSS"): 1.0})


def test_the_extraction_keeps_only_nets_of_the_schematic(cases, tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt nbti_sensor OUTSTR OUTREF VSS\nC0 OUTSTR VSS 1f\nC1 OUTSTR OUTREF 0.5f\n"
                         "C2 net_1 VSS 3f\nC3 x1_n OUTREF 0.25f\n.ends\n")
    known = study.schematic_nets((cases / "wiring_schematic.spice").read_text())
    pairs, unknown = study.extracted_pairs(extracted, [], known)
    assert pairs == pytest.approx({("OUTSTR", "VSS"): 1.0, ("OUTREF", "OUTSTR"): 0.5, ("OUTREF", "x1_n"): 0.25})
    assert unknown == pytest.approx(3.0)
    assert study.extracted_pairs(extracted, ["OUTREF"], known)[0] == pytest.approx({("OUTSTR", "VSS"): 1.0})
    assert study.extracted_pairs(extracted, [], known, only=["x1_n"])[0] == pytest.approx({("OUTREF", "x1_n"): 0.25})


@pytest.mark.parametrize("options", [["--extraction", "extracted.spice"], ["--allowance"]])
def test_a_scale_just_below_zero_fails(options, capsys):
    with pytest.raises(SystemExit):
        study.main(["bench", *options, "--scale=-1e-9"])
    assert "the scale must be a fraction of 0 or more, not -1e-9" in capsys.readouterr().err


def test_a_garbled_allowance_fails(cases):
    with pytest.raises(WiringError, match="wiring_allowance_garbled.toml is not valid TOML"):
        wiring.read_allowance(cases / "wiring_allowance_garbled.toml")


def test_a_missing_allowance_fails(tmp_path):
    with pytest.raises(WiringError, match="allowance .*none.toml does not exist"):
        wiring.read_allowance(tmp_path / "none.toml")


ALLOWANCE = {("OUTSTR", "VSS"): 1.0, ("OUTREF", "OUTSTR"): 0.5, ("old_y", "x1_n"): 0.25, ("VSS", "old_y"): 2.0}


def test_an_old_net_that_the_schematic_lacks_fails_by_name(cases):
    nets = study.schematic_nets((cases / "wiring_schematic.spice").read_text())
    with pytest.raises(WiringError, match="allowance's net old_y is not in the schematic"):
        wiring.mapped(ALLOWANCE, nets, {}, set())


def test_a_net_without_an_entry_or_a_mapping_fails_by_name(cases):
    nets = study.schematic_nets((cases / "wiring_schematic.spice").read_text())
    pairs = {pair: farads for pair, farads in ALLOWANCE.items() if "x1_n" not in pair}
    with pytest.raises(WiringError, match="net x1_n has neither an entry in the wiring allowance nor a mapping"):
        wiring.mapped(pairs, nets, {}, {"old_y"})


@pytest.mark.parametrize("order", [("y1", "y2"), ("y2", "y1")])
def test_the_first_net_that_takes_an_old_net_gets_its_capacitors_and_a_further_one_its_load(order):
    # old_y carries 0.25 fF to x1_n and 2.0 fF to VSS, 2.25 fF in all
    nets = {"OUTSTR", "OUTREF", "VSS", "x1_n", "y1", "y2"}
    first, second = order
    pairs = wiring.mapped(ALLOWANCE, nets, {first: "old_y", second: "old_y"}, set())
    assert pairs == pytest.approx({("OUTSTR", "VSS"): 1.0, ("OUTREF", "OUTSTR"): 0.5,
                                   tuple(sorted(("x1_n", first))): 0.25, ("VSS", first): 2.0, ("VSS", second): 2.25})


def test_a_net_of_the_old_name_stands_for_it_before_a_net_that_takes_it():
    nets = {"OUTSTR", "OUTREF", "VSS", "x1_n", "old_y", "y2"}
    pairs = wiring.mapped(ALLOWANCE, nets, {"y2": "old_y"}, set())
    assert pairs[("old_y", "x1_n")] == pytest.approx(0.25) and pairs[("VSS", "y2")] == pytest.approx(2.25)


def test_a_capacitor_whose_ends_fall_on_one_net_is_dropped():
    nets = {"OUTSTR", "OUTREF", "VSS", "x1_n"}
    assert wiring.mapped(ALLOWANCE, nets, {}, {"old_y"}) == pytest.approx(
        {("OUTSTR", "VSS"): 1.0, ("OUTREF", "OUTSTR"): 0.5, ("VSS", "x1_n"): 0.25})


def test_the_map_covers_the_sensor(sensor_netlist):
    scale, _, _ = wiring.read_allowance(wiring.ALLOWANCE)
    pairs = wiring.allowance_pairs(sensor_netlist)
    half = wiring.allowance_pairs(sensor_netlist, scale=scale / 2)
    assert pairs and all(farads == pytest.approx(2 * half[pair]) for pair, farads in pairs.items())


def test_a_scale_below_zero_fails_in_the_library(sensor_netlist):
    with pytest.raises(WiringError, match="fraction of 0 or more"):
        wiring.allowance(sensor_netlist, scale=-1e-9)


@pytest.mark.parametrize("table, excerpt, scale", [
    (wiring.FIRST_ALLOWANCE, "magic_c_excerpt_str_out.spice", 0.25),
    (wiring.ALLOWANCE, "magic_c_excerpt_compact_str_out.spice", 1.5),
])
def test_the_allowance_on_x_is_its_extraction_at_the_scale(cases, table, excerpt, scale):
    # the hand check of each committed table against the extraction that it was written from
    extracted, _ = netlist.net_capacitance(netlist.capacitances(
        (cases.parent / "fixtures" / excerpt).read_text(), "nbti_sensor"), "str_out")
    found, pairs, _ = wiring.read_allowance(table)
    allowance, _ = netlist.net_capacitance(pairs, "str_out")
    assert found == scale
    assert allowance == pytest.approx(scale * extracted, rel=0.01)


def test_the_allowance_keeps_the_strings_and_their_inner_nets(cases, tmp_path):
    output = tmp_path / "allowance.toml"
    study.main(["allowance", "--scale", "0.25", "--schematic", str(cases / "wiring_string_schematic.spice"),
                "--extraction", str(cases / "wiring_string_extraction.spice"), "--commit", "abc1234", "--output", str(output)])
    assert output.read_text().startswith("# Generated by tools/wiring_study.py from the extraction of commit abc1234 "
                                         "at scale 0.25")
    scale, pairs, strings = wiring.read_allowance(output)
    assert scale == 0.25
    assert pairs == pytest.approx({("VSS", "a"): 0.5, ("VSS", "n1"): 0.1, ("c", "n1"): 0.05, ("VSS", "n2"): 0.1})
    assert [segment["nets"] for segment in strings["xr"]["segments"]] == [["a", "n1"], ["n1", "n2"], ["n2", "b"]]


def test_a_split_string_lies_in_series_with_the_length_of_its_resistor(cases):
    schematic = (cases / "wiring_string_schematic.spice").read_text()
    strings = study.strings_of((cases / "wiring_string_extraction.spice").read_text(), schematic)
    leaves = netlist.flatten(study.added(schematic, {("VSS", "n1"): 0.1}, strings), "nbti_sensor")
    segments = [leaf for leaf in leaves if leaf.model == "rppd"]
    assert [leaf.nets for leaf in segments] == [("a", "n1", "VSS"), ("n1", "n2", "VSS"), ("n2", "b", "VSS")]
    assert sum(netlist.value(leaf.parameters[1].partition("=")[2]) for leaf in segments) == pytest.approx(3e-6)
    assert {leaf.parameters[0] for leaf in segments} == {"w=0.5u"} and all("m='1'" in leaf.parameters for leaf in segments)


def test_a_string_of_another_length_fails(cases):
    schematic = (cases / "wiring_string_schematic.spice").read_text().replace("3000n", "2500n")
    with pytest.raises(WiringError, match="string of xr is 3 um long"):
        study.strings_of((cases / "wiring_string_extraction.spice").read_text(), schematic)


def test_a_capacitor_to_a_net_against_x_counts_twice_and_the_other_x_once():
    pairs = {("str_in", "str_out"): 0.5, ("ref_out", "str_out"): 0.7, ("VSS", "str_out"): 1.0,
             ("str_out", "xstress_xcore_drive"): 0.2, ("ref_in", "ref_out"): 0.4}
    assert study.weighted_x(pairs, "str_out") == pytest.approx(2.4 + 0.5 + 0.2)
    assert study.weighted_x(pairs, "ref_out") == pytest.approx(1.1 + 0.4)


def test_a_net_without_capacitors_totals_zero():
    assert study.totals({("a", "b"): 1.5}, ["a", "c"]) == {"a": 1.5, "c": 0.0}


@pytest.mark.parametrize("first, second", [(10.0, 9.4), (9.4, 10.0)])
def test_the_difference_of_two_nets_is_taken_of_the_larger_in_either_order(first, second):
    assert study.difference_pct(first, second) == pytest.approx(6.0)


def test_two_nets_without_wiring_can_not_be_compared():
    with pytest.raises(SystemExit, match="no wiring"):
        study.difference_pct(0.0, 0.0)


@pytest.mark.parametrize("points", [{"a": (1.1, 3.0), "b": (0.7, 1.0)}, {"b": (0.7, 1.0), "a": (1.1, 3.0)}])
def test_the_largest_change_heads_the_sensitivity_table_in_either_order(points):
    rows = study.sensitivity_rows((1.0, 2.0), points)
    assert [row[0] for row in rows] == ["b", "a"]
    assert rows[0][2] == pytest.approx(-30.0) and rows[1][3] == pytest.approx(1.0)


def test_a_sensitivity_table_about_a_zero_figure_fails():
    with pytest.raises(SystemExit, match="is 0"):
        study.sensitivity_rows((0.0, 0.0), {"a": (0.1, 0.0)})


def test_a_table_of_an_absent_extraction_fails(tmp_path, capsys):
    with pytest.raises(SystemExit, match="does not exist"):
        study.main(["table", "--after", str(tmp_path / "absent.spice")])


@pytest.mark.parametrize("values, rising, expected", [([0.0, 0.4, 0.8], True, 1.5), ([1.2, 0.8, 0.4], False, 1.5),
                                                      ([0.0, 0.4, 0.5], True, None)])
def test_a_crossing_is_interpolated_in_its_sense_or_missing(values, rising, expected):
    found = study.crossing([0.0, 1.0, 2.0], values, 0.6, rising, -1.0)
    assert found == (None if expected is None else pytest.approx(expected))


def test_a_crossing_before_the_start_is_passed_over():
    values = [0.0, 1.0, 0.0, 1.0]
    assert study.crossing([0.0, 1.0, 2.0, 3.0], values, 0.5, True, 1.5) == pytest.approx(2.5)


def write_edges(path, times):
    """A wrdata file of the edges bench where each probe steps at the times given, in ns, by {probe: [ns, ...]}."""
    probes = ["test", "xstress_pick", "str_in", "str_out", "xstress_xcore_drive", "xr", "run"]
    high = {"test": True, "xstress_pick": False, "str_in": True, "str_out": False, "xstress_xcore_drive": True,
            "xr": False, "run": True}
    rows = []
    for step in range(0, 400):
        t = 12.0 + step * 0.01
        row = []
        for probe in probes:
            level = high[probe]
            for edge in times.get(probe, []):
                if t >= edge:
                    level = not level
            row += [f"{t * 1e-9:.6e}", "1.2" if level else "0.0"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")


def test_the_edges_of_the_first_pulse_follow_each_net(tmp_path):
    path = tmp_path / "edges.txt"
    write_edges(path, {"test": [12.5, 15.0], "xstress_pick": [12.8, 15.3], "str_in": [13.2], "str_out": [14.0],
                       "xstress_xcore_drive": [14.3, 15.6], "xr": [14.6], "run": [14.9]})
    edges = {(net, sense): at for net, sense, at in study.edges_of(path, 1.2)}
    assert edges[("IN", "falls")] == pytest.approx(0.7, abs=0.011)
    assert edges[("DRIVE", "rises")] == pytest.approx(3.1, abs=0.011)
    assert edges[("TEST", "rises")] == pytest.approx(2.5, abs=0.011)


def test_a_second_edge_that_does_not_come_is_none(tmp_path):
    path = tmp_path / "edges.txt"
    write_edges(path, {"test": [12.5], "xstress_pick": [12.8], "str_in": [13.2], "str_out": [14.0],
                       "xstress_xcore_drive": [14.3], "xr": [14.6], "run": [14.9]})
    edges = {(net, sense): at for net, sense, at in study.edges_of(path, 1.2)}
    assert edges[("DRIVE", "rises")] is None and edges[("RUN", "falls")] == pytest.approx(2.4, abs=0.011)


def test_a_garbled_edges_file_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("1e-9 0.5 not numbers\n")
    with pytest.raises(Exception, match="not a row of numbers"):
        study.edges_of(path, 1.2)


@pytest.mark.parametrize("wiring, allowance, answer", [(1.8301, 1.83, "no"), (1.83, 1.83, "yes"), (1.8299, 1.83, "yes")])
def test_a_net_just_past_its_allowance_is_not_within_it(wiring, allowance, answer):
    assert study.within(wiring, allowance) == answer
