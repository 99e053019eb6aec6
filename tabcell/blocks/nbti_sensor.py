import argparse
from pathlib import Path

from tabcell import kits, params
from tabcell.params import ParameterError
from tabcell.primitives.mos_row import check_device

PARAMETERS = params.PARAMS_DIR / "nbti_sensor.toml"

# devices of one half, with their type and role
CORE = {
    "mpi": ("pmos", "inverter under test, the aged device of the stressed half"),
    "mni": ("nmos", "inverter under test"),
    "mpm": ("pmos", "MEAS gate, holds the inverter output high in stress mode"),
    "mnm": ("nmos", "MEAS gate, in series with mni"),
    "mp1": ("pmos", "detector, long so that its gate is the drawn capacitance of node x"),
    "mn1": ("nmos", "detector, pulls DRIVE low once node x has crossed its threshold"),
    "mprun": ("pmos", "detector, pulls DRIVE high once the replica has crossed its threshold"),
    "mnrun": ("nmos", "detector, in the stack under mn1, off once the replica has crossed"),
    "mptest": ("pmos", "detector, pulls DRIVE high while TEST is high"),
    "mntest": ("nmos", "detector, in the stack under mnrun, on while TEST is low"),
    "mpmeas": ("pmos", "detector, holds DRIVE high in stress mode"),
    "mnmeas": ("nmos", "detector, at the foot of the stack"),
    "mhold": ("pmos", "joins the source of msource to VDD while TEST is low"),
    "msource": ("pmos", "charges C1 while DRIVE is low"),
    "mndisch": ("nmos", "resets C1 while MEAS is low, its source on LIFT"),
    "mswitch": ("pmos", "starts the replica ramp; in the stressed half its drain is on VDD and it only loads IN alike"),
    "mreset": ("nmos", "discharges the replica node while IN is high; in the stressed half its drain is on VSS"),
    "mresetm": ("nmos", "MEAS gate, in series with mreset"),
}

# devices of the replica ramp, which the two halves share
REPLICA = {
    "mramp": ("pmos", "current source that charges the replica node while mswitch of the reference half is on"),
    "mhigh": ("pmos", "holds the replica node high in stress mode"),
    "mp1r": ("pmos", "detector of the replica node, the finger of mp1"),
    "mpmeasr": ("pmos", "detector, holds RUN high in stress mode"),
    "mn1r": ("nmos", "detector, pulls RUN low once the replica node has crossed its threshold"),
    "mnmeasr": ("nmos", "detector, at the foot of the stack"),
}

TRANSISTORS = {**CORE, **REPLICA}

# drain, gate and source of every transistor, by the nets of its subcircuit; the body is
# VDD for pMOS and VSS for nMOS. While MEAS is high, LIFT is at VDD and the gate of mndisch
# at VSS, so mndisch leaks into OUT only as much as the output below LIFT allows.
NETS = {
    "mpi": ("X", "IN", "VDD"), "mpm": ("X", "MEAS", "VDD"), "mni": ("X", "IN", "mid"), "mnm": ("mid", "MEAS", "VSS"),
    "mp1": ("drive", "X", "VDD"), "mn1": ("drive", "X", "stack1"),
    "mprun": ("drive", "RUN", "VDD"), "mnrun": ("stack1", "RUN", "stack2"),
    "mptest": ("drive", "PICK", "VDD"), "mntest": ("stack2", "PICK", "stack3"),
    "mpmeas": ("drive", "MEAS", "VDD"), "mnmeas": ("stack3", "MEAS", "VSS"),
    "mhold": ("top", "TEST", "VDD"), "msource": ("OUT", "drive", "top"), "mndisch": ("OUT", "MEASB", "LIFT"),
    "mswitch": ("RAMP", "IN", "VDD"),
    "mramp": ("XR", "MEASB", "RAMP"), "mhigh": ("XR", "MEAS", "VDD"),
    "mreset": ("XR", "IN", "low"), "mresetm": ("low", "MEAS", "VSS"),
    "mp1r": ("RUN", "XR", "VDD"), "mpmeasr": ("RUN", "MEAS", "VDD"),
    "mn1r": ("RUN", "XR", "foot"), "mnmeasr": ("foot", "MEAS", "VSS"),
}
RAILS = {"pmos": "VDD", "nmos": "VSS"}

