import re

import pytest

from conftest import ROOT
from tabcell import emulation, netlist as netlists, sizing, spice
from tabcell.blocks import nbti_sensor

KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


@pytest.fixture(scope="module")
def leaves(sensor_netlist):
    return {leaf.path: leaf for leaf in netlists.flatten(sensor_netlist, "nbti_sensor")}


def test_ports_are_those_of_the_specification(sensor_netlist):
    ports = netlists.subcircuits(sensor_netlist)["nbti_sensor"][0]
    assert ports == ("VDD", "VSS", "MEAS", "TEST", "STRESS", "OUTSTR", "OUTREF")
    assert nbti_sensor.SENSOR_PORTS == ports


def test_the_stressed_inverter_sits_on_str_in_and_str_out(leaves):
    mpi, mni = leaves["xstress.xcore.xmpi"], leaves["xstress.xcore.xmni"]
    assert mpi.nets == ("str_out", "str_in", "VDD", "VDD")
    assert mni.nets[:2] == ("str_out", "str_in")
    assert leaves["xreference.xcore.xmpi"].nets == ("ref_out", "ref_in", "VDD", "VDD")


def test_the_reference_multiplexer_holds_stress_at_vdd(leaves):
    # the NAND2 that picks STRESS while MEAS is low
    assert leaves["xstress.xmux.xnand_stress.xmpa"].nets[1] == "STRESS"
    assert leaves["xreference.xmux.xnand_stress.xmpa"].nets[1] == "VDD"
    assert leaves["xstress.xmux.xnand_out.xmna"].nets[0] == "str_in"
    assert leaves["xreference.xmux.xnand_out.xmna"].nets[0] == "ref_in"


def test_one_control_one_replica_and_a_c1_for_each_half(sensor_netlist, leaves):
    top = netlists.subcircuits(sensor_netlist)["nbti_sensor"][1]
    assert sorted((instance.name, instance.model) for instance in top) == [
        ("xcontrol", "nbti_control"), ("xreference", "nbti_side"), ("xreplica", "nbti_replica"), ("xstress", "nbti_side")]
    units = nbti_sensor.read()["integrator"]["c1_units"]
    for half, output in (("xstress", "OUTSTR"), ("xreference", "OUTREF")):
        c1 = [leaf for path, leaf in leaves.items() if path.startswith(f"{half}.xc1_")]
        assert len(c1) == units and all(leaf.model == "cap_cmim" and leaf.nets == (output, "VSS") for leaf in c1)
    assert len([path for path in leaves if path.endswith(".xmramp")]) == 1


def test_only_the_reference_half_starts_and_resets_the_replica(leaves):
    assert leaves["xreference.xcore.xmswitch"].nets[:3] == ("ramp", "ref_in", "VDD")
    assert leaves["xreplica.xmramp"].nets[2] == "ramp"
    assert leaves["xreference.xcore.xmreset"].nets[:2] == ("xr", "ref_in")
    assert leaves["xstress.xcore.xmswitch"].nets[:3] == ("VDD", "str_in", "VDD")
    assert leaves["xstress.xcore.xmreset"].nets[:2] == ("VSS", "str_in")


def test_the_sensor_holds_only_kit_devices_and_no_multiplied_subcircuit(sensor_netlist, leaves):
    assert {leaf.model for leaf in leaves.values()} <= KIT_MODELS
    assert all(path.rsplit(".", 1)[-1].startswith("x") for path in leaves)
    own = set(netlists.subcircuits(sensor_netlist))
    for cell, (_, instances) in netlists.subcircuits(sensor_netlist).items():
        for instance in instances:
            if instance.model in own:
                assert not any(word.lower().startswith("m=") for word in instance.parameters), (cell, instance)


def test_the_generated_sensor_shifts_only_the_stressed_mpi(sensor_netlist):
    text = emulation.shift_gate(sensor_netlist, 40)
    assert emulation.sources(text) == ["vshift_1"]
    lines = text.splitlines()
    assert "vshift_1 shift_gate_1 str_in dc 40m" in lines
    assert any(line.startswith("xstress_xcore_xmpi str_out shift_gate_1 VDD VDD ") for line in lines)
    assert any(line.startswith("xreference_xcore_xmpi ref_out ref_in VDD VDD ") for line in lines)


def half_gain_at(corner):
    """The half's gain from the seven-pulse transient of the sizing report, in mV/mV."""
    text = (ROOT / "doc" / "nbti_half_sizing.rst").read_text()
    section = text.split("\nGain\n----\n", 1)[1]
    match = re.search(rf"^   \* - {corner}\n     - [\d.]+\n     - ([\d.]+)$", section, re.MULTILINE)
    assert match, f"the sizing report has no gain at {corner}"
    return float(match.group(1))


def test_smoke_transient_of_the_whole_sensor_against_the_half(sensor_netlist, tmp_path):
    # The shared return bias moves with the pulses of both halves, which the half's bench does not
    # show, so the first transient of the sensor is held to the half's report within a factor of 2.
    vdiff = {}
    for shift in (0, 40):
        folder = tmp_path / f"{shift}mV"
        folder.mkdir()
        (folder / "cells.spice").write_text(emulation.shift_gate(sensor_netlist, shift))
        body = f"""Vdd vdd 0 {{vdd}}
{sizing.sources()}
xdut vdd 0 meas test stress outstr outref nbti_sensor
Cstr outstr 0 {sizing.LOAD_FF}f
Cref outref 0 {sizing.LOAD_FF}f
.tran 5p {sizing.END_NS + 3}n
.meas tran vdiff find par('v(outref) - v(outstr)') at={sizing.END_NS + 2}n
"""
        vdiff[shift] = spice.run(body, folder, netlists=[folder / "cells.spice"], **sizing._corner("tt"))["vdiff"] * 1e3
    change, predicted = vdiff[40] - vdiff[0], half_gain_at("tt") * 40
    print(f"Vdiff at 40 mV less at 0 mV: {change:.2f} mV, the half's report {predicted:.2f} mV")
    assert change > 0
    assert predicted / 2 < change < predicted * 2, (change, predicted)


def test_the_half_gain_reader_fails_on_an_unknown_corner():
    with pytest.raises(AssertionError, match="nocorner"):
        half_gain_at("nocorner")
