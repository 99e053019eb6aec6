import sys
from pathlib import Path

from tabcell import kits, params
from tabcell.params import ParameterError
from tabcell.primitives.mos_row import check_device

PARAMETERS = params.PARAMS_DIR / "nbti_sensor.toml"

# every transistor of one half and of the shared bias, with its type and role
TRANSISTORS = {
    "mpi": ("pmos", "inverter under test, the aged device of the stressed half"),
    "mni": ("nmos", "inverter under test"),
    "mpm": ("pmos", "MEAS gate, holds the inverter output high in stress mode"),
    "mnm": ("nmos", "MEAS gate, in series with mni"),
    "mp1": ("pmos", "semi-inverter"),
    "mn1": ("nmos", "semi-inverter, its source on n1"),
    "mn2": ("nmos", "turns the n1 pulse into a current"),
    "mp2": ("pmos", "mirror input, diode-connected on the drain of mn2"),
    "mp3": ("pmos", "mirror output, charges C1"),
    "mhold": ("pmos", "joins mp3 to C1 while TEST is low, so that C1 holds its charge afterwards"),
    "mndisch": ("nmos", "resets C1 while MEAS is low"),
    "mbias": ("pmos", "bias current of the R1 return, on while MEAS is high"),
    "mdiode": ("nmos", "diode-connected copy of mn2 that sets the R1 return"),
    "mreturn": ("nmos", "holds the R1 return at VSS while MEAS is low"),
    "mkick": ("nmos", "gate capacitor from MEAS to the R1 return, lifts it when MEAS rises"),
}
DEVICE_FIELDS = {"width": float, "length": float, "fingers": int}
RESISTOR_FIELDS = {"width": float, "length": float}
INTEGRATOR_FIELDS = {"c1_unit": float, "c1_units": int}

CORE_PORTS = ("VDD", "VSS", "IN", "MEAS", "MEASB", "TEST", "OUT", "RET")
BIAS_PORTS = ("VDD", "VSS", "MEAS", "MEASB", "RET")
HALF_PORTS = ("VDD", "VSS", "IN", "MEAS", "MEASB", "TEST", "OUT")


def read(path=PARAMETERS):
    """Sizes of one half and of the bias, checked against what the kit can draw."""
    data = params.read(path)
    kit = kits.load(data["kit"])
    if "devices" not in data:
        raise ParameterError(f"{path} has no [devices] table")
    unknown = sorted(set(data["devices"]) - set(TRANSISTORS))
    missing = sorted(set(TRANSISTORS) - set(data["devices"]))
    if unknown or missing:
        raise ParameterError(f"[devices] of {path}: unknown {unknown}, missing {missing}")
    sizes = {"kit": kit, "devices": {}}
    for name in TRANSISTORS:
        values = params.section(data["devices"], name, DEVICE_FIELDS, source=f"[devices] of {path}")
        check_device(kit, values["width"], values["length"], f"{name}.width", f"{name}.length")
        if values["fingers"] < 1:
            raise ParameterError(f"{name}.fingers = {values['fingers']} must be at least 1")
        sizes["devices"][name] = values
    sizes["r1"] = params.section(data, "r1", RESISTOR_FIELDS)
    if sizes["r1"]["width"] < kit.rppd_min_width() - 1e-9 or sizes["r1"]["length"] < kit.rppd_min_length() - 1e-9:
        raise ParameterError(f"r1 = {sizes['r1']} is below the rppd minimum of {kit.rppd_min_width()} um")
    sizes["integrator"] = params.section(data, "integrator", INTEGRATOR_FIELDS)
    if sizes["integrator"]["c1_unit"] < kit.cmim_min_side() - 1e-9:
        raise ParameterError(f"integrator.c1_unit = {sizes['integrator']['c1_unit']} um is below the cmim minimum")
    if sizes["integrator"]["c1_units"] < 1:
        raise ParameterError("integrator.c1_units must be at least 1")
    return sizes


def _mos(devices, sizes, name):
    from hdl21.prefix import n

    kind, _ = TRANSISTORS[name]
    size = sizes["devices"][name]
    values = devices["mos_params"](w=round(size["width"] * size["fingers"] * 1000) * n,
                                   l=round(size["length"] * 1000) * n, ng=size["fingers"])
    return devices[kind](values)


