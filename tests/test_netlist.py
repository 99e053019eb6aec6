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


SHORTED = """* a row with its dummies, as Magic writes it
.subckt row VDD VSS A Y
X0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 VDD VDD Y VDD sg13_lv_pmos w=0.3u l=0.13u
X3 VSS VSS cap_cmim w=3u l=3u
X4 Y VSS cap_cmim w=3u l=3u
X5 VSS VSS VSS rppd w=0.5u l=2u
C0 Y VSS 1e-15
.ends row
"""


def test_only_elements_with_every_terminal_on_one_net_are_left_out():
    text, dropped = netlist.without_shorted(SHORTED)
    paths = [leaf.path for leaf in netlist.flatten(text, "row")]
    assert dropped == 3
    assert paths == ["X1", "X2", "X4", "C0"]


def test_a_netlist_without_shorted_elements_keeps_every_element(cases):
    text = (cases / "flatten_two_levels.spice").read_text()
    kept, dropped = netlist.without_shorted(text, "buffer")
    assert dropped == 0
    before = [(netlist.flat_name(leaf.path), leaf.model, leaf.nets, leaf.parameters) for leaf in netlist.flatten(text, "buffer")]
    after = [(leaf.path, leaf.model, leaf.nets, leaf.parameters) for leaf in netlist.flatten(kept, "buffer")]
    assert after == before


@pytest.mark.parametrize("text", ["", ".subckt row A\nX0 A A sg13_lv_pmos w=1u\n", "X0 A A A A sg13_lv_pmos\n"])
def test_a_garbled_netlist_is_refused_before_anything_is_left_out(text):
    with pytest.raises(NetlistError):
        netlist.without_shorted(text)


ROW = """* an inverter with the dummies of its rows, as Magic writes them
.subckt row VDD VSS A Y
X0 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.2p pd=2u as=0.2p ps=2u
X1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.2p pd=2u as=0.2p ps=2u
X3 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 VSS VSS cap_cmim w=3u l=3u
C0 Y VSS 5f
.ends row
"""


def test_leaving_out_the_dummies_leaves_the_waveform_as_it_was(tmp_path):
    from tabcell import spice

    body = """Vdd vdd 0 {vdd}
Va a 0 pulse(0 {vdd} 0.1n 20p 20p 0.5n 1n)
xrow vdd 0 a y row
.control
tran 5p 1.5n
meas tran late find v(y) at=0.62n
meas tran fall find v(y) at=0.15n
.endc"""
    figures = {}
    for name, text in (("full", ROW), ("reduced", netlist.without_shorted(ROW)[0])):
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        figures[name] = spice.run(body, tmp_path / name, [path])
    assert figures["reduced"]["fall"] == pytest.approx(figures["full"]["fall"], abs=1e-6)
    assert figures["reduced"]["late"] == pytest.approx(figures["full"]["late"], abs=1e-6)
    assert 0.1 < figures["full"]["fall"] < 1.1


@pytest.mark.parametrize("text, expected", [("0.41f", 0.41e-15), ("2.0212e-16", 2.0212e-16), ("1.5p", 1.5e-12),
                                            ("3meg", 3e6), ("12", 12.0), ("2uF", 2e-6)])
def test_spice_numbers_with_their_scales(text, expected):
    assert netlist.value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "f1"])
def test_a_garbled_number_fails(text):
    with pytest.raises(NetlistError, match="not a SPICE number"):
        netlist.value(text)


def test_capacitors_of_one_pair_add_in_either_order(cases):
    pairs = netlist.capacitances((cases / "wiring_capacitors.spice").read_text())
    assert pairs == pytest.approx({("OUTSTR", "VSS"): 1.5, ("OUTREF", "OUTSTR"): 0.25, ("OUTREF", "VSS"): 4.0})


def test_the_largest_share_of_a_net_comes_first(cases):
    pairs = netlist.capacitances((cases / "wiring_capacitors.spice").read_text())
    total, shares = netlist.net_capacitance(pairs, "OUTSTR")
    assert total == pytest.approx(1.75) and list(shares) == ["VSS", "OUTREF"]
    total, shares = netlist.net_capacitance(pairs, "OUTREF")
    assert total == pytest.approx(4.25) and list(shares) == ["VSS", "OUTSTR"]


def test_a_net_without_capacitors_fails(cases):
    pairs = netlist.capacitances((cases / "wiring_capacitors.spice").read_text())
    with pytest.raises(NetlistError, match="no capacitor lies on str_out"):
        netlist.net_capacitance(pairs, "str_out")
