import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from tabcell import measure, params, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "nbti_half.spice"
RUNS = ROOT / "build" / "sizing"
PARAMETERS = params.PARAMS_DIR / "nbti_sensor.toml"

CORNERS = {
    "tt": ("tt", "typ", "typ", 27),
    "ss_cold": ("ss", "bcs", "wcs", -40),
    "ff_hot": ("ff", "wcs", "bcs", 125),
    "sf": ("sf", "typ", "typ", 27),
    "fs": ("fs", "typ", "typ", 27),
}
SIZING_CORNER = "ff_hot"
TEMPERATURES = (-40, 0, 27, 85, 125)
SHIFTS_MV = (0, 10, 20, 30, 40)
HELD_VOLTS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
PULSES = 7
LOAD_FF = 50.0
SATURATION_DROP = 0.02
MAX_UNITS = 40

# the bench stimulus of the plan: MEAS rises at 10 ns, TEST falls first at 12.5 ns, 5 ns period, 20 ps edges
STIMULUS = f"""
Vdd vdd 0 {{vdd}}
Vmeas meas 0 pwl(0 0 10n 0 10.02n {{vdd}})
Vmeasb measb 0 pwl(0 {{vdd}} 10n {{vdd}} 10.02n 0)
Vtest test 0 pulse({{vdd}} 0 12.5n 20p 20p 2.48n 5n {PULSES})
xcore vdd 0 test meas measb test out ret nbti_half_core
xbias vdd 0 measb ret nbti_bias
"""
FIRST_EDGE_NS = 12.5
PERIOD_NS = 5.0
END_NS = FIRST_EDGE_NS + PERIOD_NS * PULSES


class SizingError(RuntimeError):
    pass


def shift_mpi(netlist, shift_mv):
    """Copy of the half's netlist with a source of `shift_mv` in series with the gate of mpi.

    The source is positive towards the gate, so that mpi sees its input plus the shift, as an
    aged device with a larger threshold would. Only the core subcircuit's mpi is changed.
    """
    lines = netlist.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == "nbti_half_core"
        elif words and words[0].upper() == ".ENDS":
            inside = False
        elif inside and words == ["xmpi"]:
            terminals = lines[index + 1].split()
            if len(terminals) != 5 or terminals[0] != "+":
                raise SizingError(f"unexpected terminals of xmpi: {lines[index + 1]!r}")
            gate = terminals[2]
            terminals[2] = "mpi_shifted_gate"
            lines[index + 1] = " ".join(terminals)
            lines.insert(index, f"vshift mpi_shifted_gate {gate} dc {shift_mv}m")
            return "\n".join(lines) + "\n"
    raise SizingError("the netlist has no xmpi in nbti_half_core")


def _corner(name, temperature=None):
    process, res, cap, temp = CORNERS[name]
    return dict(process=process, res=res, cap=cap, temp=temp if temperature is None else temperature)


def _run(job):
    """One ngspice run in its own folder: (folder, netlist text, deck body, corner settings)."""
    folder, netlist, body, corner = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    return spice.run(body, folder, netlists=[folder / "cells.spice"], **corner)


def run_all(jobs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_run, jobs))


def held_body(volts):
    """OUT held at `volts`; the charge of all pulses into the holding source is printed."""
    return STIMULUS + f"""
Vheld out 0 dc {volts}
.tran 5p {END_NS + 1}n
.meas tran charge integ i(Vheld) from={FIRST_EDGE_NS - 0.5}n to={END_NS}n
"""


def pulse_body():
    """One test pulse with OUT held at VSS: the peak of n1, the current of mp3 then, and the pulse width."""
    body = STIMULUS.replace(f" 5n {PULSES})", " 5n 1)")
    return body + f"""
Vheld out 0 dc 0
.tran 2p {FIRST_EDGE_NS + PERIOD_NS}n
.meas tran n1_rest find v(xcore.n1) at={FIRST_EDGE_NS - 0.05}n
.meas tran n1_peak max v(xcore.n1) from={FIRST_EDGE_NS}n to={FIRST_EDGE_NS + PERIOD_NS}n
.meas tran peak_time when v(xcore.n1)=n1_peak from={FIRST_EDGE_NS}n to={FIRST_EDGE_NS + PERIOD_NS}n
.meas tran current_peak find i(Vheld) at=peak_time
.meas tran half_level param='0.5*(n1_rest+n1_peak)'
.meas tran width_start when v(xcore.n1)=half_level rise=1 from={FIRST_EDGE_NS}n
.meas tran width_end when v(xcore.n1)=half_level fall=1 from={FIRST_EDGE_NS}n
.meas tran pulse_width param='width_end-width_start'
.meas tran charge integ i(Vheld) from={FIRST_EDGE_NS - 0.5}n to={FIRST_EDGE_NS + PERIOD_NS - 0.5}n
"""


