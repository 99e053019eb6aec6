import pytest

from tabcell.benches import stress_bias
from tabcell.benches.stress_bias import StressError
from tabcell.blocks import nbti_sensor
from tabcell.netlist import Leaf

STRESSED = ["xstress.xcore.xmpi"]
RESTING = ["xstress.xcore.xmp1", "xreference.xcore.xmpi"]
ALLOWED = {"xstress.xmux.": "driven by nMOS on the measured edge"}


def voltages(**values):
    found = {"xstress.xcore.xmpi": 1.2, "xstress.xcore.xmp1": 0.0, "xreference.xcore.xmpi": 0.0,
             "xstress.xmux.xnand_out.xmpa": 1.2}
    found.update({path.replace("__", "."): value for path, value in values.items()})
    return found


def test_a_resting_device_just_past_half_of_vdd_fails():
    at_limit = stress_bias.judge(voltages(xstress__xcore__xmp1=0.600), STRESSED, RESTING, ALLOWED)
    assert not at_limit.failures
    past = stress_bias.judge(voltages(xstress__xcore__xmp1=0.601), STRESSED, RESTING, ALLOWED)
    assert past.failures == ["xstress.xcore.xmp1 rests at 0.601 V above the limit of 0.60 V"]


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_the_worst_resting_device_is_named_in_either_order(first, second):
    values = voltages(xstress__xcore__xmp1=first, xreference__xcore__xmpi=second)
    backwards = dict(reversed(list(values.items())))
    expected = ("xstress.xcore.xmp1", first) if first > second else ("xreference.xcore.xmpi", second)
    for table in (values, backwards):
        assert stress_bias.judge(table, STRESSED, RESTING, ALLOWED).worst == expected


def test_a_stressed_mpi_without_stress_fails():
    verdict = stress_bias.judge(voltages(xstress__xcore__xmpi=0.2), STRESSED, RESTING, ALLOWED)
    assert verdict.failures == ["the stressed Mpi xstress.xcore.xmpi sees only 0.200 V"]


def test_a_pmos_in_no_set_fails():
    with pytest.raises(StressError, match="xstress.xcore.xmnew is in no set"):
        stress_bias.judge(voltages(xstress__xcore__xmnew=0.0), STRESSED, RESTING, ALLOWED)


def test_a_set_device_missing_from_the_netlist_fails():
    values = voltages()
    del values["xreference.xcore.xmpi"]
    with pytest.raises(StressError, match="lacks xreference.xcore.xmpi"):
        stress_bias.judge(values, STRESSED, RESTING, ALLOWED)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("xdut.str_in = 1.2\nxdut.str_out = abc\n", "line 2"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "line 1"),
    ("xdut.str_in 1.2\n", "line 1"),
])
def test_a_garbled_listing_fails(text, message):
    with pytest.raises(StressError, match=message):
        stress_bias.read_listing(text)


def test_a_listing_is_read_by_lower_case_node():
    assert stress_bias.read_listing("MEAS = 0.000000e+00\nxdut.str_in = 3.689467e-07\n") == {
        "meas": 0.0, "xdut.str_in": 3.689467e-07}


