# Run as: .venv/bin/python tools/sensor_probe.py STUDY [--netlist FILE] [--corner C ...]
# Studies of the sensor's schematic for doc/nbti_half.rst, with the plan's stimulus.
import argparse
import hashlib
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import emulation, netlist as netlists, sizing, spice  # noqa: E402
from tabcell.benches import sensor  # noqa: E402

RUNS = ROOT / "build" / "sensor_probe"
INSTANCE = "xdut vdd 0 meas test stress outstr outref nbti_sensor"
MOS = ("sg13_lv_pmos", "sg13_lv_nmos")
PULSE_FIVE_NS = sizing.FIRST_EDGE_NS + 4 * sizing.PERIOD_NS


def shifted(path, shift_mv=0):
    return emulation.shift_gate(Path(path).read_text(), shift_mv)


def probed(text, net="OUTSTR"):
    """The netlist with a 0 V source between `net` and each diffusion of a transistor on it, and the
    names of the transistors by source."""
    top = "nbti_sensor"
    ports, instances = netlists.subcircuits(text)[top]
    lines, probes = [f".subckt {top} {' '.join(ports)}"], {}
    for instance in instances:
        nets = list(instance.nets)
        if instance.model in MOS:
            for position, terminal in ((0, "drain"), (2, "source")):
                if nets[position] == net:
                    probe = f"probe_{len(probes) + 1}"
                    nets[position] = probe
                    probes[f"v{probe}"] = f"{instance.name} {terminal}"
                    lines.append(f"v{probe} {probe} {net} 0")
        lines.append(" ".join([instance.name, *nets, instance.model, *instance.parameters]))
    lines.append(f".ends {top}")
    return netlists.replace_subcircuit(text, top, "\n".join(lines)), probes


def leakage(path, corner, volts, folder):
    text, probes = probed(shifted(path))
    (folder / "probed.spice").write_text(text)
    lets = [f"let {name} = i(v.xdut.{name})" for name in probes] + [f"print {name}" for name in probes]
    body = "\n".join(["Vdd vdd 0 {vdd}", "Vmeas meas 0 {vdd}", "Vtest test 0 {vdd}", "Vstress stress 0 {vdd}",
                      f"Vheld outstr 0 {volts}", f"Cref outref 0 {sizing.LOAD_FF}f", INSTANCE,
                      ".control", "op", "let held = i(Vheld)", "print held", *lets, ".endc"])
    figures = spice.run(body, folder, netlists=[folder / "probed.spice"], **sizing._corner(corner))
    # a probe's current flows from the device into OUTSTR; the held source takes what the rest leaves
    for name, device in probes.items():
        print(f"{corner}: {device} on OUTSTR passes {figures[name] * 1e12:+.2f} pA into it")
    print(f"{corner}: the held source at {volts} V takes {figures['held'] * 1e12:+.2f} pA from OUTSTR")


def unit_ff(corner, folder):
    return spice.run(sizing.unit_body(3.0), folder / "unit", **sizing._corner(corner))["unit_ff"]


def seven_pulses(path, corner, folder, shift_mv=0, temperature=None, probes=("v(outstr)",), stop_ns=None):
    (folder / "shifted.spice").write_text(shifted(path, shift_mv))
    stop = stop_ns or sensor.STOP_NS
    body = "\n".join(["Vdd vdd 0 {vdd}", sizing.sources(), INSTANCE, f"Cstr outstr 0 {sizing.LOAD_FF}f",
                      f"Cref outref 0 {sizing.LOAD_FF}f", ".control", f"tran 5p {stop}n",
                      f"wrdata waves.txt {' '.join(probes)}", ".endc"])
    spice.run(body, folder, netlists=[folder / "shifted.spice"], **sizing._corner(corner, temperature))
    rows = np.loadtxt(folder / "waves.txt", ndmin=2)
    return rows[:, 0], [rows[:, 2 * index + 1] for index in range(len(probes))]


def pulse_charges(time, output, capacitance):
    """The charge in fC that each pulse puts on a capacitance of `capacitance` F while TEST is low
    and from its rise to the next fall, from the output's waveform."""
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    last = sizing.FIRST_EDGE_NS + sizing.PULSES * sizing.PERIOD_NS
    if len(time) < 2 or not np.all(np.isfinite(output)) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform is empty, not finite or not in time order")
    if time[0] > sizing.FIRST_EDGE_NS * 1e-9 or time[-1] < last * 1e-9:
        raise ValueError("the waveform does not span the seven pulses")
    charges = []
    for pulse in range(sizing.PULSES):
        falling = (sizing.FIRST_EDGE_NS + pulse * sizing.PERIOD_NS) * 1e-9
        rising = falling + (sizing.TEST_LOW_NS + 2 * sizing.EDGE_NS) * 1e-9
        following = falling + sizing.PERIOD_NS * 1e-9
        charges.append(tuple(capacitance * (np.interp(b, time, output) - np.interp(a, time, output)) * 1e15
                             for a, b in ((falling, rising), (rising, following))))
    return charges


