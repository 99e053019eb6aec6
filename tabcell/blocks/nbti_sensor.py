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
    "mp1": ("pmos", "semi-inverter"),
    "mn1": ("nmos", "semi-inverter, its source on n1"),
    "mn2": ("nmos", "turns the n1 pulse into a current"),
    "mp2": ("pmos", "mirror input, diode-connected on the drain of mn2"),
    "mp3": ("pmos", "mirror output, charges C1"),
    "mhold": ("pmos", "joins the source of mp3 to VDD while TEST is low"),
    "mtie": ("pmos", "ties the gate of mp3 to its source while TEST is high"),
    "mcasc": ("pmos", "current source from the drain of mp3 towards OUT, its gate on VCASC"),
    "mcut": ("pmos", "joins the drain of mcasc to OUT until the hold timer has run out after the last pulse"),
    "mpark": ("pmos", "holds the drain of mcasc at the source of mp3 once the hold timer has run out"),
    "mndisch": ("nmos", "resets C1 while MEAS is low, its source on LIFT"),
}

# devices of the bias, which the two halves share
BIAS = {
    "mcascref": ("pmos", "diode-connected copy of mcasc that sets VCASC"),
    "mbias": ("pmos", "joins VCASC to the bias resistor while MEAS is high"),
    "mdiode": ("nmos", "diode-connected copy of mn2 that sets the R1 return"),
    "mreturn": ("nmos", "holds the R1 return at VSS while MEAS is low"),
    "mkick": ("nmos", "gate capacitor from MEAS to the R1 return, lifts it when MEAS rises"),
    "mdecouple": ("pmos", "gate capacitor from VCASC to VDD, which holds VCASC while the current sources switch"),
}

# devices of the hold timer in the shared control
TIMER = {
    "mtimer": ("pmos", "current source on VCASC that charges SLOW while MEAS is high"),
    "mclear": ("nmos", "clears SLOW while TEST is low or MEAS is low"),
    "mdelay": ("nmos", "gate capacitor on SLOW, which sets the delay of the hold timer with mtimer"),
}

TRANSISTORS = {**CORE, **BIAS, **TIMER}

# drain, gate and source of every transistor, by the nets of its subcircuit; the body is
# VDD for pMOS and VSS for nMOS. While MEAS is high, LIFT is at VDD and the gate of mndisch
# at VSS, so mndisch leaks into OUT only as much as the output below LIFT allows, far less
# than with its source on VSS.
NETS = {
    "mpi": ("X", "IN", "VDD"), "mpm": ("X", "MEAS", "VDD"), "mni": ("X", "IN", "mid"), "mnm": ("mid", "MEAS", "VSS"),
    "mp1": ("y", "X", "VDD"), "mn1": ("y", "X", "n1"),
    "mn2": ("d2", "n1", "VSS"), "mp2": ("d2", "d2", "VDD"), "mp3": ("d3", "d2", "s3"),
    "mhold": ("s3", "TEST", "VDD"), "mtie": ("d2", "TIE", "s3"), "mcasc": ("d4", "VCASC", "d3"),
    "mcut": ("OUT", "CUT", "d4"), "mpark": ("d4", "PARK", "s3"), "mndisch": ("OUT", "MEASB", "LIFT"),
    "mcascref": ("VCASC", "VCASC", "VDD"), "mbias": ("top", "MEASB", "VCASC"), "mdiode": ("RET", "RET", "VSS"),
    "mreturn": ("RET", "MEASB", "VSS"), "mkick": ("RET", "MEAS", "RET"), "mdecouple": ("VDD", "VCASC", "VDD"),
    "mtimer": ("slow", "VCASC", "VDD"), "mclear": ("slow", "TIE", "VSS"), "mdelay": ("VSS", "slow", "VSS"),
}
RAILS = {"pmos": "VDD", "nmos": "VSS"}

# the transistors of the logic gates, with the same drain, gate and source
NAND = {"mpa": ("pmos", "Y", "A", "VDD"), "mpb": ("pmos", "Y", "B", "VDD"),
        "mna": ("nmos", "Y", "A", "stack"), "mnb": ("nmos", "stack", "B", "VSS")}
