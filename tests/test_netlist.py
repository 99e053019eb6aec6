import pytest

from tabcell import netlist
from tabcell.netlist import NetlistError


def test_two_levels_flatten_with_ngspice_names(cases):
    leaves = netlist.flatten((cases / "flatten_two_levels.spice").read_text(), "buffer")
    assert leaves == [
        ("xfirst.xmp", "sg13_lv_pmos", ("mid", "IN", "VDD", "VDD")),
        ("xfirst.xmn", "sg13_lv_nmos", ("mid", "IN", "VSS", "VSS")),
        ("xsecond.xmp", "sg13_lv_pmos", ("OUT", "mid", "VDD", "VDD")),
        ("xsecond.xmn", "sg13_lv_nmos", ("OUT", "mid", "VSS", "VSS")),
    ]


def test_an_inner_net_takes_the_path_of_its_subcircuit():
    text = ".subckt cell A\nxm A inner A A sg13_lv_pmos w=1u\n.ends\n.subckt top B\nxcell B cell\n.ends\n"
    assert netlist.flatten(text, "top") == [("xcell.xm", "sg13_lv_pmos", ("B", "xcell.inner", "B", "B"))]


@pytest.mark.parametrize("text, message", [
    ("+ VDD\n", "continues nothing"),
    (".ends\n", "without .subckt"),
    (".subckt top A\nR1 A 0 1k\n.ends\n", "not a subcircuit instance"),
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