def core_module(sizes, name="nbti_half_core"):
    """One half without C1: the gated inverter, the semi-inverter with R1, mn2, the mirror and the reset."""
    import hdl21 as h
    from hdl21.prefix import n

    devices = sizes["kit"].hdl21_devices()
    module = h.Module(name=name)
    port = {name_: module.add(h.Port(name=name_)) for name_ in CORE_PORTS}
    signal = {name_: module.add(h.Signal(name=name_)) for name_ in ("x", "mid", "y", "n1", "d2", "d3")}
    vdd, vss = port["VDD"], port["VSS"]

    def add(device, **terminals):
        module.add(_mos(devices, sizes, device)(**terminals), name=device)

    # inverter under test, a NAND2 of IN and MEAS
    add("mpi", d=signal["x"], g=port["IN"], s=vdd, b=vdd)
    add("mpm", d=signal["x"], g=port["MEAS"], s=vdd, b=vdd)
    add("mni", d=signal["x"], g=port["IN"], s=signal["mid"], b=vss)
    add("mnm", d=signal["mid"], g=port["MEAS"], s=vss, b=vss)

    # semi-inverter with R1 in its pull-down
    add("mp1", d=signal["y"], g=signal["x"], s=vdd, b=vdd)
    add("mn1", d=signal["y"], g=signal["x"], s=signal["n1"], b=vss)
    r1 = sizes["r1"]
    resistor = devices["res_params"](w=round(r1["width"] * 1000) * n, l=round(r1["length"] * 1000) * n)
    module.add(devices["rppd"](resistor)(p=signal["n1"], n=port["RET"], b=vss), name="r1")

    # charge pump into OUT
    add("mn2", d=signal["d2"], g=signal["n1"], s=vss, b=vss)
    add("mp2", d=signal["d2"], g=signal["d2"], s=vdd, b=vdd)
    add("mp3", d=signal["d3"], g=signal["d2"], s=vdd, b=vdd)
    add("mhold", d=port["OUT"], g=port["TEST"], s=signal["d3"], b=vdd)
    add("mndisch", d=port["OUT"], g=port["MEASB"], s=vss, b=vss)
    return module



def bias_module(sizes, name="nbti_bias"):
    """The shared R1 return: a diode-connected copy of mn2 fed by mbias while MEAS is high."""
    import hdl21 as h

    devices = sizes["kit"].hdl21_devices()
    module = h.Module(name=name)
    port = {name_: module.add(h.Port(name=name_)) for name_ in BIAS_PORTS}
    vdd, vss, ret = port["VDD"], port["VSS"], port["RET"]
    module.add(_mos(devices, sizes, "mbias")(d=ret, g=port["MEASB"], s=vdd, b=vdd), name="mbias")
    module.add(_mos(devices, sizes, "mdiode")(d=ret, g=ret, s=vss, b=vss), name="mdiode")
    module.add(_mos(devices, sizes, "mreturn")(d=ret, g=port["MEASB"], s=vss, b=vss), name="mreturn")

    # The bias current alone would take longer than the 2 ns before the first test pulse to
    # lift the return from VSS, so the channel of mkick couples the MEAS edge onto it.
    module.add(_mos(devices, sizes, "mkick")(d=ret, g=port["MEAS"], s=ret, b=vss), name="mkick")
    return module


def c1_units(sizes, module, top, bottom):
    """C1 as separate cap_cmim units between `top` and `bottom` of `module`."""
    from hdl21.prefix import n

    devices = sizes["kit"].hdl21_devices()
    side = round(sizes["integrator"]["c1_unit"] * 1000) * n
    for index in range(sizes["integrator"]["c1_units"]):
        module.add(devices["cmim"](devices["cap_params"](w=side, l=side))(p=top, n=bottom), name=f"c1_{index + 1}")


def half_module(sizes, name="nbti_half"):
    """One half standing alone: its core, C1 and a bias of its own."""
    import hdl21 as h

    core = core_module(sizes)
    bias = bias_module(sizes)
    module = h.Module(name=name)
    port = {name_: module.add(h.Port(name=name_)) for name_ in HALF_PORTS}
    ret = module.add(h.Signal(name="ret"))
    module.add(core(**port, RET=ret), name="core")
    module.add(bias(VDD=port["VDD"], VSS=port["VSS"], MEAS=port["MEAS"], MEASB=port["MEASB"], RET=ret), name="bias")
    c1_units(sizes, module, port["OUT"], port["VSS"])
    return module


def main(argv):
    import hdl21 as h

    if len(argv) != 1:
        raise SystemExit("usage: python -m tabcell.blocks.nbti_sensor OUTPUT.spice")
    output = Path(argv[0])
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w") as handle:
        h.netlist(half_module(read()), handle, fmt="spice")


if __name__ == "__main__":
    main(sys.argv[1:])
