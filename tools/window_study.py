"""python tools/window_study.py VARIANT [--corners C ...] [--scale K] [--test-low NS] [--vdd V]

Screens a variant of the window conversion that the design attempts of doc/nbti_half.rst name: each
variant's sensor netlist is written here, the wiring allowance is added through the map with the
study's own nets beside it, and the sensor runs seven pulses at 0 and 40 mV of shift with no load
and with 50 fF, and the supply bench once at ff_hot.
"""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import sizing, wiring  # noqa: E402
from tabcell.benches import harness, sensor, supply  # noqa: E402

RUNS = ROOT / "build" / "window_study"
SHIFT_MV = 40

# sizes in um as (finger width, length, fingers)
LOGIC_P, LOGIC_N = (0.30, 0.13, 1), (0.30, 0.13, 1)

# the nets of the study's netlists that the generated sensor lacks, each with the old net of its kind
STUDY_TAKES = {
    "xstress_pt": "xstress_xmux_pick_test", "xreference_pt": "xreference_xmux_pick_test",
    "xstress_ps": "xstress_xmux_pick_stress", "xreference_ps": "xreference_xmux_pick_stress",
    "stop": "tie", "tie": "tie", "yr": "tie", "ref_z": "xreference_xcore_y", "str_z": "xstress_xcore_y",
    "xcontrol_xr": "str_out", "xcontrol_rin": "str_in", "xcontrol_sr": "xstress_xcore_s3",
    "xcontrol_slow": "xcontrol_slow", "park": "park", "cut": "cut",
    "xcontrol_yr": "xstress_xcore_y", "xcontrol_yd": "xstress_xcore_y", "xcontrol_yb": "xstress_xcore_y",
}
STUDY_TAKES.update({f"xcontrol_{net}": "xcontrol_xnand_tie_stack" for net in (
    "m1r", "midr", "r1", "r2", "r3", "nand_replica_s", "nand_stop_s", "nand_tie_s", "mdetr_s")})
for side in ("xstress", "xreference"):
    STUDY_TAKES.update({f"{side}_{net}": f"{side}_xcore_{old}" for net, old in (
        ("y", "y"), ("g", "y"), ("mid", "mid"), ("m1", "mid"), ("m2", "mid"), ("g1", "mid"), ("g2", "mid"),
        ("g3", "mid"), ("s1", "s3"), ("s2", "s3"), ("s3", "s3"), ("s", "s3"), ("d4", "d4"))})
    STUDY_TAKES.update({f"{side}_mux_{stage}_s": f"{side}_xmux_xnand_{name}_stack"
                        for stage, name in (("t", "test"), ("s", "stress"), ("o", "out"))})


def mos(name, kind, drain, gate, source, size):
    width, length, fingers = size
    model, bulk = ("sg13_lv_pmos", "VDD") if kind == "p" else ("sg13_lv_nmos", "VSS")
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={round(width * fingers * 1000)}n "
            f"l={round(length * 1000)}n ng={fingers}")


def nand(name, first, second, output, pmos=LOGIC_P, nmos=LOGIC_N):
    return [mos(name + "a", "p", output, first, "VDD", pmos), mos(name + "b", "p", output, second, "VDD", pmos),
            mos(name + "c", "n", output, first, name + "_s", nmos), mos(name + "d", "n", name + "_s", second, "VSS", nmos)]


def inverter(name, source, output):
    return [mos(name + "p", "p", output, source, "VDD", LOGIC_P), mos(name + "n", "n", output, source, "VSS", LOGIC_N)]


def gated_inverter(sizes, prefix, source, output, middle):
    """The inverter under test with its MEAS gate, as the sensor draws it."""
    return [mos(prefix + "pi", "p", output, source, "VDD", sizes["mpi"]), mos(prefix + "pm", "p", output, "MEAS", "VDD", sizes["mpm"]),
            mos(prefix + "ni", "n", output, source, middle, sizes["mni"]), mos(prefix + "nm", "n", middle, "MEAS", "VSS", sizes["mnm"])]


