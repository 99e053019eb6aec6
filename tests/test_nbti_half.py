import re

import pytest

from tabcell import params
from tabcell.blocks import nbti_sensor
from tabcell.params import ParameterError
from tabcell.primitives import inverter_pair


def edited(tmp_path, old, new):
    text = nbti_sensor.PARAMETERS.read_text()
    assert old in text
    path = tmp_path / "nbti_sensor.toml"
    path.write_text(text.replace(old, new))
    return path


def device_line(name):
    return re.search(rf"^{name} = .*$", nbti_sensor.PARAMETERS.read_text(), re.MULTILINE).group(0)


@pytest.fixture(scope="module")
def netlist(half_netlist):
    return half_netlist


def instances(netlist, subcircuit):
    """{instance: (terminals, model)} of one subcircuit in the Hdl21 layout of the netlist."""
    body = re.search(rf"^\.SUBCKT {subcircuit}\n(.*?)^\.ENDS", netlist, re.MULTILINE | re.DOTALL).group(1)
    found = {}
    for name, terminals, model in re.findall(r"^(x\w+)\n\+ ([^\n]*?) \n\+ (\w+)", body, re.MULTILINE):
        found[name] = (terminals.split(), model)
    return found


def test_committed_sizes_are_drawable():
    sizes = nbti_sensor.read()
    assert set(sizes["devices"]) == set(nbti_sensor.TRANSISTORS)


@pytest.mark.parametrize("old, new, message", [
    ("mpi = {width = ", "mpx = {width = ", "unknown"),
    ("mramp = {", "# mramp = {", "missing"),
    ("[logic]", "[gates]", r"\[logic\]"),
    ("c1_units = ", "c1_count = ", "c1_units"),
])
def test_malformed_sizes_are_refused(tmp_path, old, new, message):
    with pytest.raises(ParameterError, match=message):
        nbti_sensor.read(edited(tmp_path, old, new))


def test_finger_below_the_kit_minimum_is_refused(tmp_path):
    path = edited(tmp_path, device_line("mhold"), "mhold = {width = 0.29, length = 0.13, fingers = 1}")
    with pytest.raises(ParameterError, match="mhold.width"):
        nbti_sensor.read(path)


@pytest.mark.parametrize("fingers, good", [(1, True), (2, True), (4, True), (3, False), (0, False)])
def test_a_device_is_one_finger_or_an_even_count(tmp_path, fingers, good):
    path = edited(tmp_path, device_line("mhold"), f"mhold = {{width = 0.30, length = 0.13, fingers = {fingers}}}")
    if good:
        nbti_sensor.read(path)
    else:
        with pytest.raises(ParameterError, match="mhold.fingers"):
            nbti_sensor.read(path)


def test_the_replica_detector_repeats_the_finger_of_the_half_detector(tmp_path):
    mp1 = nbti_sensor.read()["devices"]["mp1"]
    longer = f"mp1r = {{width = {mp1['width']:.2f}, length = {mp1['length'] + 0.01:.2f}, fingers = {mp1['fingers']}}}"
    with pytest.raises(ParameterError, match="mp1r"):
        nbti_sensor.read(edited(tmp_path, device_line("mp1r"), longer))


def test_netlist_holds_every_device_once_with_prefixed_sizes(netlist):
    assert set(instances(netlist, "nbti_half_core")) == {f"x{name}" for name in nbti_sensor.CORE}
    assert set(instances(netlist, "nbti_replica")) == {f"x{name}" for name in nbti_sensor.REPLICA}
    for value in re.findall(r"\b[wl]='([^']*)'", netlist):
        assert re.fullmatch(r"[0-9.]+n", value), value
    units = nbti_sensor.read()["integrator"]["c1_units"]
    assert len(instances(netlist, "nbti_half")) == 4 + units


def test_half_holds_no_ideal_element(netlist):
    lines = [line for line in netlist.splitlines() if line and not line.startswith(("*", "+", "."))]
    assert lines and all(line.startswith("x") for line in lines)
    models = set(re.findall(r"^\+ (\w+) $", netlist, re.MULTILINE))
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "nbti_half_core", "nbti_replica",
                      "nbti_mux", "nbti_control", "nbti_nand2", "nbti_inverter"}


def test_the_detector_takes_the_pick_of_the_multiplexer_and_the_run_of_the_replica(netlist):
    # the charge of a pulse ends at the replica's crossing, or at the latest when TEST rises
    core = instances(netlist, "nbti_half_core")
    assert core["xmptest"][0][1] == "PICK" and core["xmntest"][0][1] == "PICK"
    assert core["xmprun"][0][1] == "RUN" and core["xmnrun"][0][1] == "RUN"
    mux = instances(netlist, "nbti_mux")
    assert mux["xnand_test"] == (["VDD", "VSS", "TEST", "MEAS", "PICK"], "nbti_nand2")
    half = instances(netlist, "nbti_half")
    mux_nets = dict(zip(nbti_sensor.MUX_PORTS, half["xmux"][0]))
    core_nets = dict(zip(nbti_sensor.CORE_PORTS, half["xcore"][0]))
    replica_nets = dict(zip(nbti_sensor.REPLICA_PORTS, half["xreplica"][0]))
    assert core_nets["PICK"] == mux_nets["PICK"]
    assert core_nets["RUN"] == replica_nets["RUN"] and core_nets["XR"] == replica_nets["XR"]


def test_inverter_pair_test_draws_the_sensor_inverter():
    sizes = nbti_sensor.read()["devices"]
    data = params.read(params.PARAMS_DIR / "inverter_pair_test.toml")
    pair = inverter_pair.parameters(data, nbti_sensor.read()["kit"])
    for device, name in (("pmos", "mpi"), ("nmos", "mni")):
        assert getattr(pair, f"{device}_width") == sizes[name]["width"]
        assert getattr(pair, f"{device}_length") == sizes[name]["length"]
        assert getattr(pair, f"{device}_fingers") == sizes[name]["fingers"]
    assert pair.order == ("AB" if sizes["mpi"]["fingers"] == 1 or sizes["mni"]["fingers"] == 1 else "ABBA")


def test_no_device_of_the_measured_path_rests_under_stress(netlist, tmp_path):
    # design review R1 and T2, on the half with its own control and replica
    from tabcell.benches import stress_bias

    verdict = stress_bias.check(netlist, "nbti_half", "tt", tmp_path)
    assert not verdict.failures, verdict.failures
    assert verdict.voltages["xcore.xmpi"] > 1.0
    assert {"xcore.xmp1", "xcore.xmprun", "xcore.xmhold", "xcore.xmsource", "xreplica.xmramp"} <= set(verdict.voltages)