def unit_body(side_um):
    """AC capacitance of one cap_cmim unit at the corner."""
    return f"""
xunit top 0 cap_cmim w={side_um}u l={side_um}u
Vac top 0 dc 0 ac 1
.ac lin 1 1meg 1meg
.meas ac current find i(Vac) at=1meg
.meas ac unit_ff param='abs(current)/(2*3.141592653589793*1meg)*1e15'
"""


def transient_body(c1_units, side_um, load_ff):
    """The seven pulses into C1 and the read-out load; OUT is read after the last pulse."""
    units = "\n".join(f"xc1_{index} out 0 cap_cmim w={side_um}u l={side_um}u" for index in range(c1_units))
    load = f"Cload out 0 {load_ff}f" if load_ff else ""
    return STIMULUS + units + "\n" + load + f"""
.tran 5p {END_NS + 3}n
.meas tran out_end find v(out) at={END_NS + 2}n
"""


def charge_curve(charges_pc):
    """Charge per pulse against the held output voltage, as (volts, pC) pairs, from integrals of i(Vheld)."""
    # the holding source takes the current that mp3 delivers, so its current is negative
    return [(volts, -charge * 1e12 / PULSES) for volts, charge in charges_pc]


def interpolate(curve, volts):
    points = sorted(curve)
    if volts <= points[0][0]:
        return points[0][1]
    for (v0, q0), (v1, q1) in zip(points, points[1:]):
        if v0 <= volts <= v1:
            return q0 + (q1 - q0) * (volts - v0) / (v1 - v0)
    return points[-1][1]


def saturation_voltage(curve, drop=SATURATION_DROP):
    """The output voltage at which the charge per pulse has fallen by `drop` from its value at 0 V."""
    points = sorted(curve)
    target = (1 - drop) * points[0][1]
    if points[0][1] <= 0:
        raise SizingError("the charge per pulse at 0 V is not positive")
    for (v0, q0), (v1, q1) in zip(points, points[1:]):
        if q0 >= target > q1:
            return v0 + (v1 - v0) * (q0 - target) / (q0 - q1)
    raise SizingError(f"the charge per pulse never falls by {drop:.0%} below {points[-1][0]} V")


def accumulate(curve, capacitance_ff, pulses=PULSES):
    """Output after `pulses` packets, each taken from the charge curve at the output it starts from."""
    volts = 0.0
    for _ in range(pulses):
        volts += interpolate(curve, volts) * 1e3 / capacitance_ff
    return volts


def smallest_units(curve, unit_ff, limit_volts, load_ff=0.0):
    """The fewest C1 units for which the last pulse ends below `limit_volts`."""
    for units in range(1, MAX_UNITS + 1):
        if accumulate(curve, units * unit_ff + load_ff) < limit_volts:
            return units
    raise SizingError(f"even {MAX_UNITS} units saturate the integrator")


def predicted_response(curves, capacitance_ff):
    """Vdiff in mV for each shift, from the charge curves of one corner."""
    reference = accumulate(curves[0], capacitance_ff)
    return [(reference - accumulate(curves[shift], capacitance_ff)) * 1e3 for shift in SHIFTS_MV]


def study(netlist, sizes, workers):
    """All runs of the sizing, returned as a dict of figures per corner."""
    side = sizes["integrator"]["c1_unit"]
    shifted = {shift: shift_mpi(netlist, shift) for shift in SHIFTS_MV}

    # charge per pulse against the held output, and one pulse, at every corner
    jobs, keys = [], []
    for corner in CORNERS:
        for shift in SHIFTS_MV:
            for volts in HELD_VOLTS:
                jobs.append((RUNS / "held" / corner / f"{shift}mV_{volts}V", shifted[shift], held_body(volts), _corner(corner)))
                keys.append(("held", corner, shift, volts))
        jobs.append((RUNS / "pulse" / corner, shifted[0], pulse_body(), _corner(corner)))
        keys.append(("pulse", corner, 0, None))
        jobs.append((RUNS / "unit" / corner, "", unit_body(side), _corner(corner)))
        keys.append(("unit", corner, 0, None))
    results = dict(zip(keys, run_all(jobs, workers)))

    figures = {}
    for corner in CORNERS:
        curves = {shift: charge_curve([(volts, results[("held", corner, shift, volts)]["charge"]) for volts in HELD_VOLTS])
                  for shift in SHIFTS_MV}
        pulse = results[("pulse", corner, 0, None)]
        figures[corner] = {
            "curves": curves,
            "unit_ff": results[("unit", corner, 0, None)]["unit_ff"],
            "charge_pc": curves[0][0][1],
            "single_charge_pc": -pulse["charge"] * 1e12,
            "current_peak_ua": -pulse["current_peak"] * 1e6,
            "pulse_width_ps": pulse["pulse_width"] * 1e12,
            "vmax": saturation_voltage(curves[0]),
        }
    return figures


def choose(figures):
    """C1 units: the fewest for which Mp3 stays saturated through the seventh pulse at ff_hot, with no read-out load."""
    corner = figures[SIZING_CORNER]
    units = smallest_units(corner["curves"][0], corner["unit_ff"], corner["vmax"], load_ff=0.0)
    with_load = smallest_units(corner["curves"][0], corner["unit_ff"], corner["vmax"], load_ff=LOAD_FF)
    return units, with_load