def detector(sizes, name, source, output, stack, gate=None):
    """NAND2 of `source` and MEAS with the detector's sizes; with `gate`, its pMOS on `source` takes that gate."""
    return [mos(name + "p", "p", output, gate or source, "VDD", sizes["mp1"]), mos(name + "pm", "p", output, "MEAS", "VDD", LOGIC_P),
            mos(name + "n", "n", output, source, stack, sizes["mn1"]), mos(name + "nm", "n", stack, "MEAS", "VSS", LOGIC_N)]


def capacitors(sizes, output):
    side = round(sizes["c1_unit"] * 1000)
    return [f"xc1_{index + 1} {output} VSS cap_cmim w={side}n l={side}n" for index in range(sizes["c1_units"])]


def mux():
    return nand("mux_t", "TEST", "MEAS", "pt") + nand("mux_s", "STRESS", "MEASB", "ps") + nand("mux_o", "pt", "ps", "IN")


def top(side_nets, control_nets, reference_extra=""):
    return [".subckt nbti_sensor VDD VSS MEAS TEST STRESS OUTSTR OUTREF",
            f"xcontrol VDD VSS MEAS TEST measb lift {control_nets} nbti_control",
            f"xstress VDD VSS MEAS measb lift TEST {side_nets} STRESS str_in str_out OUTSTR nbti_side",
            f"xreference VDD VSS MEAS measb lift TEST {side_nets} VDD ref_in ref_out OUTREF{reference_extra} nbti_side",
            ".ends nbti_sensor"]


def three_switches(sizes):
    """Attempt 14: mhold on TEST, mswitch on the detector of x and mstop on the replica's STOP in series above
    mcasc, whose gate is MEASB, and a replica inverter with its own NAND-NAND input; with `timer`, the
    hold timer, mcut and mpark of the committed sensor stay."""
    timer = sizes.get("timer")
    lines = [".subckt nbti_side VDD VSS MEAS MEASB LIFT TEST TIE CUT PARK STOP STRESS IN X OUT", *mux()]
    lines += gated_inverter(sizes, "m", "IN", "X", "mid") + [mos("mcx", "n", "VSS", "X", "VSS", sizes["mcx"])]
    lines += detector(sizes, "mdet", "X", "y", "m1", gate="TIE" if sizes.get("dynamic") else None)
    drain = "d4" if timer else "OUT"
    lines += [mos("mhold", "p", "s1", "TEST", "VDD", sizes["mhold"]), mos("mswitch", "p", "s2", "y", "s1", sizes["mswitch"]),
              mos("mstop", "p", "s3", "STOP", "s2", sizes["mstop"]), mos("mcasc", "p", drain, "MEASB", "s3", sizes["mcasc"]),
              mos("mndisch", "n", "OUT", "MEASB", "LIFT", sizes["mndisch"])]
    if timer:
        lines += [mos("mcut", "p", "OUT", "CUT", "d4", sizes["mcut"]), mos("mpark", "p", "d4", "PARK", "s3", sizes["mpark"])]
    lines += capacitors(sizes, "OUT") + [".ends nbti_side", ""]
    lines += [".subckt nbti_control VDD VSS MEAS TEST MEASB LIFT TIE CUT PARK STOP"]
    lines += nand("nand_tie", "TEST", "MEAS", "TIE") + inverter("inv_meas", "MEAS", "MEASB") + inverter("inv_lift", "MEASB", "LIFT")
    if timer:
        lines += [mos("mtimer", "p", "slow", "MEASB", "VDD", (0.30, 8.00, 1)), mos("mclear", "n", "slow", "TIE", "VSS", LOGIC_N),
                  mos("mdelay", "n", "VSS", "slow", "VSS", (0.40, 0.40, 1))]
        lines += inverter("inv_park", "slow", "PARK") + inverter("inv_cut", "PARK", "CUT")
    lines += nand("nand_replica", "TIE", "MEAS", "rin")
    lines += [mos("mpr", "p", "xr", "rin", "VDD", sizes["mpr"]), mos("mpmr", "p", "xr", "MEAS", "VDD", sizes["mpm"]),
              mos("mnr", "n", "xr", "rin", "midr", sizes["mni"]), mos("mnmr", "n", "midr", "MEAS", "VSS", sizes["mnm"]),
              mos("mcr", "n", "VSS", "xr", "VSS", sizes["mcr"])]
    lines += detector(sizes, "mdetr", "xr", "yr", "m1r", gate="TIE" if sizes.get("dynamic") else None)
    lines += nand("nand_stop", "yr", "MEAS", "STOP", sizes["stop"], sizes["stop"]) + [".ends nbti_control", ""]
    nets = "tie cut park stop" if timer else "tie cut park stop"
    return "\n".join(lines + top(nets, nets)) + "\n"


