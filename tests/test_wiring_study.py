import importlib.util

import pytest

from conftest import ROOT
from tabcell import netlist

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
