import pytest

from tabcell import netlist
from tabcell.netlist import Leaf, NetlistError


def test_two_levels_flatten_with_ngspice_names(cases):
    leaves = netlist.flatten((cases / "flatten_two_levels.spice").read_text(), "buffer")
    assert [(leaf.path, leaf.model, leaf.nets) for leaf in leaves] == [
        ("xfirst.xmp", "sg13_lv_pmos", ("mid", "IN", "VDD", "VDD")),
        ("xfirst.xmn", "sg13_lv_nmos", ("mid", "IN", "VSS", "VSS")),
        ("xsecond.xmp", "sg13_lv_pmos", ("OUT", "mid", "VDD", "VDD")),
        ("xsecond.xmn", "sg13_lv_nmos", ("OUT", "mid", "VSS", "VSS")),
    ]
    assert leaves[0].parameters == ("w='300n'", "l='130n'", "ng='1'", "m='1'")


def test_an_inner_net_takes_the_path_of_its_subcircuit():
    text = ".subckt cell A\nxm A inner A A sg13_lv_pmos w=1u\n.ends\n.subckt top B\nxcell B cell\n.ends\n"
    assert netlist.flatten(text, "top") == [Leaf("xcell.xm", "sg13_lv_pmos", ("B", "xcell.inner", "B", "B"), ("w=1u",))]


def test_resistors_capacitors_and_sources_are_leaves():
    text = ".subckt cell A B\nR1 A B 1k\nC1 B 0 2f\nV1 A inner dc 40m\n.ends\n.subckt top P Q\nxcell P Q cell\n.ends\n"
    leaves = netlist.flatten(text, "top")
    assert [netlist.element_line(leaf) for leaf in leaves] == [
        "R_xcell_R1 P Q 1k", "C_xcell_C1 Q 0 2f", "V_xcell_V1 P xcell_inner dc 40m"]


def test_a_flat_instance_keeps_its_letter_and_its_parameters():
    leaf = Leaf("xstress.xcore.xmpi", "sg13_lv_pmos", ("xstress.x", "IN", "VDD", "VDD"), ("w=1u", "l=2u"))
    assert netlist.element_line(leaf) == "xstress_xcore_xmpi xstress_x IN VDD VDD sg13_lv_pmos w=1u l=2u"


@pytest.mark.parametrize("text, message", [
    ("+ VDD\n", "continues nothing"),
    (".ends\n", "without .subckt"),
    (".subckt top A\nq1 A 0 0 npn\n.ends\n", "not an element"),
    (".subckt top A\nR1 A 0\n.ends\n", "needs 2 nets"),
    (".subckt top A\n.param w=1u\n.ends\n", "not read"),
    (".subckt top A\nxcell A B cell\n.ends\n.subckt cell A\n.ends\n", "ports"),
    (".subckt top A\n", "no .ends"),
    (".subckt top A\nxm w=1u\n.ends\n", "no nets"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.flatten(text, "top")


def test_a_missing_top_fails(cases):
    with pytest.raises(NetlistError, match="nbti_half"):
        netlist.flatten((cases / "flatten_two_levels.spice").read_text(), "nbti_half")


def test_the_root_is_the_one_subcircuit_that_nothing_instantiates(cases):
    text = (cases / "flatten_two_levels.spice").read_text()
    assert netlist.root(text) == "buffer"
    with pytest.raises(NetlistError, match="2 top subcircuits"):
        netlist.root(text + ".subckt other A\nR1 A 0 1\n.ends\n")


def test_replacing_a_subcircuit_keeps_every_other_line():
    text = "* title\n.subckt a P\nR1 P 0 1\n.ends\n.SUBCKT top P\n+ Q\nxa P a\n.ENDS\n.end\n"
    assert netlist.replace_subcircuit(text, "top", ".subckt top P Q\nR9 P Q 2\n.ends top") == (
        "* title\n.subckt a P\nR1 P 0 1\n.ends\n.subckt top P Q\nR9 P Q 2\n.ends top\n.end\n")
    with pytest.raises(NetlistError, match="no subcircuit b"):
        netlist.replace_subcircuit(text, "b", "")