def high_trip(sizes):
    """The window ends when the reference half's own x crosses a second detector with a strong pMOS
    and a long nMOS, which trips near VDD less the pMOS threshold, in place of a replica."""
    lines = [".subckt nbti_side VDD VSS MEAS MEASB LIFT TEST STOP STRESS IN X Z OUT", *mux()]
    lines += gated_inverter(sizes, "m", "IN", "X", "mid") + [mos("mcx", "n", "VSS", "X", "VSS", sizes["mcx"])]
    lines += detector(sizes, "mdet", "X", "y", "m1")
    lines += [mos("mhighp", "p", "Z", "X", "VDD", (0.60, 0.13, 1)), mos("mhighpm", "p", "Z", "MEAS", "VDD", LOGIC_P),
              mos("mhighn", "n", "Z", "X", "m2", (0.30, 1.00, 1)), mos("mhighnm", "n", "m2", "MEAS", "VSS", LOGIC_N)]
    lines += [mos("mhold", "p", "s1", "TEST", "VDD", sizes["mhold"]), mos("mswitch", "p", "s2", "y", "s1", sizes["mswitch"]),
              mos("mstop", "p", "s3", "STOP", "s2", sizes["mstop"]), mos("mcasc", "p", "OUT", "MEASB", "s3", sizes["mcasc"]),
              mos("mndisch", "n", "OUT", "MEASB", "LIFT", sizes["mndisch"])]
    lines += capacitors(sizes, "OUT") + [".ends nbti_side", ""]
    lines += [".subckt nbti_control VDD VSS MEAS MEASB LIFT ZREF STOP"]
    lines += inverter("inv_meas", "MEAS", "MEASB") + inverter("inv_lift", "MEASB", "LIFT")
    lines += nand("nand_stop", "ZREF", "MEAS", "STOP", sizes["stop"], sizes["stop"]) + [".ends nbti_control", ""]
    lines += [".subckt nbti_sensor VDD VSS MEAS TEST STRESS OUTSTR OUTREF",
              "xcontrol VDD VSS MEAS measb lift ref_z stop nbti_control",
              "xstress VDD VSS MEAS measb lift TEST stop STRESS str_in str_out str_z OUTSTR nbti_side",
              "xreference VDD VSS MEAS measb lift TEST stop VDD ref_in ref_out ref_z OUTREF nbti_side",
              ".ends nbti_sensor"]
    return "\n".join(lines) + "\n"


def replica_source(sizes, output, gate):
    """The replica node charged by a long pMOS whose gate is MEASB through a switch on the reference input,
    with the gated reset of the inverter under test, and a dummy switch on the stressed input."""
    return [mos("mload", "p", "VDD", "SIN", "VDD", sizes["mrsw"]), mos("mrsw", "p", "sr", "RIN", "VDD", sizes["mrsw"]),
            mos("mrs", "p", output, gate, "sr", sizes["mrs"]), mos("mpmr", "p", output, "MEAS", "VDD", sizes["mpm"]),
            mos("mrn", "n", output, "RIN", "midr", sizes["mni"]), mos("mrnm", "n", "midr", "MEAS", "VSS", sizes["mnm"]),
            mos("mcr", "n", "VSS", output, "VSS", sizes["mcr"])]


