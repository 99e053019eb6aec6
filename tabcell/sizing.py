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
REPORT = ROOT / "doc" / "nbti_half_sizing.rst"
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
HOLD_NS = 2000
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
xbias vdd 0 meas measb ret nbti_bias
"""
FIRST_EDGE_NS = 12.5
PULSE_WAVES = "pulse.txt"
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
    """One test pulse with OUT held at VSS; n1 and the current into OUT are written for the pulse figures."""
    body = STIMULUS.replace(f" 5n {PULSES})", " 5n 1)")
    return body + f"""
Vheld out 0 dc 0
.control
tran 2p {FIRST_EDGE_NS + PERIOD_NS}n
wrdata {PULSE_WAVES} v(xcore.n1) i(Vheld)
.endc
"""


def pulse_figures(path):
    """Rest and peak of n1, its width at half height and the charge of the pulse into OUT."""
    import numpy as np

    time, waves = measure.read_wrdata(path, ["n1", "current"])
    start, end = FIRST_EDGE_NS * 1e-9, (FIRST_EDGE_NS + PERIOD_NS) * 1e-9
    rest = float(np.interp(start - 50e-12, time, waves["n1"]))
    window = (time >= start) & (time <= end)
    peak_index = np.flatnonzero(window)[np.argmax(waves["n1"][window])]
    peak = waves["n1"][peak_index]
    half = 0.5 * (rest + peak)
    if peak - rest < 1e-3:
        raise SizingError(f"n1 rises only {(peak - rest) * 1e3:.2f} mV in the pulse")
    before = np.flatnonzero(window[:peak_index] & (waves["n1"][:peak_index] < half))
    after = peak_index + np.flatnonzero(waves["n1"][peak_index:] < half)
    if len(before) == 0 or len(after) == 0:
        raise SizingError("the n1 pulse does not cross its half height on both sides")
    rise = _crossing(time, waves["n1"], before[-1], half)
    fall = _crossing(time, waves["n1"], after[0] - 1, half)
    # the current that mp3 delivers flows into the holding source at its positive end
    charge = measure.window_average(time, waves["current"], start - 0.5e-9, end - 0.5e-9) * PERIOD_NS * 1e-9
    return {"n1_rest_mv": rest * 1e3, "n1_peak_mv": peak * 1e3, "pulse_width_ps": (fall - rise) * 1e12, "charge_pc": charge * 1e12}


def instance_blocks(netlist, subcircuit, names):
    """The lines of the named instances of one subcircuit, each with its continuation lines."""
    blocks, current, inside = {}, None, False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == subcircuit
            current = None
        elif words and words[0].upper() == ".ENDS":
            inside, current = False, None
        elif inside and words and not line.startswith("+"):
            current = words[0] if words[0] in names else None
            if current:
                blocks[current] = [line]
        elif inside and current and line.startswith("+"):
            blocks[current].append(line)
    missing = [name for name in names if name not in blocks]
    if missing:
        raise SizingError(f"{subcircuit} has no {', '.join(missing)}")
    return "\n".join(line for name in names for line in blocks[name])


def operating_body(netlist, n1_volts):
    """Mn2, Mp2 and Mp3 of the core alone, with n1 held at `n1_volts` and Mp3's drain at VSS."""
    devices = instance_blocks(netlist, "nbti_half_core", ["xmn2", "xmp2", "xmp3"])
    return f"""
.subckt mirror_alone VDD VSS n1 d3
{devices}
.ends
Vdd vdd 0 {{vdd}}
Vn1 n1 0 dc {n1_volts}
xmirror vdd 0 n1 d3 mirror_alone
Vheld d3 0 dc 0
.control
op
let current_ua = i(Vheld) * 1e6
print current_ua
.endc
"""


def _crossing(time, values, index, level):
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def unit_body(side_um):
    """AC capacitance of one cap_cmim unit at the corner."""
    return f"""
xunit top 0 cap_cmim w={side_um}u l={side_um}u
Vac top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit_ff = abs(imag(i(Vac))) / (2 * 3.141592653589793 * 1e6) * 1e15
print unit_ff
.endc
"""


def transient_body(c1_units, side_um, load_ff):
    """The seven pulses into C1 and the read-out load; OUT is read after the last pulse."""
    units = "\n".join(f"xc1_{index} out 0 cap_cmim w={side_um}u l={side_um}u" for index in range(c1_units))
    load = f"Cload out 0 {load_ff}f" if load_ff else ""
    return STIMULUS + units + "\n" + load + f"""
.tran 5p {END_NS + 3}n
.meas tran out_end find v(out) at={END_NS + 2}n
"""


def hold_body(c1_units, side_um, load_ff):
    """The seven pulses, then TEST high and MEAS high until HOLD_NS: the output must stay where it ended."""
    body = transient_body(c1_units, side_um, load_ff)
    body = body[:body.index(".tran")]
    return body + f"""
.tran 5p {HOLD_NS}n
.meas tran out_end find v(out) at={END_NS + 2}n
.meas tran out_held find v(out) at={HOLD_NS - 1}n
"""