def test_a_run_that_writes_no_listing_fails(sensor_netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(stress_bias.spice, "run", lambda *arguments, **settings: {})
    with pytest.raises(StressError, match="wrote no op.txt"):
        stress_bias.check(sensor_netlist, "nbti_sensor", "tt", tmp_path)


def test_the_sensor_rests_in_stress_mode(sensor_netlist, tmp_path):
    verdict = stress_bias.check(sensor_netlist, "nbti_sensor", "tt", tmp_path)
    assert not verdict.failures, verdict.failures
    assert verdict.voltages["xstress.xcore.xmpi"] > 1.0

    # design review T2: the detector's pMOS on RUN and on PICK and msource rest in both halves
    for half in ("xstress", "xreference"):
        for device in ("xmprun", "xmptest", "xmsource"):
            path = f"{half}.xcore.{device}"
            assert verdict.classes[path] == "must rest" and verdict.voltages[path] < 0.1


@pytest.mark.parametrize("old, new, stressed", [
    # the reference's STRESS input on VSS instead of VDD stresses the reference Mpi
    ("xr VDD ref_in ref_out OUTREF", "xr VSS ref_in ref_out OUTREF", "xreference.xcore.xmpi"),
    # the gate of the detector's pMOS on RUN held at VSS, as an inverted replica output would hold it
    ("+ drive RUN VDD VDD", "+ drive VSS VDD VDD", "xstress.xcore.xmprun"),
])
def test_one_more_stressed_device_fails(sensor_netlist, tmp_path, old, new, stressed):
    assert old in sensor_netlist
    verdict = stress_bias.check(sensor_netlist.replace(old, new), "nbti_sensor", "tt", tmp_path)
    assert any(failure.startswith(stressed) for failure in verdict.failures), verdict.failures


def test_every_set_of_the_generator_names_pmos_devices():
    stressed, resting, allowed = nbti_sensor.stress_sets("nbti_sensor")
    assert stressed == ["xstress.xcore.xmpi"]
    assert {"xreference.xcore.xmpi", "xreference.xcore.xmswitch", "xreplica.xmramp"} <= set(resting)
    assert all(nbti_sensor.TRANSISTORS[path.rsplit(".x", 1)[1]][0] == "pmos"
               for path in resting if ".xcore." in path or path.startswith("xreplica."))
    assert set(allowed) == {"xstress.xcore.xmpm", "xreference.xcore.xmpm", "xstress.xcore.xmpmeas",
                            "xreference.xcore.xmpmeas", "xstress.xmux.", "xreference.xmux.", "xstress.xcore.xmswitch",
                            "xcontrol.xinverter_meas.", "xreplica.xmhigh", "xreplica.xmpmeasr"}
    assert {"xstress.xcore.xmhold", "xreference.xcore.xmsource", "xreplica.xmp1r"} <= set(resting)
    assert "xstress.xcore.xmswitch" not in resting
    with pytest.raises(Exception, match="nbti_other"):
        nbti_sensor.stress_sets("nbti_other")


def leaf(path, nets, model=stress_bias.PMOS):
    return Leaf(path, model, tuple(nets.split()), ())


SCHEMATIC = [leaf("xstress.xcore.xmp1", "xstress.xcore.y str_out VDD VDD"),
             leaf("xbias.xmdecouple", "VDD vcasc VDD VDD"),
             leaf("xstress.xcore.xmn1", "n1 str_out y VSS", "sg13_lv_nmos")]


def test_fingers_in_either_order_and_on_rc_pieces_are_one_device():
    fingers = [leaf("X1", "xstress_xcore_y str_out VDD VDD"), leaf("X2", "VDD__label0xt3 str_out__label8xt1 xstress_xcore_y VDD")]
    assert stress_bias.schematic_devices(fingers, SCHEMATIC) == {"X1": ["xstress.xcore.xmp1"], "X2": ["xstress.xcore.xmp1"]}


def test_a_finger_of_no_schematic_device_fails():
    with pytest.raises(StressError, match="X3 on xstress_xcore_y str_in VDD matches no device"):
        stress_bias.schematic_devices([leaf("X3", "xstress_xcore_y str_in VDD VDD")], SCHEMATIC)


def test_a_dummy_is_left_out_but_a_gate_capacitor_is_kept():
    fingers = [leaf("X4", "VDD str_out VDD VDD"), leaf("X5", "VDD vcasc VDD VDD"), leaf("X6", "VSS VSS VSS VSS")]
    assert stress_bias.schematic_devices(fingers, SCHEMATIC) == {"X5": ["xbias.xmdecouple"]}


def test_an_extraction_without_pmos_fails():
    with pytest.raises(StressError, match="no pMOS that carries current"):
        stress_bias.schematic_devices([leaf("X7", "n1 str_out y VSS", "sg13_lv_nmos")], SCHEMATIC)


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_a_device_takes_its_most_stressed_finger(first, second):
    devices = {"X1": ["xstress.xcore.xmp1"], "X2": ["xstress.xcore.xmp1"]}
    assert stress_bias.by_device({"X1": first, "X2": second}, devices) == {"xstress.xcore.xmp1": 0.5}