# the transistors of the logic gates, with the same drain, gate and source
NAND = {"mpa": ("pmos", "Y", "A", "VDD"), "mpb": ("pmos", "Y", "B", "VDD"),
        "mna": ("nmos", "Y", "A", "stack"), "mnb": ("nmos", "stack", "B", "VSS")}
INVERTER = {"mp": ("pmos", "Y", "A", "VDD"), "mn": ("nmos", "Y", "A", "VSS")}

# the gates of the input multiplexer and of the shared control: (instance, gate, A, B, Y)
MUX_GATES = (("nand_test", NAND, "TEST", "MEAS", "PICK"), ("nand_stress", NAND, "STRESS", "MEASB", "pick_stress"),
             ("nand_out", NAND, "PICK", "pick_stress", "IN"))
CONTROL_GATES = (("inverter_meas", INVERTER, "MEAS", None, "MEASB"), ("inverter_lift", INVERTER, "MEASB", None, "LIFT"))

# pMOS devices of one core and of the replica that the charge passes through or that set it.
# NBTI in any of them would move the reading, so they must rest in stress mode (design review
# R1 and T2), as must the reference Mpi.
CORE_PATH = ("xmp1", "xmprun", "xmptest", "xmhold", "xmsource")
SHARED_PATH = ("xreplica.xmramp", "xreplica.xmp1r", "xcontrol.xinverter_lift.xmp")

# pMOS devices that may rest under stress, by path or path prefix, each with the reason
SIDE_STRESS_ALLOWED = {
    "xcore.xmpm": "holds x high in stress mode and is off while a measurement runs",
    "xcore.xmpmeas": "holds DRIVE high in stress mode and is off while a measurement runs",
    "xmux.": "the measured falling edge of the multiplexer's output is driven by its nMOS devices",
}
SHARED_STRESS_ALLOWED = {
    "xcontrol.xinverter_meas.": "the MEAS inverter switches only when a measurement starts or ends",
    "xreplica.xmhigh": "holds the replica node high in stress mode and is off while a measurement runs",
    "xreplica.xmpmeasr": "holds RUN high in stress mode and is off while a measurement runs",
}

# mswitch of the reference half starts the replica ramp and must rest like the reference Mpi;
# that of the stressed half shares the stressed input and only loads it
INPUT_PATH = ("xmpi", "xmswitch")
STRESSED_INPUT_ALLOWED = {"xcore.xmswitch": "has its drain on VDD in the stressed half, so it only loads IN and carries no charge"}

# the prefix of each half in the flat netlist of each cell, and whether that half is stressed
SIDES = {"nbti_half": {"": True}, "nbti_sensor": {"xstress.": True, "xreference.": False}}

LOGIC = ("pmos", "nmos")
DEVICE_FIELDS = {"width": float, "length": float, "fingers": int}
INTEGRATOR_FIELDS = {"c1_unit": float, "c1_units": int}

# pairs drawn by one matched primitive, which share their finger
MIRRORS = (("mp1", "mp1r"),)

CORE_PORTS = ("VDD", "VSS", "IN", "X", "MEAS", "MEASB", "LIFT", "TEST", "PICK", "RUN", "RAMP", "XR", "OUT")
MUX_PORTS = ("VDD", "VSS", "MEAS", "MEASB", "TEST", "STRESS", "PICK", "IN")
CONTROL_PORTS = ("VDD", "VSS", "MEAS", "MEASB", "LIFT")
REPLICA_PORTS = ("VDD", "VSS", "MEAS", "MEASB", "RAMP", "XR", "RUN")
HALF_PORTS = ("VDD", "VSS", "MEAS", "TEST", "STRESS", "OUT")
SIDE_PORTS = ("VDD", "VSS", "MEAS", "MEASB", "LIFT", "TEST", "RUN", "RAMP", "XR", "STRESS", "IN", "X", "OUT")
SENSOR_PORTS = ("VDD", "VSS", "MEAS", "TEST", "STRESS", "OUTSTR", "OUTREF")
CELLS = ("nbti_sensor", "nbti_half")


