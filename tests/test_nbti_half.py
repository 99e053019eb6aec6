import re
import subprocess

import pytest

from conftest import ROOT
from tabcell import params
from tabcell.blocks import nbti_sensor
from tabcell.params import ParameterError
from tabcell.primitives import inverter_pair

HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


def edited(tmp_path, old, new):
    text = nbti_sensor.PARAMETERS.read_text()
    assert old in text
    path = tmp_path / "nbti_sensor.toml"
    path.write_text(text.replace(old, new))
    return path


def device_line(name):
    return re.search(rf"^{name} = .*$", nbti_sensor.PARAMETERS.read_text(), re.MULTILINE).group(0)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    output = tmp_path_factory.mktemp("half") / "nbti_half.spice"
    subprocess.run([str(HDL21_PYTHON), "-m", "tabcell.blocks.nbti_sensor", str(output)], check=True, cwd=ROOT)
    return output.read_text()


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
    ("mkick = {", "# mkick = {", "missing"),
    ("[r1]", "[resistor]", r"\[r1\]"),
    ("[logic]", "[gates]", r"\[logic\]"),
    ("c1_units = ", "c1_count = ", "c1_units"),
])
def test_malformed_sizes_are_refused(tmp_path, old, new, message):
    with pytest.raises(ParameterError, match=message):
        nbti_sensor.read(edited(tmp_path, old, new))


def test_finger_below_the_kit_minimum_is_refused(tmp_path):
    path = edited(tmp_path, device_line("mtie"), "mtie = {width = 0.29, length = 0.13, fingers = 1}")
    with pytest.raises(ParameterError, match="mtie.width"):
        nbti_sensor.read(path)


@pytest.mark.parametrize("fingers, good", [(1, True), (2, True), (4, True), (3, False), (0, False)])
def test_a_device_is_one_finger_or_an_even_count(tmp_path, fingers, good):
    path = edited(tmp_path, device_line("mtie"), f"mtie = {{width = 0.30, length = 0.13, fingers = {fingers}}}")
    if good:
        nbti_sensor.read(path)
    else:
        with pytest.raises(ParameterError, match="mtie.fingers"):
            nbti_sensor.read(path)


def test_mirror_output_repeats_the_input_finger(tmp_path):
    mp2 = nbti_sensor.read()["devices"]["mp2"]
    wider = f"mp3 = {{width = {mp2['width'] + 0.01:.2f}, length = {mp2['length']:.2f}, fingers = {mp2['fingers']}}}"
    with pytest.raises(ParameterError, match="mp3"):
        nbti_sensor.read(edited(tmp_path, device_line("mp3"), wider))
    if mp2["fingers"] > 1:
        fewer = f"mp3 = {{width = {mp2['width']:.2f}, length = {mp2['length']:.2f}, fingers = 1}}"
        with pytest.raises(ParameterError, match="mp3"):
            nbti_sensor.read(edited(tmp_path, device_line("mp3"), fewer))


def test_netlist_holds_every_device_once_with_prefixed_sizes(netlist):
    core = instances(netlist, "nbti_half_core")
    assert set(core) == {f"x{name}" for name in nbti_sensor.CORE} | {"xr1"}
    bias = {name[1:].split("_")[0] for name in instances(netlist, "nbti_bias")}
    assert set(nbti_sensor.BIAS) <= bias <= set(nbti_sensor.BIAS) | set(nbti_sensor.RESISTORS)
    for value in re.findall(r"\b[wl]='([^']*)'", netlist):
        assert re.fullmatch(r"[0-9.]+n", value), value
    units = nbti_sensor.read()["integrator"]["c1_units"]
    assert len(instances(netlist, "nbti_half")) == 4 + units


def test_half_holds_no_ideal_element(netlist):
    lines = [line for line in netlist.splitlines() if line and not line.startswith(("*", "+", "."))]
    assert lines and all(line.startswith("x") for line in lines)
    models = set(re.findall(r"^\+ (\w+) $", netlist, re.MULTILINE))
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "nbti_half_core", "nbti_bias",
                      "nbti_mux", "nbti_control", "nbti_nand2", "nbti_inverter"}


def test_tie_gate_is_the_nand_of_test_and_meas(netlist):
    # design review T2: a TEST inverter would hold mtie's gate at 0 V for the whole stress time
    core = instances(netlist, "nbti_half_core")
    assert core["xmtie"][0][1] == "TIE"
    control = instances(netlist, "nbti_control")
    assert control["xnand_tie"] == (["VDD", "VSS", "TEST", "MEAS", "TIE"], "nbti_nand2")
    half = instances(netlist, "nbti_half")
    control_nets = dict(zip(nbti_sensor.CONTROL_PORTS, half["xcontrol"][0]))
    core_nets = dict(zip(nbti_sensor.CORE_PORTS, half["xcore"][0]))
    assert core_nets["TIE"] == control_nets["TIE"]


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
    # design review R1 and T2: with MEAS low and STRESS low, only the allowed pMOS devices may see
    # more than half of VDD between gate and source
    from tabcell import netlist as netlists, spice

    (tmp_path / "half.spice").write_text(netlist)
    body = """
Vdd vdd 0 {vdd}
Vmeas meas 0 0
Vtest test 0 {vdd}
Vstress stress 0 0
xhalf vdd 0 meas test stress out nbti_half
.control
op
print all
.endc
"""
    spice.run(body, tmp_path, netlists=[tmp_path / "half.spice"])
    voltages = {"VDD": 1.2, "VSS": 0.0}
    for line in (tmp_path / "run.out").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            voltages[words[0].removeprefix("xhalf.").removeprefix("v(").removesuffix(")")] = float(words[2])
    checked = {}
    for path, model, nets in netlists.flatten(netlist, "nbti_half"):
        if model != "sg13_lv_pmos":
            continue
        level = {net: voltages[net.lower()] if net.lower() in voltages else voltages[net] for net in nets}
        drain, gate, source = (level[net] for net in nets[:3])
        checked[path] = max(drain, source) - gate
    assert checked
    allowed = [prefix for prefix in nbti_sensor.STRESS_ALLOWED]
    assert any(value > 0.6 for path, value in checked.items() if path == "xcore.xmpi")
    stressed = {path: round(value, 3) for path, value in checked.items()
                if value > 0.6 and not any(path == prefix or (prefix.endswith(".") and path.startswith(prefix))
                                           for prefix in allowed)}
    assert not stressed, stressed
    assert {"xcore.xmtie", "xcore.xmcasc", "xcore.xmhold", "xcore.xmp3", "xcore.xmp2"} <= set(checked)