INVERTER = {"mp": ("pmos", "Y", "A", "VDD"), "mn": ("nmos", "Y", "A", "VSS")}

# the gates of the input multiplexer and of the shared control: (instance, gate, A, B, Y)
MUX_GATES = (("nand_test", NAND, "TEST", "MEAS", "pick_test"), ("nand_stress", NAND, "STRESS", "MEASB", "pick_stress"),
             ("nand_out", NAND, "pick_test", "pick_stress", "IN"))
CONTROL_GATES = (("nand_tie", NAND, "TEST", "MEAS", "TIE"), ("inverter_meas", INVERTER, "MEAS", None, "MEASB"),
                 ("inverter_lift", INVERTER, "MEASB", None, "LIFT"), ("inverter_park", INVERTER, "slow", None, "PARK"),
                 ("inverter_cut", INVERTER, "PARK", None, "CUT"))

# pMOS devices of one core and of the shared control and bias that the charge passes through or
# that set it. NBTI in any of them would move the reading, so they must rest in stress mode
# (design review R1 and T2), as must the reference Mpi.
CORE_PATH = ("xmp1", "xmp2", "xmp3", "xmhold", "xmtie", "xmcasc", "xmcut", "xmpark")
SHARED_PATH = ("xcontrol.xnand_tie.xmpa", "xcontrol.xinverter_lift.xmp", "xcontrol.xmtimer", "xcontrol.xinverter_cut.xmp",
               "xbias.xmcascref", "xbias.xmbias", "xbias.xmdecouple")

# pMOS devices that may rest under stress, by path or path prefix, each with the reason
SIDE_STRESS_ALLOWED = {
    "xcore.xmpm": "holds x high in stress mode and is off while a measurement runs",
    "xmux.": "the measured falling edge of the multiplexer's output is driven by its nMOS devices",
}
SHARED_STRESS_ALLOWED = {
    "xcontrol.xinverter_meas.": "the MEAS inverter switches only when a measurement starts or ends",
    "xcontrol.xnand_tie.xmpb": "its gate is MEAS, so it pulls TIE high only in stress mode and is off while a measurement runs",
    "xcontrol.xinverter_park.xmp": "it drives PARK of the hold timer, so its ageing moves only when the hold begins, "
                                   "tens of nanoseconds after the last pulse",
}

# the prefix of each half in the flat netlist of each cell, and whether that half is stressed
SIDES = {"nbti_half": {"": True}, "nbti_sensor": {"xstress.": True, "xreference.": False}}

LOGIC = ("pmos", "nmos")
RESISTORS = ("r1", "rbias")
DEVICE_FIELDS = {"width": float, "length": float, "fingers": int}
RESISTOR_FIELDS = {"width": float, "length": float}
INTEGRATOR_FIELDS = {"c1_unit": float, "c1_units": int}

# pairs drawn by one matched primitive, which share their finger
MIRRORS = (("mp2", "mp3"), ("mn2", "mdiode"), ("mcascref", "mcasc"))

CORE_PORTS = ("VDD", "VSS", "IN", "X", "MEAS", "MEASB", "LIFT", "TEST", "TIE", "CUT", "PARK", "VCASC", "OUT", "RET")
MUX_PORTS = ("VDD", "VSS", "MEAS", "MEASB", "TEST", "STRESS", "IN")
CONTROL_PORTS = ("VDD", "VSS", "MEAS", "TEST", "VCASC", "MEASB", "LIFT", "TIE", "CUT", "PARK")
BIAS_PORTS = ("VDD", "VSS", "MEAS", "MEASB", "RET", "VCASC")
HALF_PORTS = ("VDD", "VSS", "MEAS", "TEST", "STRESS", "OUT")
SIDE_PORTS = ("VDD", "VSS", "MEAS", "MEASB", "LIFT", "TEST", "TIE", "CUT", "PARK", "VCASC", "RET", "STRESS", "IN", "X", "OUT")
SENSOR_PORTS = ("VDD", "VSS", "MEAS", "TEST", "STRESS", "OUTSTR", "OUTREF")
CELLS = ("nbti_sensor", "nbti_half")