def drive_gate(sizes, prefix=""):
    """NAND4 of x (top of the stack), the replica's detector YR, pick_test and MEAS, which drives the output."""
    return [mos("mgpx", "p", "g", "X", "VDD", sizes["mgpx"]), mos("mgpr", "p", "g", "YR", "VDD", sizes["mgpr"]),
            mos("mgpt", "p", "g", "pt", "VDD", LOGIC_P), mos("mgpm", "p", "g", "MEAS", "VDD", LOGIC_P),
            mos("mgnx", "n", "g", "X", "g1", sizes["mgx"]), mos("mgnr", "n", "g1", "YR", "g2", sizes["mgn"]),
            mos("mgnt", "n", "g2", "pt", "g3", sizes["mgn"]), mos("mgnm", "n", "g3", "MEAS", "VSS", sizes["mgn"])]


def single_switch(sizes):
    """Attempts 15 and 16: one device in the output path under a NAND4 of x, the replica's detector, pick_test and
    MEAS; with `merged`, msource is switched at its gate under mhold on TEST, else mswitch sits above mcasc."""
    lines = [".subckt nbti_side VDD VSS MEAS MEASB LIFT TEST YR STRESS IN X OUT", *mux()]
    lines += gated_inverter(sizes, "m", "IN", "X", "mid") + [mos("mcx", "n", "VSS", "X", "VSS", sizes["mcx"])]
    lines += drive_gate(sizes)
    if sizes.get("merged"):
        lines += [mos("mhold", "p", "s", "TEST", "VDD", sizes["mhold"]), mos("msource", "p", "OUT", "g", "s", sizes["msource"])]
    else:
        lines += [mos("mswitch", "p", "s", "g", "VDD", sizes["mswitch"]), mos("mcasc", "p", "OUT", "MEASB", "s", sizes["mcasc"])]
    lines += [mos("mndisch", "n", "OUT", "MEASB", "LIFT", sizes["mndisch"])]
    lines += capacitors(sizes, "OUT") + [".ends nbti_side", ""]
    lines += [".subckt nbti_control VDD VSS MEAS MEASB LIFT SIN RIN YR"]
    lines += inverter("inv_meas", "MEAS", "MEASB") + inverter("inv_lift", "MEASB", "LIFT")
    lines += replica_source(sizes, "xr", "MEASB")
    if sizes.get("buffer"):
        lines += [mos("mgpxr", "p", "yd", "xr", "VDD", sizes["mgpx"]), mos("mgpmr", "p", "yd", "MEAS", "VDD", LOGIC_P),
                  mos("mgnxr", "n", "yd", "xr", "r1", sizes["mgx"]), mos("mgn1r", "n", "r1", "MEAS", "r2", sizes["mgn"]),
                  mos("mgn2r", "n", "r2", "MEAS", "r3", sizes["mgn"]), mos("mgn3r", "n", "r3", "MEAS", "VSS", sizes["mgn"])]
        lines += [mos("mb1p", "p", "yb", "yd", "VDD", (0.60, 0.13, 1)), mos("mb1n", "n", "yb", "yd", "VSS", LOGIC_N),
                  mos("mb2p", "p", "YR", "yb", "VDD", (1.20, 0.13, 1)), mos("mb2n", "n", "YR", "yb", "VSS", (0.60, 0.13, 1))]
    else:
        lines += [mos("mgpxr", "p", "YR", "xr", "VDD", sizes["mgpx"]), mos("mgpmr", "p", "YR", "MEAS", "VDD", LOGIC_P),
                  mos("mgnxr", "n", "YR", "xr", "r1", sizes["rdn"]), mos("mgn1r", "n", "r1", "MEAS", "VSS", sizes["rdn"])]
    lines += [".ends nbti_control", ""]
    lines += [".subckt nbti_sensor VDD VSS MEAS TEST STRESS OUTSTR OUTREF",
              "xcontrol VDD VSS MEAS measb lift str_in ref_in yr nbti_control",
              "xstress VDD VSS MEAS measb lift TEST yr STRESS str_in str_out OUTSTR nbti_side",
              "xreference VDD VSS MEAS measb lift TEST yr VDD ref_in ref_out OUTREF nbti_side",
              ".ends nbti_sensor"]
    return "\n".join(lines) + "\n"