def read(path=PARAMETERS):
    """Sizes of one half, of its logic and of the replica, checked against what the primitives can draw."""
    data = params.read(path)
    kit = kits.load(data["kit"])
    if "devices" not in data:
        raise ParameterError(f"{path} has no [devices] table")
    unknown = sorted(set(data["devices"]) - set(TRANSISTORS))
    missing = sorted(set(TRANSISTORS) - set(data["devices"]))
    if unknown or missing:
        raise ParameterError(f"[devices] of {path}: unknown {unknown}, missing {missing}")
    sizes = {"kit": kit, "devices": {}, "logic": {}}
    for name in TRANSISTORS:
        values = params.section(data["devices"], name, DEVICE_FIELDS, source=f"[devices] of {path}")
        check_device(kit, values["width"], values["length"], f"{name}.width", f"{name}.length")

        # each device is one side of a matched pair: whole in the order A B, or halved in A B B A
        if values["fingers"] != 1 and (values["fingers"] < 2 or values["fingers"] % 2):
            raise ParameterError(f"{name}.fingers = {values['fingers']} must be 1 or even")
        sizes["devices"][name] = values
    for first, second in MIRRORS:
        one, other = sizes["devices"][first], sizes["devices"][second]
        if (one["width"], one["length"]) != (other["width"], other["length"]) or other["fingers"] % one["fingers"]:
            raise ParameterError(f"{second} must repeat the finger of {first} a whole number of times")
    if "logic" not in data:
        raise ParameterError(f"{path} has no [logic] table")
    for name in LOGIC:
        values = params.section(data["logic"], name, DEVICE_FIELDS, source=f"[logic] of {path}")
        check_device(kit, values["width"], values["length"], f"logic.{name}.width", f"logic.{name}.length")
        if values["fingers"] < 1:
            raise ParameterError(f"logic.{name}.fingers = {values['fingers']} must be at least 1")
        sizes["logic"][name] = values
    sizes["integrator"] = params.section(data, "integrator", INTEGRATOR_FIELDS)
    if sizes["integrator"]["c1_unit"] < kit.cmim_min_side() - 1e-9:
        raise ParameterError(f"integrator.c1_unit = {sizes['integrator']['c1_unit']} um is below the cmim minimum")
    if sizes["integrator"]["c1_units"] < 1:
        raise ParameterError("integrator.c1_units must be at least 1")
    return sizes


def _mos(devices, size, kind):
    from hdl21.prefix import n

    values = devices["mos_params"](w=round(size["width"] * size["fingers"] * 1000) * n,
                                   l=round(size["length"] * 1000) * n, ng=size["fingers"])
    return devices[kind](values)


def _add(module, devices, sizes, device, net):
    """One transistor of `sizes`, wired by its row of NETS to the nets `net` of `module`."""
    kind = TRANSISTORS[device][0]
    drain, gate, source = NETS[device]
    module.add(_mos(devices, sizes["devices"][device], kind)(d=net[drain], g=net[gate], s=net[source], b=net[RAILS[kind]]),
               name=device)


def _module(name, ports, signals=()):
    import hdl21 as h

    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in ports}
    nets.update({signal: module.add(h.Signal(name=signal)) for signal in signals})
    return module, nets


def core_module(sizes, name="nbti_half_core"):
    """One half without C1: the gated inverter, the detector that drives msource, and the output stage."""
    devices = sizes["kit"].hdl21_devices()
    module, net = _module(name, CORE_PORTS, ("mid", "stack1", "stack2", "stack3", "drive", "top", "low"))
    for device in CORE:
        _add(module, devices, sizes, device, net)
    return module