def charge_curve(charges):
    """Charge per pulse against the held output voltage, as (volts, pC) pairs, from integrals of i(Vheld)."""
    return [(volts, charge * 1e12 / PULSES) for volts, charge in charges]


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

    pulses = {corner: pulse_figures(RUNS / "pulse" / corner / PULSE_WAVES) for corner in CORNERS}
    currents = run_all([(RUNS / "operating" / corner, netlist, operating_body(netlist, pulses[corner]["n1_peak_mv"] / 1e3),
                         _corner(corner)) for corner in CORNERS], workers)

    figures = {}
    for corner, current in zip(CORNERS, currents):
        curves = {shift: charge_curve([(volts, results[("held", corner, shift, volts)]["charge"]) for volts in HELD_VOLTS])
                  for shift in SHIFTS_MV}
        pulse = dict(pulses[corner], operating_ua=current["current_ua"])
        pulse["estimate_pc"] = pulse["operating_ua"] * pulse["pulse_width_ps"] * 1e-6
        figures[corner] = {
            "curves": curves,
            "unit_ff": results[("unit", corner, 0, None)]["unit_ff"],
            "charge_pc": curves[0][0][1],
            "pulse": pulse,
            "current_peak_ua": pulse["operating_ua"],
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
        # fF times V over uA is ns
        row["tau_ns"] = (units * values["unit_ff"] + LOAD_FF) * values["vmax"] / values["current_peak_ua"]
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
    for corner in CORNERS:
        jobs.append((RUNS / "hold" / corner, netlist, hold_body(units, side, LOAD_FF), _corner(corner)))
        keys.append(("hold", corner))
    results = dict(zip(keys, run_all(jobs, workers)))
    table = {"hold_mv": {corner: (results[("hold", corner)]["out_held"] - results[("hold", corner)]["out_end"]) * 1e3
                         for corner in CORNERS}}
    for label in dict.fromkeys(key[0] for key in keys if key[0] != "hold"):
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


def _commit():
    import subprocess

    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizingError("git can't name the commit that this run belongs to")
    return result.stdout.strip()


def _number(value, digits):
    return "undefined" if value is None else f"{value:.{digits}f}"


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def report(sizes, figures, units, with_load, table, runs, commit):
    """The sizing report in reStructuredText."""
    side = sizes["integrator"]["c1_unit"]
    ff = figures[SIZING_CORNER]
    worst = min(CORNERS, key=lambda corner: runs[corner]["gain"])
    change = runs["gain_change_pct"]
    halves = {corner: table[corner]["half_c1"]["linearity_pct"] for corner in CORNERS}
    largest_half = max((value for value in halves.values() if value is not None), default=None)
    text = [
        ".. generated by python -m tabcell.sizing; edit tabcell/sizing.py, not this file",
        "",
        "Integrator sizing of one sensor half",
        "====================================",
        "",
        f"Every figure here comes from ``python -m tabcell.sizing`` on commit {commit}, with the sizes of "
        "``tabcell/params/nbti_sensor.toml`` and the schematic netlist ``build/netlist/nbti_half.spice``. "
        "The runs use the bench stimulus of the plan with ideal MEAS, MEASB and TEST sources, and one half with its own bias. "
        "They are pre-layout figures of one half, not sign-off figures of the sensor.",
        "",
        "C1",
        "--",
        "",
        f"C1 is {units} cap_cmim units of {side:g} um, {units * ff['unit_ff']:.1f} fF at {SIZING_CORNER}. "
        f"It is the fewest units for which the seventh pulse ends below Vmax at {SIZING_CORNER} with no read-out load, "
        f"so a reader lighter than 50 fF can't drive Mp3 out of saturation (second review, case 1). "
        f"With the full 50 fF counted, {with_load} units would do. "
        f"The plan's area goal leaves about 40 fF a half, so this C1 is {units * ff['unit_ff'] / 40:.1f} times that budget.",
        "",
        "Vmax is the held output at which the charge per pulse has fallen by 2 % as Mp3 leaves saturation. "
        "The charge per pulse is the charge of all seven pulses into the held output, divided by seven, "
        "so it includes what Mn2 conducts between the pulses. "
        "The single-pulse figures come from a run with one pulse and the output held at VSS. "
        "The Mp3 current at the n1 peak is the operating point of Mn2, Mp2 and Mp3 alone with n1 held at the peak, "
        "and that current times the n1 width at half height is the hand estimate of one pulse's charge. "
        "The time constant is (C1 + 50 fF) Vmax over that current.",
        "",
        _table(["corner", "charge per pulse (fC)", "Vmax (V)", "n1 rest / peak (mV)", "n1 width (ps)",
                "Mp3 at the n1 peak (uA)", "one pulse (fC)", "peak times width (fC)", "time constant (ns)"],
               [[corner, f"{values['charge_pc'] * 1e3:.2f}", f"{values['vmax']:.3f}",
                 f"{values['pulse']['n1_rest_mv']:.0f} / {values['pulse']['n1_peak_mv']:.0f}",
                 f"{values['pulse']['pulse_width_ps']:.0f}", f"{values['pulse']['operating_ua']:.2f}",
                 f"{values['pulse']['charge_pc'] * 1e3:.2f}", f"{values['pulse']['estimate_pc'] * 1e3:.2f}",
                 f"{table[corner]['tau_ns']:.1f}"]
                for corner, values in figures.items()]),
        "Gain",
        "----",
        "",
        "The gain of the half is the least-squares slope of Vdiff against the gate-side shift of Mpi over 0 to 40 mV, "
        "where Vdiff is the output after seven pulses at no shift less the output at the shift, with C1 and 50 fF of load. "
        "The transient columns come from the seven-pulse bench. The predicted columns come from the charge-per-pulse curves, "
        "each packet taken at the output that it starts from, and they are the second simulation that the transient figures "
        "are held against. Half of C1 is predicted only, for the halve_c1 fault.",
        "",
        _table(["corner", "output after seven pulses (mV)", "gain (mV/mV)", "predicted gain (mV/mV)", "linearity (%)",
                "predicted linearity, half of C1 (%)"],
               [[corner, f"{runs[corner]['out_end_mv']:.0f}", _number(runs[corner]["gain"], 3),
                 _number(table[corner]["c1"]["gain"], 3), _number(runs[corner]["linearity_pct"], 2),
                 _number(halves[corner], 2)] for corner in CORNERS]),
        _table(["temperature at tt (C)", "output after seven pulses (mV)", "gain (mV/mV)", "linearity (%)"],
               [[str(temperature), f"{runs[f'tt_{temperature}C']['out_end_mv']:.0f}",
                 _number(runs[f"tt_{temperature}C"]["gain"], 3), _number(runs[f"tt_{temperature}C"]["linearity_pct"], 2)]
                for temperature in TEMPERATURES]),
        "Hold",
        "----",
        "",
        f"After the seventh pulse TEST stays high, mhold is off, and OUT should keep its charge for as long as MEAS stays high. "
        f"The longest MEAS-high time checked is {HOLD_NS / 1000:g} us. The table gives the change of OUT from 2 ns after the "
        "seventh pulse to that time, with no shift (second review, case 2).",
        "",
        _table(["corner", "change of OUT (mV)"], [[corner, f"{runs['hold_mv'][corner]:.2f}"] for corner in CORNERS]),
        "Against the specification",
        "-------------------------",
        "",
        f"The gain row asks for at least 0.5 mV/mV at every corner. The half reaches {runs[worst]['gain']:.3f} mV/mV at "
        f"{worst}, its worst corner, "
        + ("which meets the row." if runs[worst]["gain"] >= 0.5 else f"which misses the row by {0.5 - runs[worst]['gain']:.3f} mV/mV.")
        + f" The temperature row allows a change of 15 %. The gain at tt changes by {_number(change, 1)} % from -40 to 125 C"
        + (", which meets the row." if change is not None and change <= 15 else ", which misses the row.")
        + " The linearity row allows 10 % of span."
        + f" With half of C1 the predicted linearity reaches at most {_number(largest_half, 2)} %, "
        + ("so the halve_c1 fault would be caught." if largest_half is not None and largest_half > 10
           else "so the halve_c1 fault would not be caught by the linearity row and stays a listed miss."),
        "",
    ]
    return "\n".join(text)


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
        pulse = values["pulse"]
        print(f"{corner}: charge per pulse {values['charge_pc'] * 1e3:.1f} fC, Vmax {values['vmax']:.3f} V, "
              f"Mp3 {pulse['operating_ua']:.1f} uA at the n1 peak over {pulse['pulse_width_ps']:.0f} ps")
    if arguments.check:
        if units != committed:
            print(f"FAIL the parameter file holds {committed} C1 units, the sizing chooses {units}")
            return 1
        print(f"PASS the parameter file holds the {units} C1 units that the sizing chooses")
        return 0

    commit = _commit()
    write_units(PARAMETERS, units)
    table = predictions(figures, units)
    runs = transients(netlist, sizes, units, arguments.workers)
    for corner in CORNERS:
        print(f"{corner}: gain {_number(runs[corner]['gain'], 3)} mV/mV, predicted {_number(table[corner]['c1']['gain'], 3)}, "
              f"half of C1 linearity {_number(table[corner]['half_c1']['linearity_pct'], 2)} %")
    print(f"gain change from -40 to 125 C at tt: {_number(runs['gain_change_pct'], 1)} %")
    print("OUT change while held: " + ", ".join(f"{corner} {value:.2f} mV" for corner, value in runs["hold_mv"].items()))
    REPORT.write_text(report(sizes, figures, units, with_load, table, runs, commit))
    print(f"wrote {PARAMETERS.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