def read(path=PARAMETERS):
    """Sizes of one half, of its logic and of the bias, checked against what the primitives can draw."""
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
    for name in RESISTORS:
        sizes[name] = params.section(data, name, RESISTOR_FIELDS)
        if sizes[name]["width"] < kit.rppd_min_width() - 1e-9 or sizes[name]["length"] < kit.rppd_min_length() - 1e-9:
            raise ParameterError(f"{name} = {sizes[name]} is below the rppd minimum of {kit.rppd_min_width()} um")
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


def _rppd(devices, size):
    from hdl21.prefix import n

    return devices["rppd"](devices["res_params"](w=round(size["width"] * 1000) * n, l=round(size["length"] * 1000) * n))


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
    """One half without C1: the gated inverter, the semi-inverter with R1, mn2, the mirror and its output stage."""
    devices = sizes["kit"].hdl21_devices()
    module, net = _module(name, CORE_PORTS, ("mid", "y", "n1", "d2", "s3", "d3", "d4"))
    for device in (entry for entry in NETS if entry in CORE):
        _add(module, devices, sizes, device, net)

        # R1 in the pull-down of the semi-inverter
        if device == "mn1":
            module.add(_rppd(devices, sizes["r1"])(p=net["n1"], n=net["RET"], b=net["VSS"]), name="r1")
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
    module, net = _module(name, MUX_PORTS, ("pick_test", "pick_stress"))
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    for instance, _, first, second, output in MUX_GATES:
        module.add(nand(**supply, A=net[first], B=net[second], Y=net[output]), name=instance)
    return module


def control_module(sizes, nand, inverter, name="nbti_control"):
    """The shared TEST gate of mtie, the MEAS and LIFT inverters and the hold timer."""
    module, net = _module(name, CONTROL_PORTS, ("slow",))
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    devices = sizes["kit"].hdl21_devices()
    for instance, kind, first, second, output in CONTROL_GATES:
        inputs = dict(A=net[first], B=net[second]) if second else dict(A=net[first])
        module.add((nand if kind is NAND else inverter)(**supply, **inputs, Y=net[output]), name=instance)

        # hold timer: SLOW rises with a small copy of the bias current while TEST is high, so CUT
        # opens mcut only once TEST has stayed high for several pulse periods, and the charge on the
        # drain of mp3 still reaches OUT after each pulse
        if instance == "inverter_lift":
            for device in TIMER:
                _add(module, devices, sizes, device, net)
    return module


def bias_module(sizes, name="nbti_bias"):
    """The shared bias while MEAS is high: one current from VDD through the diode-connected mcascref,
    which sets VCASC for both current sources, the bias resistor and the diode-connected copy of mn2,
    which sets the R1 return."""
    devices = sizes["kit"].hdl21_devices()
    module, net = _module(name, BIAS_PORTS, ("top",))

    # The bias current alone would take longer than the 2 ns before the first test pulse to
    # lift the return from VSS, so the channel of mkick couples the MEAS edge onto it.
    for device in BIAS:
        _add(module, devices, sizes, device, net)
        if device == "mbias":
            module.add(_rppd(devices, sizes["rbias"])(p=net["top"], n=net["RET"], b=net["VSS"]), name="rbias")
    return module


def c1_units(sizes, module, top, bottom):
    """C1 as separate cap_cmim units between `top` and `bottom` of `module`."""
    from hdl21.prefix import n

    devices = sizes["kit"].hdl21_devices()
    side = round(sizes["integrator"]["c1_unit"] * 1000) * n
    for index in range(sizes["integrator"]["c1_units"]):
        module.add(devices["cmim"](devices["cap_params"](w=side, l=side))(p=top, n=bottom), name=f"c1_{index + 1}")