def replica_module(sizes, name="nbti_replica"):
    """The replica ramp that both halves share: a current source of the inverter's kind that charges XR
    while mswitch of the reference half is on, and a detector like that of the halves, whose output RUN
    ends the charge of both halves. mreset of the reference half discharges XR between the pulses."""
    devices = sizes["kit"].hdl21_devices()
    module, net = _module(name, REPLICA_PORTS, ("foot",))
    for device in REPLICA:
        _add(module, devices, sizes, device, net)
    return module


def nand_module(sizes, name="nbti_nand2"):
    """A NAND2 of A and B from the logic sizes; B is the input next to VSS."""
    return _gate(sizes, NAND, name, ("VDD", "VSS", "A", "B", "Y"), ("stack",))


def inverter_module(sizes, name="nbti_inverter"):
    return _gate(sizes, INVERTER, name, ("VDD", "VSS", "A", "Y"))


def _gate(sizes, transistors, name, ports, signals=()):
    devices = sizes["kit"].hdl21_devices()
    module, net = _module(name, ports, signals)
    for device, (kind, drain, gate, source) in transistors.items():
        values = _mos(devices, sizes["logic"][kind], kind)
        module.add(values(d=net[drain], g=net[gate], s=net[source], b=net[RAILS[kind]]), name=device)
    return module


def mux_module(sizes, nand, name="nbti_mux"):
    """The NAND-NAND input multiplexer of one half: TEST while MEAS is high, STRESS while it is low."""
    module, net = _module(name, MUX_PORTS, ("pick_stress",))
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    for instance, _, first, second, output in MUX_GATES:
        module.add(nand(**supply, A=net[first], B=net[second], Y=net[output]), name=instance)
    return module


def control_module(sizes, inverter, name="nbti_control"):
    """The shared MEAS and LIFT inverters."""
    module, net = _module(name, CONTROL_PORTS)
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    for instance, _, first, _, output in CONTROL_GATES:
        module.add(inverter(**supply, A=net[first], Y=net[output]), name=instance)
    return module


def c1_units(sizes, module, top, bottom):
    """C1 as separate cap_cmim units between `top` and `bottom` of `module`."""
    from hdl21.prefix import n

    devices = sizes["kit"].hdl21_devices()
    side = round(sizes["integrator"]["c1_unit"] * 1000) * n
    for index in range(sizes["integrator"]["c1_units"]):
        module.add(devices["cmim"](devices["cap_params"](w=side, l=side))(p=top, n=bottom), name=f"c1_{index + 1}")


def _cells(sizes):
    nand, inverter = nand_module(sizes), inverter_module(sizes)
    return (core_module(sizes), mux_module(sizes, nand), control_module(sizes, inverter), replica_module(sizes))


def half_module(sizes, name="nbti_half"):
    """The stressed half standing alone: its core, input multiplexer and C1, with a control and a replica of its own."""
    core, mux, control, replica = _cells(sizes)
    module, net = _module(name, HALF_PORTS, ("str_in", "str_out", "pick", "measb", "lift", "run", "ramp", "xr"))
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    module.add(control(**supply, MEAS=net["MEAS"], MEASB=net["measb"], LIFT=net["lift"]), name="control")
    module.add(replica(**supply, MEAS=net["MEAS"], MEASB=net["measb"], RAMP=net["ramp"], XR=net["xr"], RUN=net["run"]),
               name="replica")
    module.add(mux(**supply, MEAS=net["MEAS"], MEASB=net["measb"], TEST=net["TEST"], STRESS=net["STRESS"],
                   PICK=net["pick"], IN=net["str_in"]), name="mux")
    module.add(core(**supply, IN=net["str_in"], X=net["str_out"], MEAS=net["MEAS"], MEASB=net["measb"], LIFT=net["lift"],
                    TEST=net["TEST"], PICK=net["pick"], RUN=net["run"], RAMP=net["ramp"], XR=net["xr"], OUT=net["OUT"]),
               name="core")
    c1_units(sizes, module, net["OUT"], net["VSS"])
    return module