def windows(path, corner, units, folder):
    time, (outstr,) = seven_pulses(path, corner, folder)
    capacitance = (units * unit_ff(corner, folder) + sizing.LOAD_FF) * 1e-15
    for pulse, (low, after) in enumerate(pulse_charges(time, outstr, capacitance), 1):
        print(f"{corner}: pulse {pulse} gives {low:6.2f} fC while TEST is low and {after:6.2f} fC after it rises")


def ramp(path, corner, folder):
    probes = ("v(xdut.str_out)", "v(xdut.ref_out)", "v(outstr)", "v(outref)")
    rising = (PULSE_FIVE_NS + sizing.TEST_LOW_NS + 2 * sizing.EDGE_NS) * 1e-9
    for temperature in (-40, 27, 125):
        run = folder / f"{temperature}C"
        run.mkdir(parents=True, exist_ok=True)
        time, (stressed, reference, outstr, outref) = seven_pulses(path, corner, run, 40, temperature, probes)
        step = [(np.interp((PULSE_FIVE_NS + sizing.PERIOD_NS) * 1e-9, time, out) - np.interp(PULSE_FIVE_NS * 1e-9, time, out))
                * 1e3 for out in (outstr, outref)]
        print(f"{corner} at {temperature} C: x when TEST rises {np.interp(rising, time, stressed):.3f} V stressed, "
              f"{np.interp(rising, time, reference):.3f} V reference; pulse 5 steps OUTSTR by {step[0]:.2f} mV "
              f"and OUTREF by {step[1]:.2f} mV")


def cut_delay_ns(time, cut, vdd=1.2):
    """The time from the last rise of TEST until CUT passes half of `vdd`, and the highest CUT from
    the first pulse to that rise."""
    time, cut = np.asarray(time, dtype=float), np.asarray(cut, dtype=float)
    if len(time) < 2 or not np.all(np.isfinite(cut)) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform is empty, not finite or not in time order")
    last = (sizing.pulses_end_ns() - sizing.EDGE_NS) * 1e-9
    crossing = np.flatnonzero((time > last) & (cut > vdd / 2))
    if not len(crossing):
        raise ValueError("CUT does not pass half of VDD after the last pulse")
    between = cut[(time > sizing.FIRST_EDGE_NS * 1e-9) & (time < last)].max()
    return (time[crossing[0]] - last) * 1e9, between


def timer(path, corner, folder):
    time, (cut,) = seven_pulses(path, corner, folder, probes=("v(xdut.cut)",), stop_ns=sensor.STOP_NS + 60)
    delay, between = cut_delay_ns(time, cut)
    print(f"{corner}: CUT passes 0.6 V {delay:.1f} ns after TEST last rises; it stays below {between:.3f} V during the pulses")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/sensor_probe.py")
    parser.add_argument("study", choices=("leakage", "windows", "ramp", "timer"), help=(
        "leakage: the current that each device with a diffusion on OUTSTR passes into it in the hold, "
        "with OUTSTR held at --volts and MEAS and TEST high; "
        "windows: the charge into OUTSTR in each pulse while TEST is low and after it rises; "
        "ramp: node x of both halves when TEST rises in the fifth pulse, and that pulse's step of each "
        "output, at -40, 27 and 125 C at 40 mV of shift; "
        "timer: the time from the last rise of TEST until CUT passes half of VDD"))
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "nbti_sensor.spice")
    parser.add_argument("--corner", nargs="+", default=["ff_hot"], choices=sizing.CORNERS)
    parser.add_argument("--volts", type=float, default=0.45, help="the held OUTSTR of the leakage study")
    parser.add_argument("--units", type=int, help="C1 units of the netlist, for the windows study")
    arguments = parser.parse_args(argv)
    for corner in arguments.corner:
        # one folder per netlist, so that studies of two netlists can run side by side
        label = hashlib.sha1(str(arguments.netlist.resolve()).encode()).hexdigest()[:8]
        folder = RUNS / arguments.study / label / corner
        folder.mkdir(parents=True, exist_ok=True)
        if arguments.study == "leakage":
            leakage(arguments.netlist, corner, arguments.volts, folder)
        elif arguments.study == "windows":
            if arguments.units is None:
                parser.error("the windows study needs --units")
            windows(arguments.netlist, corner, arguments.units, folder)
        elif arguments.study == "ramp":
            ramp(arguments.netlist, corner, folder)
        else:
            timer(arguments.netlist, corner, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
