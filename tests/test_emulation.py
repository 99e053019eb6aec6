from pathlib import Path

import pytest

from tabcell import emulation, netlist
from tabcell.emulation import EmulationError

FIXTURES = Path(__file__).resolve().parent / "fixtures"


def shifted_lines(text, shift_mv=40, **nets):
    return emulation.shift_gate(text, shift_mv, **nets).splitlines()


def test_each_finger_order_is_shifted(cases):
    # design review R6: Magic writes source and drain of mirrored fingers in either order
    lines = shifted_lines((cases / "emulation_fingers.spice").read_text())
    assert "vshift_1 shift_gate_1 str_in dc 40m" in lines
    assert "vshift_2 shift_gate_2 str_in__a_12_40t0 dc 40m" in lines
    assert "X0 str_out shift_gate_1 VDD VDD sg13_lv_pmos w=0.3u l=1.82u ng=1" in lines
    assert "X1 VDD__label2xt0 shift_gate_2 str_out__label5xt1 VDD sg13_lv_pmos w=0.3u l=1.82u ng=1" in lines


def test_devices_off_the_stressed_inverter_keep_their_gates(cases):
    lines = shifted_lines((cases / "emulation_fingers.spice").read_text())
    for kept in ("X2 str_out str_in mid VSS sg13_lv_nmos", "X3 y str_in VDD VDD", "X4 str_out str_input VDD VDD",
                 "X5 str_in STRESS VDD VDD", "Rw0 str_in str_in__a_12_40t0 12.5", "C0 str_out VSS 0.41f"):
        assert any(line.startswith(kept) for line in lines), kept
    assert len(emulation.sources("\n".join(lines))) == 2


def test_the_reference_mpi_of_a_shared_subcircuit_stays_unshifted(cases):
    # design review R7: both halves are instances of one subcircuit
    text = emulation.shift_gate((cases / "emulation_halves.spice").read_text(), 40)
    lines = text.splitlines()
    assert emulation.sources(text) == ["vshift_1"]
    assert "xstress_xcore_xmpi str_out shift_gate_1 VDD VDD sg13_lv_pmos w='300n' l='1820n' ng='1' m='1'" in lines
    assert "xreference_xcore_xmpi ref_out ref_in VDD VDD sg13_lv_pmos w='300n' l='1820n' ng='1' m='1'" in lines

    # the subcircuit that both halves share is left as it was
    assert "+ X IN VDD VDD" in lines


def test_the_source_is_positive_towards_the_gate(cases):
    leaves = netlist.flatten(emulation.shift_gate((cases / "emulation_halves.spice").read_text(), 25), "nbti_sensor")
    source = next(leaf for leaf in leaves if leaf.path == "vshift_1")
    assert source.nets == ("shift_gate_1", "str_in") and source.model == "dc" and source.parameters == ("25m",)


def test_other_gate_and_output_nets_are_arguments(cases):
    text = emulation.shift_gate((cases / "emulation_halves.spice").read_text(), 40, gate="ref_in", output="ref_out")
    assert "xreference_xcore_xmpi ref_out shift_gate_1 VDD VDD sg13_lv_pmos w='300n' l='1820n' ng='1' m='1'" in text


def test_a_garbled_netlist_fails(cases):
    with pytest.raises(EmulationError, match="can't be read"):
        emulation.shift_gate((cases / "emulation_garbled.spice").read_text(), 40)


def test_a_netlist_without_str_in_fails(cases):
    text = (cases / "emulation_halves.spice").read_text().replace("str_in", "in_stressed")
    with pytest.raises(EmulationError, match="no sg13_lv_pmos in nbti_sensor has its gate on str_in"):
        emulation.shift_gate(text, 40)


def test_two_tops_without_a_name_fail(cases):
    text = (cases / "emulation_halves.spice").read_text() + ".subckt spare A\nR1 A 0 1k\n.ends\n"
    with pytest.raises(EmulationError, match="2 top subcircuits"):
        emulation.shift_gate(text, 40)


@pytest.mark.parametrize("net, name, expected", [
    ("str_out", "str_out", True),
    ("STR_OUT__label5xt1", "str_out", True),
    ("str_output", "str_out", False),
    ("str_out_2", "str_out", False),
])
def test_pieces_of_a_net(net, name, expected):
    assert emulation.on_net(net, name) is expected


def test_magic_rc_netlist_shifts_the_stressed_mpi_alone():
    # design review P1: Magic's own names, with every net split into NET__k pieces
    text = (FIXTURES / "magic_rc_excerpt.spice").read_text()
    lines = shifted_lines(text)
    assert emulation.sources("\n".join(lines)) == ["vshift_1"]
    assert "vshift_1 shift_gate_1 str_in__label7xt5 dc 40m" in lines
    shifted = [line for line in lines if "shift_gate_1" in line and not line.startswith("vshift")]
    assert [line.split()[0] for line in shifted] == ["X61"]
    for kept in ("X39 VDD__label0xt108 ref_in__label9xt5 ref_out__label10xt2", "X142 VDD__label0xt12",
                 "X167 str_in__label7xt0", "X118 xstress_xcore_mid__a_n426_15946t1 str_in__label7xt3"):
        assert any(line.startswith(kept) for line in lines), kept


def test_magic_rc_netlist_reference_mpi_has_its_source_first():
    # Magic wrote the reference Mpi with VDD as drain, so it is found only with the diffusions swapped
    text = emulation.shift_gate((FIXTURES / "magic_rc_excerpt.spice").read_text(), 40, gate="ref_in", output="ref_out")
    assert "X39 VDD__label0xt108 shift_gate_1 ref_out__label10xt2 VDD__label0xt31 sg13_lv_pmos" in text
    assert emulation.sources(text) == ["vshift_1"]