def side_module(sizes, core, mux, name="nbti_side"):
    """One half of the sensor: its input multiplexer, its core and its C1."""
    module, net = _module(name, SIDE_PORTS, ("pick",))
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    module.add(mux(**supply, MEAS=net["MEAS"], MEASB=net["MEASB"], TEST=net["TEST"], STRESS=net["STRESS"],
                   PICK=net["pick"], IN=net["IN"]), name="mux")
    module.add(core(**supply, IN=net["IN"], X=net["X"], MEAS=net["MEAS"], MEASB=net["MEASB"], LIFT=net["LIFT"],
                    TEST=net["TEST"], PICK=net["pick"], RUN=net["RUN"], RAMP=net["RAMP"], XR=net["XR"], OUT=net["OUT"]),
               name="core")
    c1_units(sizes, module, net["OUT"], net["VSS"])
    return module


def sensor_module(sizes, name="nbti_sensor"):
    """The stressed and the reference half, with one control and one replica ramp for both.

    Both halves are instances of one subcircuit. The reference half's STRESS input is tied to VDD,
    so its inverter input stays high and its Mpi rests in stress mode. Its mswitch and mreset start
    and reset the replica ramp; those of the stressed half have their drains on the rails, so that
    both inputs carry the same load.
    """
    core, mux, control, replica = _cells(sizes)
    side = side_module(sizes, core, mux)
    module, net = _module(name, SENSOR_PORTS, ("str_in", "str_out", "ref_in", "ref_out", "measb", "lift", "run", "ramp",
                                               "xr"))
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    shared = dict(supply, MEAS=net["MEAS"], MEASB=net["measb"], LIFT=net["lift"], TEST=net["TEST"], RUN=net["run"])
    module.add(control(**supply, MEAS=net["MEAS"], MEASB=net["measb"], LIFT=net["lift"]), name="control")
    module.add(replica(**supply, MEAS=net["MEAS"], MEASB=net["measb"], RAMP=net["ramp"], XR=net["xr"], RUN=net["run"]),
               name="replica")
    module.add(side(**shared, RAMP=net["VDD"], XR=net["VSS"], STRESS=net["STRESS"], IN=net["str_in"], X=net["str_out"], OUT=net["OUTSTR"]),
               name="stress")
    module.add(side(**shared, RAMP=net["ramp"], XR=net["xr"], STRESS=net["VDD"], IN=net["ref_in"], X=net["ref_out"], OUT=net["OUTREF"]),
               name="reference")
    return module


def stress_sets(cell):
    """The stressed Mpi, the pMOS devices that must rest in stress mode, and those that may be stressed
    with the reason, by their paths in the flattened netlist of `cell`."""
    if cell not in SIDES:
        raise ParameterError(f"{cell} is not one of {', '.join(SIDES)}")
    stressed, resting, allowed = [], list(SHARED_PATH), dict(SHARED_STRESS_ALLOWED)
    for prefix, aged in SIDES[cell].items():
        if aged:
            stressed.append(f"{prefix}xcore.xmpi")
            allowed.update({prefix + path: reason for path, reason in STRESSED_INPUT_ALLOWED.items()})
        else:
            resting += [f"{prefix}xcore.{device}" for device in INPUT_PATH]
        resting += [f"{prefix}xcore.{device}" for device in CORE_PATH]
        allowed.update({prefix + path: reason for path, reason in SIDE_STRESS_ALLOWED.items()})
    return stressed, resting, allowed


def main(argv=None):
    import hdl21 as h

    parser = argparse.ArgumentParser(prog="python -m tabcell.blocks.nbti_sensor")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", choices=CELLS, default="nbti_sensor")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    arguments = parser.parse_args(argv)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    build = {"nbti_sensor": sensor_module, "nbti_half": half_module}[arguments.cell]
    with open(arguments.output, "w") as handle:
        h.netlist(build(read(arguments.parameters)), handle, fmt="spice")


if __name__ == "__main__":
    main()