BASE = {"mpi": (0.30, 1.90, 1), "mni": (0.47, 0.13, 2), "mpm": (0.30, 0.13, 1), "mnm": (0.90, 0.13, 1),
        "mcx": (0.60, 0.60, 1), "mp1": (0.30, 0.13, 1), "mn1": (0.30, 0.13, 1), "mhold": (1.20, 0.13, 1),
        "mswitch": (1.20, 0.13, 1), "mstop": (1.20, 0.13, 1), "mcasc": (0.30, 0.80, 2), "mcut": (0.30, 0.13, 4),
        "mpark": (0.30, 0.13, 1), "mndisch": (0.30, 0.13, 2), "mcr": (0.60, 0.60, 1), "mpr": (0.30, 1.90, 1),
        "stop": LOGIC_P, "c1_units": 8, "c1_unit": 3.0}
LEAN = dict(BASE, mpi=(0.30, 1.00, 1), mni=(0.30, 0.13, 1), mnm=(0.60, 0.13, 1), mcx=(0.30, 0.13, 1),
            mcr=(0.30, 0.13, 1), mrsw=(0.30, 0.13, 1), mrs=(0.30, 1.30, 1), mgpx=(0.30, 1.00, 1), mgpr=(0.60, 0.13, 1),
            mgx=(0.60, 0.13, 1), mgn=(0.60, 0.13, 1), mswitch=(0.60, 0.13, 1), mcasc=(0.30, 2.00, 1),
            mhold=(0.60, 0.13, 1), msource=(0.30, 0.50, 1), rdn=(1.20, 0.13, 1), c1_units=6)

# the variants of the attempts, each a writer and its sizes
VARIANTS = {
    "three_switches": (three_switches, dict(BASE, timer=True, mpr=(0.30, 1.90, 1))),
    "three_switches_without_timer": (three_switches, dict(BASE, mpr=(0.30, 3.20, 1))),
    "dynamic_detector": (three_switches, dict(BASE, dynamic=True, mcasc=(0.30, 1.60, 2), mni=(0.30, 0.13, 1),
                                             mnm=(0.60, 0.13, 1), mcr=(0.60, 1.00, 1), mswitch=(0.60, 0.13, 1),
                                             mstop=(0.60, 0.13, 1), stop=(0.60, 0.13, 1), mn1=(0.60, 0.13, 1),
                                             c1_units=6)),
    "high_trip": (high_trip, dict(BASE, mpi=(0.30, 1.90, 1), mni=(0.30, 0.13, 1), mnm=(0.60, 0.13, 1),
                                  mp1=(0.30, 1.00, 1), mhold=(0.60, 0.13, 1), mswitch=(0.60, 0.13, 1),
                                  mstop=(0.60, 0.13, 1), mcasc=(0.30, 1.60, 2), stop=(0.60, 0.13, 1), c1_units=6)),
    "cascode_source": (single_switch, dict(LEAN, mcx=(0.60, 0.60, 1), mcr=(0.60, 0.60, 1), mrs=(0.30, 1.20, 1),
                                          mcasc=(0.30, 1.00, 2), buffer=True)),
    "long_cascode_source": (single_switch, dict(LEAN, buffer=True)),
    "gate_switched_source": (single_switch, dict(LEAN, merged=True, buffer=True)),
    "gate_switched_source_lean": (single_switch, dict(LEAN, merged=True, mrs=(0.30, 1.50, 1), mgpr=(0.30, 0.13, 1),
                                                     mgn=(0.45, 0.13, 1), rdn=(0.90, 0.13, 1))),
}


