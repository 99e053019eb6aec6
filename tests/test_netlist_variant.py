import importlib.util

import pytest

from conftest import ROOT
from tabcell import netlist

spec = importlib.util.spec_from_file_location("netlist_variant", ROOT / "tools" / "netlist_variant.py")
variant = importlib.util.module_from_spec(spec)
spec.loader.exec_module(variant)


def leaves(text):
    return {leaf.path: leaf for leaf in netlist.flatten(text, "nbti_sensor")}


def test_the_hold_gate_drives_mhold_of_both_halves(sensor_netlist):
    found = leaves(variant.changed(sensor_netlist, "hold_gate=600"))
    for half in ("xstress", "xreference"):
        assert found[f"{half}.xcore.xmhold"].nets[1] == "hold"
    assert found["xnand_hold.xmpa"].nets[:3] == ("hold", "tie", "VDD")


def test_the_split_bias_feeds_the_resistor_from_vdd_and_sinks_vcasc_on_the_return(sensor_netlist):
    found = leaves(variant.changed(sensor_netlist, "split_bias=16"))
    assert found["xbias.xmbias"].nets[2] == "VDD"
    assert found["xbias.xmsink"].nets[:3] == ("vcasc", "ret", "VSS")


def test_a_finger_count_keeps_the_finger_width(sensor_netlist):
    text = variant.changed(sensor_netlist, "mcasc.fingers=10")
    assert "w='4600n' l='860n' ng='10'" in text


@pytest.mark.parametrize("change", ["bogus=3", "tie_driver", "nodevice.width=300", "mpi.colour=2"])
def test_a_change_that_does_not_apply_fails(sensor_netlist, change):
    with pytest.raises(variant.VariantError):
        variant.changed(sensor_netlist, change)