def predictions(figures, units):
    """Predicted Vdiff, gain and linearity at every corner, with C1 and with half of C1, both with 50 fF of load."""
    table = {}
    for corner, values in figures.items():
        row = {}
        for label, count in (("c1", units), ("half_c1", units / 2)):
            capacitance = count * values["unit_ff"] + LOAD_FF
            response = predicted_response(values["curves"], capacitance)
            row[label] = {
                "vdiff_mv": response,
                "gain": measure.gain(SHIFTS_MV, response),
                "linearity_pct": measure.linearity_pct(SHIFTS_MV, response),
                "out_end_mv": accumulate(values["curves"][0], capacitance) * 1e3,
            }
        row["tau_ns"] = (units * values["unit_ff"] + LOAD_FF) * values["vmax"] / values["current_peak_ua"] * 1e-3 * 1e3
        table[corner] = row
    return table


def transients(netlist, sizes, units, workers):
    """The seven-pulse bench of the half with the chosen C1, at every corner and at the five temperatures at tt."""
    side = sizes["integrator"]["c1_unit"]
    shifted = {shift: shift_mpi(netlist, shift) for shift in SHIFTS_MV}
    cases = [(corner, None) for corner in CORNERS] + [("tt", temperature) for temperature in TEMPERATURES]
    jobs, keys = [], []
    for corner, temperature in cases:
        for shift in SHIFTS_MV:
            label = corner if temperature is None else f"tt_{temperature}C"
            jobs.append((RUNS / "transient" / label / f"{shift}mV", shifted[shift], transient_body(units, side, LOAD_FF),
                         _corner(corner, temperature)))
            keys.append((label, shift))
    results = dict(zip(keys, run_all(jobs, workers)))
    table = {}
    for label in dict.fromkeys(key[0] for key in keys):
        outs = [results[(label, shift)]["out_end"] for shift in SHIFTS_MV]
        response = [(outs[0] - out) * 1e3 for out in outs]
        table[label] = {"out_end_mv": outs[0] * 1e3, "gain": measure.gain(SHIFTS_MV, response),
                        "linearity_pct": measure.linearity_pct(SHIFTS_MV, response)}
    gains = [table[f"tt_{temperature}C"]["gain"] for temperature in TEMPERATURES]
    table["gain_change_pct"] = (max(gains) - min(gains)) / table["tt_27C"]["gain"] * 100 if table["tt_27C"]["gain"] else None
    return table


def write_units(path, units):
    """Set c1_units of the [integrator] table, leaving the rest of the file as it is."""
    text = Path(path).read_text()
    table = re.search(r"^\[integrator\]\n(.*?)(?=^\[|\Z)", text, re.MULTILINE | re.DOTALL)
    if table is None or not re.search(r"^c1_units = \d+$", table.group(1), re.MULTILINE):
        raise SizingError(f"{path} has no c1_units in an [integrator] table")
    body = re.sub(r"^c1_units = \d+$", f"c1_units = {units}", table.group(1), flags=re.MULTILINE)
    Path(path).write_text(text[:table.start(1)] + body + text[table.end(1):])


def main(argv=None):
    from tabcell.blocks import nbti_sensor

    parser = argparse.ArgumentParser(prog="python -m tabcell.sizing")
    parser.add_argument("--check", action="store_true", help="fail unless the committed C1 is the one chosen now")
    parser.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)

    if not NETLIST.exists():
        raise SizingError(f"{NETLIST} does not exist; run make first")
    netlist = NETLIST.read_text()
    sizes = nbti_sensor.read(PARAMETERS)
    figures = study(netlist, sizes, arguments.workers)
    units, with_load = choose(figures)
    committed = sizes["integrator"]["c1_units"]
    print(f"C1: {units} units of {sizes['integrator']['c1_unit']} um ({units * figures[SIZING_CORNER]['unit_ff']:.1f} fF at {SIZING_CORNER}); "
          f"{with_load} units would do with the 50 fF read-out load")
    for corner, values in figures.items():
        print(f"{corner}: charge per pulse {values['charge_pc'] * 1e3:.1f} fC, Vmax {values['vmax']:.3f} V, "
              f"peak {values['current_peak_ua']:.1f} uA over {values['pulse_width_ps']:.0f} ps")
    if arguments.check:
        if units != committed:
            print(f"FAIL the parameter file holds {committed} C1 units, the sizing chooses {units}")
            return 1
        print(f"PASS the parameter file holds the {units} C1 units that the sizing chooses")
        return 0

    write_units(PARAMETERS, units)
    table = predictions(figures, units)
    for corner, row in table.items():
        half = row["half_c1"]["linearity_pct"]
        print(f"{corner}: predicted gain {row['c1']['gain']:.3f} mV/mV, with half of C1 the linearity is "
              f"{'undefined' if half is None else f'{half:.2f} %'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