def allowance_pairs(text, scale):
    """The wiring allowance on the nets of a study netlist: the map of the sensor with the study's nets beside it."""
    table_scale, pairs, strings = wiring.read_allowance(wiring.FIRST_ALLOWANCE)
    takes, vss = wiring.read_map(wiring.FIRST_MAP, pairs, strings)
    nets = wiring.schematic_nets(text)
    study = {net: old for net, old in STUDY_TAKES.items() if net in nets and net != old}
    vss = vss - set(study.values()) - (set(STUDY_TAKES.values()) & nets)
    mapped = wiring.mapped(pairs, nets, {**{net: old for net, old in takes.items() if net in nets}, **study}, vss)
    return {pair: farads * scale / table_scale for pair, farads in mapped.items()}


def run(job):
    """One corner of one variant: Vdiff at 0 and 40 mV with each load, or the supply current."""
    name, text, corner, vdd, scale, test_low, what = job
    window = "bench" if test_low is None else f"{test_low:g}ns"
    folder = RUNS / name / f"{corner}_{vdd:g}_{scale:g}_{window}_{what}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "sensor.spice"
    netlist.write_text(sizing.sensor_parts(text, allowance_pairs(text, scale) if scale else {}, c1=True).replace(
        sizing.PARTS, "nbti_sensor"))
    header = sensor.header(folder, corner, vdd=vdd)
    shifted, sources = sensor.prepare(folder, netlist)
    if what == "supply":
        harness.run(folder, "supply", supply.deck(header, shifted))
        return job, supply.figures_of(folder / supply.WAVES, vdd)["idd_meas_ua"]
    stimulus = sizing.sources() if test_low is None else sizing.sources(test_low_ns=test_low - sizing.EDGE_NS,
                                                                         test_high_ns=2.5 - sizing.EDGE_NS)
    control = []
    for shift in (0, SHIFT_MV):
        control += sensor.shift(sources, shift) + sensor.seven_pulses(f"s{shift}")
    figures = harness.run(folder, f"load{what}", sensor.deck(name, header, shifted, int(what), control, stimulus),
                          sensor.required(["s0", f"s{SHIFT_MV}"]))
    gain = (sensor.vdiff_mv(figures, f"s{SHIFT_MV}") - sensor.vdiff_mv(figures, "s0")) / SHIFT_MV
    return job, (gain, figures["outref_s0"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/window_study.py")
    parser.add_argument("variant", choices=VARIANTS)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"],
                        choices=sizing.CORNERS)
    parser.add_argument("--scale", type=float, default=0.25, help="the fraction of the first layout's wiring")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--test-low", type=float, help="TEST-low time at half VDD in ns, with the high time at 2.5 ns")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    writer, sizes = VARIANTS[arguments.variant]
    text = writer(sizes)
    jobs = [(arguments.variant, text, corner, arguments.vdd, arguments.scale, arguments.test_low, load)
            for corner in arguments.corners for load in ("0", "50")]
    jobs.append((arguments.variant, text, "ff_hot", arguments.vdd, arguments.scale, None, "supply"))
    results = {}
    try:
        with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
            for job, value in pool.map(run, jobs):
                results[(job[2], job[6])] = value
    except (harness.BenchError, wiring.WiringError) as error:
        print(f"window_study: {error}", file=sys.stderr)
        return 1
    for corner in arguments.corners:
        (light, out_light), (loaded, out_loaded) = results[(corner, "0")], results[(corner, "50")]
        print(f"{arguments.variant} {corner} at {arguments.vdd:g} V, K = {arguments.scale:g}: gain {light:.3f} mV/mV "
              f"with no load, {loaded:.3f} with 50 fF; OUTREF {out_light:.3f} and {out_loaded:.3f} V")
    print(f"{arguments.variant} supply at ff_hot and {arguments.vdd:g} V: {results[('ff_hot', 'supply')]:.2f} uA")
    print(f"{arguments.variant} worst gain {min(min(results[(corner, load)][0] for load in ('0', '50')) for corner in arguments.corners):.3f} mV/mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