def half_module(sizes, name="nbti_half"):
    """The stressed half standing alone: its core, input multiplexer and C1, with a control and a bias of its own."""
    nand, inverter = nand_module(sizes), inverter_module(sizes)
    core, mux = core_module(sizes), mux_module(sizes, nand)
    control, bias = control_module(sizes, nand, inverter), bias_module(sizes)
    module, net = _module(name, HALF_PORTS, ("str_in", "str_out", "measb", "lift", "tie", "cut", "park", "ret",
                                               "vcasc"))
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    module.add(control(**supply, MEAS=net["MEAS"], TEST=net["TEST"], VCASC=net["vcasc"], MEASB=net["measb"], LIFT=net["lift"], TIE=net["tie"],
                       CUT=net["cut"], PARK=net["park"]), name="control")
    module.add(mux(**supply, MEAS=net["MEAS"], MEASB=net["measb"], TEST=net["TEST"], STRESS=net["STRESS"],
                   IN=net["str_in"]), name="mux")
    module.add(core(**supply, IN=net["str_in"], X=net["str_out"], MEAS=net["MEAS"], MEASB=net["measb"], LIFT=net["lift"],
                    TEST=net["TEST"], TIE=net["tie"], CUT=net["cut"], PARK=net["park"], VCASC=net["vcasc"], OUT=net["OUT"], RET=net["ret"]), name="core")
    module.add(bias(**supply, MEAS=net["MEAS"], MEASB=net["measb"], RET=net["ret"], VCASC=net["vcasc"]), name="bias")
    c1_units(sizes, module, net["OUT"], net["VSS"])
    return module


def side_module(sizes, core, mux, name="nbti_side"):
    """One half of the sensor: its input multiplexer, its core and its C1."""
    module, net = _module(name, SIDE_PORTS)
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    module.add(mux(**supply, MEAS=net["MEAS"], MEASB=net["MEASB"], TEST=net["TEST"], STRESS=net["STRESS"], IN=net["IN"]),
               name="mux")
    module.add(core(**supply, IN=net["IN"], X=net["X"], MEAS=net["MEAS"], MEASB=net["MEASB"], LIFT=net["LIFT"],
                    TEST=net["TEST"], TIE=net["TIE"], CUT=net["CUT"], PARK=net["PARK"], VCASC=net["VCASC"], OUT=net["OUT"], RET=net["RET"]), name="core")
    c1_units(sizes, module, net["OUT"], net["VSS"])
    return module


def sensor_module(sizes, name="nbti_sensor"):
    """The stressed and the reference half, with one TEST gate, MEAS inverter and bias for both.

    Both halves are instances of one subcircuit. The reference half's STRESS input is tied to VDD,
    so its inverter input stays high and its Mpi rests in stress mode.
    """
    nand, inverter = nand_module(sizes), inverter_module(sizes)
    side = side_module(sizes, core_module(sizes), mux_module(sizes, nand))
    control, bias = control_module(sizes, nand, inverter), bias_module(sizes)
    module, net = _module(name, SENSOR_PORTS, ("str_in", "str_out", "ref_in", "ref_out", "measb", "lift", "tie", "cut",
                                               "park", "ret", "vcasc"))
    supply = dict(VDD=net["VDD"], VSS=net["VSS"])
    shared = dict(supply, MEAS=net["MEAS"], MEASB=net["measb"], LIFT=net["lift"], TEST=net["TEST"], TIE=net["tie"],
                  CUT=net["cut"], PARK=net["park"], VCASC=net["vcasc"], RET=net["ret"])
    module.add(control(**supply, MEAS=net["MEAS"], TEST=net["TEST"], VCASC=net["vcasc"], MEASB=net["measb"], LIFT=net["lift"], TIE=net["tie"],
                       CUT=net["cut"], PARK=net["park"]), name="control")
    module.add(bias(**supply, MEAS=net["MEAS"], MEASB=net["measb"], RET=net["ret"], VCASC=net["vcasc"]), name="bias")
    module.add(side(**shared, STRESS=net["STRESS"], IN=net["str_in"], X=net["str_out"], OUT=net["OUTSTR"]), name="stress")
    module.add(side(**shared, STRESS=net["VDD"], IN=net["ref_in"], X=net["ref_out"], OUT=net["OUTREF"]), name="reference")
    return module


def stress_sets(cell):
    """The stressed Mpi, the pMOS devices that must rest in stress mode, and those that may be stressed
    with the reason, by their paths in the flattened netlist of `cell`."""
    if cell not in SIDES:
        raise ParameterError(f"{cell} is not one of {', '.join(SIDES)}")
    stressed, resting, allowed = [], list(SHARED_PATH), dict(SHARED_STRESS_ALLOWED)
    for prefix, aged in SIDES[cell].items():
        (stressed if aged else resting).append(f"{prefix}xcore.xmpi")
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
