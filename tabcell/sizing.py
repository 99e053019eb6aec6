import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from tabcell import emulation, measure, params, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "nbti_sensor.spice"
RUNS = ROOT / "build" / "sizing"
REPORT = ROOT / "doc" / "nbti_half_sizing.rst"
PARAMETERS = params.PARAMS_DIR / "nbti_sensor.toml"

# the five corners of the limits file and two crossings, each with the passives of its corner
CORNERS = {
    "tt": ("tt", "typ", "typ", 27),
    "ss_cold": ("ss", "bcs", "wcs", -40),
    "ff_hot": ("ff", "wcs", "bcs", 125),
    "sf": ("sf", "typ", "typ", 27),
    "fs": ("fs", "typ", "typ", 27),
    "ss_hot": ("ss", "bcs", "wcs", 125),
    "ff_cold": ("ff", "wcs", "bcs", -40),
}
CROSSINGS = ("ss_hot", "ff_cold")
SIZING_CONDITIONS = ("tt", "ss_cold", "ff_hot", "sf", "fs", "ff_cold")

# Over the six sizing conditions the least readings at the committed count and one fewer fall at
# ff_cold and ff_hot, so the check in CI runs only at these two. The full search prints a line when
# that changes.
CHECK_CONDITIONS = ("ff_cold", "ff_hot")
TEMPERATURES = (-40, 0, 27, 85, 125)
TIMING_CORNERS = ("tt", "ss_cold")
TIMING_CHANGE = 0.05
SHIFTS_MV = (0, 10, 20, 30, 40)
HELD_VOLTS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
PULSES = 7
HOLD_NS = 2000
LOAD_FF = 50.0
LOADS_FF = (0.0, LOAD_FF)
SATURATION_DROP = 0.02
RULE_SHIFT_MV = 40
MAX_UNITS = 60

# C1 of each half fills whole columns of the common-centroid array, two columns a half, so that
# the array can only draw an even count: the rule steps through even counts
UNIT_STEP = 2
SUPPLY_LIMIT_UA = 25.0

# the bench stimulus of the plan: MEAS rises at 10 ns, TEST falls first at 12.5 ns, 5 ns period, 20 ps edges
MEAS_RISE_NS = 10.0
FIRST_EDGE_NS = 12.5
PERIOD_NS = 5.0
EDGE_NS = 0.02
TEST_LOW_NS = 2.48
END_NS = FIRST_EDGE_NS + PERIOD_NS * PULSES
PULSE_WAVES = "pulse.txt"

# the sensor with its C1 units taken out, so that a run can hold both outputs or give them any C1
PARTS = "nbti_sensor_parts"
PORTS = ("VDD", "VSS", "MEAS", "TEST", "STRESS", "OUTSTR", "OUTREF")


class SizingError(RuntimeError):
    pass


def sensor_parts(netlist, pairs=None, c1=False):
    """The sensor flat, without its C1 units unless `c1`, and with a capacitor across each pair of nets of
    `pairs` ({(net, net): fF}), such as the wiring allowance."""
    from tabcell import netlist as netlists

    if "nbti_sensor" not in netlists.subcircuits(netlist):
        raise SizingError("the netlist has no subcircuit nbti_sensor")
    leaves = [leaf for leaf in netlists.flatten(netlist, "nbti_sensor") if c1 or not re.search(r"\.xc1_\d+$", leaf.path)]
    lines = [f".subckt {PARTS} {' '.join(PORTS)}", *(netlists.element_line(leaf) for leaf in leaves)]
    lines += [f"cwire_{index} {first} {second} {farads:g}f"
              for index, ((first, second), farads) in enumerate((pairs or {}).items(), start=1)]
    return "\n".join(lines + [f".ends {PARTS}"]) + "\n"


def with_allowance(netlist):
    """`sensor_parts` with the wiring allowance of the conversion added (tabcell.wiring)."""
    from tabcell import wiring

    return sensor_parts(netlist, wiring.allowance_pairs(netlist))


def shifted(netlist, shift_mv):
    """The netlist of `sensor_parts` with the gate-side shift of the stressed Mpi."""
    return emulation.shift_gate(netlist, shift_mv, top=PARTS)


def _instance():
    return f"xdut vdd 0 meas test stress outstr outref {PARTS}"


def sources(test_low_ns=TEST_LOW_NS, pulses=PULSES, first_edge_ns=FIRST_EDGE_NS, stress="{vdd}", meas_fall_ns=None,
            test_high_ns=None):
    """MEAS, the test pulses and STRESS, as the plan's bench stimulus gives them. STRESS is high unless
    `stress` gives another level or waveform, and MEAS stays high unless `meas_fall_ns` says when it falls.
    TEST stays high for the rest of the 5 ns period unless `test_high_ns` gives its high time."""
    fall = f" {meas_fall_ns}n {{vdd}} {meas_fall_ns + EDGE_NS}n 0" if meas_fall_ns is not None else ""
    period = PERIOD_NS if test_high_ns is None else test_low_ns + test_high_ns + 2 * EDGE_NS
    return f"""Vmeas meas 0 pwl(0 0 {MEAS_RISE_NS}n 0 {MEAS_RISE_NS + EDGE_NS}n {{vdd}}{fall})
Vtest test 0 pulse({{vdd}} 0 {first_edge_ns}n {EDGE_NS}n {EDGE_NS}n {test_low_ns:.4f}n {period:g}n {pulses})
Vstress stress 0 {stress}"""


def stimulus(test_low_ns=TEST_LOW_NS, pulses=PULSES):
    """The supply, the sources, and the sensor with its outputs left to the deck."""
    return f"""
Vdd vdd 0 {{vdd}}
{sources(test_low_ns, pulses)}
{_instance()}
"""


def pulses_end_ns(test_low_ns=TEST_LOW_NS):
    """The end of the seventh test pulse, where TEST is back at VDD."""
    return FIRST_EDGE_NS + PERIOD_NS * (PULSES - 1) + test_low_ns + 2 * EDGE_NS


def supply_lines(test_low_ns=TEST_LOW_NS):
    """Average current from VDD from MEAS rising to the end of the seventh test pulse."""
    return f".meas tran supply avg i(Vdd) from={MEAS_RISE_NS}n to={pulses_end_ns(test_low_ns):.4f}n"


def supply_figures(figures):
    """Supply current of the sensor in uA, positive out of VDD."""
    return {"sensor": -figures["supply"] * 1e6}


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


def held_body(volts, step="5p"):
    """Both outputs held at `volts`; the charge of all pulses into the source that holds OUTSTR is printed."""
    return stimulus() + f"""
Vheld outstr 0 dc {volts}
Vheldref outref 0 dc {volts}
.tran {step} {END_NS + 1}n
.meas tran charge integ i(Vheld) from={FIRST_EDGE_NS - 0.5}n to={END_NS}n
"""


def pulse_body():
    """One test pulse with both outputs held at VSS; the current into OUTSTR is written for the pulse figures."""
    return stimulus(pulses=1) + f"""
Vheld outstr 0 dc 0
Vheldref outref 0 dc 0
.control
tran 2p {FIRST_EDGE_NS + PERIOD_NS}n
wrdata {PULSE_WAVES} i(Vheld)
.endc
"""


def pulse_figures(path, test_low_ns=TEST_LOW_NS):
    """The current limit of one pulse, the time from TEST falling until the current reaches half of it,
    the charge of the pulse, and the rectangle of the limit over the time left until TEST rises."""
    import numpy as np

    time, waves = measure.read_wrdata(path, ["current"])
    start, end = FIRST_EDGE_NS * 1e-9, (FIRST_EDGE_NS + PERIOD_NS) * 1e-9
    rising = (FIRST_EDGE_NS + EDGE_NS + test_low_ns) * 1e-9
    # the current that msource delivers flows into the holding source at its positive end
    current = waves["current"]
    window = (time >= start) & (time <= rising)
    if not window.any():
        raise SizingError(f"{path} holds no sample while TEST is low")
    charge = measure.window_average(time, current, start - 0.5e-9, end - 0.5e-9) * PERIOD_NS * 1e-9

    # a pulse whose current starts only after TEST rises has no limit and no onset
    limit = float(current[window].max())
    if limit <= 0:
        return {"limit_ua": 0.0, "onset_ns": None, "charge_pc": charge * 1e12, "estimate_pc": 0.0}
    above = np.flatnonzero(window & (current >= limit / 2))
    onset = _crossing(time, current, above[0] - 1, limit / 2)
    return {"limit_ua": limit * 1e6, "onset_ns": (onset - start) * 1e9, "charge_pc": charge * 1e12,
            "estimate_pc": limit * (rising - onset) * 1e12}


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


def output_load(c1_units, side_um, load_ff):
    """C1 as cap_cmim units on each output and the read-out load beside it."""
    lines = []
    for output in ("outstr", "outref"):
        lines += [f"xc1_{output}_{index} {output} 0 cap_cmim w={side_um}u l={side_um}u" for index in range(c1_units)]
        if load_ff:
            lines.append(f"Cload_{output} {output} 0 {load_ff}f")
    return "\n".join(lines)


def transient_body(c1_units, side_um, load_ff, test_low_ns=TEST_LOW_NS):
    """The seven pulses into C1 and the read-out load; OUT is read after the last pulse, the supplies over the pulses."""
    return stimulus(test_low_ns) + output_load(c1_units, side_um, load_ff) + f"""
.tran 5p {END_NS + 3}n
.meas tran out_end find v(outstr) at={END_NS + 2}n
{supply_lines(test_low_ns)}
"""


def hold_body(c1_units, side_um, load_ff):
    """The seven pulses, then TEST high and MEAS high until HOLD_NS: the output must stay where it ended."""
    return stimulus() + output_load(c1_units, side_um, load_ff) + f"""
.tran 5p {HOLD_NS}n
.meas tran out_end find v(outstr) at={END_NS + 2}n
.meas tran out_held find v(outstr) at={HOLD_NS - 1}n
"""


def charge_curve(charges):
    """Charge per pulse against the held output voltage, as (volts, pC) pairs, from integrals of i(Vheld)."""
    return [(volts, charge * 1e12 / PULSES) for volts, charge in charges]


def interpolate(curve, volts):
    """Charge per pulse at an output of `volts`; above the highest held output none is counted, so that a
    prediction never carries the output past what the curve has measured."""
    points = sorted(curve)
    if volts <= points[0][0]:
        return points[0][1]
    for (v0, q0), (v1, q1) in zip(points, points[1:]):
        if v0 <= volts <= v1:
            return q0 + (q1 - q0) * (volts - v0) / (v1 - v0)
    return 0.0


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


def study(netlist, sizes, workers, conditions=tuple(CORNERS), shifts=SHIFTS_MV, pulses=True):
    """Charge curves, the unit capacitance and the single-pulse figures, as a dict of figures per condition."""
    side = sizes["integrator"]["c1_unit"]
    edited = {shift: shifted(netlist, shift) for shift in shifts}

    # charge per pulse against the held output at every condition
    jobs, keys = [], []
    for corner in conditions:
        for shift in shifts:
            for volts in HELD_VOLTS:
                jobs.append((RUNS / "held" / corner / f"{shift}mV_{volts}V", edited[shift], held_body(volts), _corner(corner)))
                keys.append(("held", corner, shift, volts))
        jobs.append((RUNS / "unit" / corner, "", unit_body(side), _corner(corner)))
        keys.append(("unit", corner, 0, None))
        if pulses:
            jobs.append((RUNS / "pulse" / corner, edited[0], pulse_body(), _corner(corner)))
            keys.append(("pulse", corner, 0, None))
    results = dict(zip(keys, run_all(jobs, workers)))

    figures = {}
    for corner in conditions:
        curves = {shift: charge_curve([(volts, results[("held", corner, shift, volts)]["charge"]) for volts in HELD_VOLTS])
                  for shift in shifts}
        figures[corner] = {
            "curves": curves,
            "unit_ff": results[("unit", corner, 0, None)]["unit_ff"],
            "charge_pc": curves[0][0][1],
            "vmax": saturation_voltage(curves[0]),
        }
    if pulses:
        for corner in conditions:
            figures[corner]["pulse"] = pulse_figures(RUNS / "pulse" / corner / PULSE_WAVES)
    return figures


def predicted_gain(curves, capacitance_ff, shift_mv=RULE_SHIFT_MV):
    """Two-point gain in mV/mV after seven pulses into `capacitance_ff`, from the charge curves."""
    if 0 not in curves or shift_mv not in curves:
        raise SizingError(f"the charge curves at 0 and {shift_mv} mV of shift are both needed")
    return (accumulate(curves[0], capacitance_ff) - accumulate(curves[shift_mv], capacitance_ff)) * 1e3 / shift_mv


def readings(figures, units, conditions):
    """The least predicted gain with no read-out load and with the 50 fF load over `conditions`, each
    with the condition where it falls."""
    missing = [corner for corner in conditions if corner not in figures]
    if missing:
        raise SizingError(f"no charge curves at {', '.join(missing)}")
    least = {}
    for load in LOADS_FF:
        gains = {corner: predicted_gain(figures[corner]["curves"], units * figures[corner]["unit_ff"] + load)
                 for corner in conditions}
        corner = min(conditions, key=gains.get)
        least[load] = (gains[corner], corner)
    return least


def saturated(figures, units, conditions=SIZING_CONDITIONS):
    """Whether `units` of C1 saturate the reading: the least gain with no read-out load falls below the
    least gain with the 50 fF load, so that saturation, and not the load, sets the weakest reading."""
    least = readings(figures, units, conditions)
    return least[0.0][0] < least[LOAD_FF][0]


def choose(figures, conditions=SIZING_CONDITIONS, step=UNIT_STEP):
    """C1 units: one step more than the largest count of the step that saturates the reading, and the
    condition whose reading with no load was the least at that count, where saturation last set the
    weakest reading."""
    # Counted down from the largest count, since a deeply saturated reading can cross the loaded one
    # again at a count of one or two.
    largest = MAX_UNITS - MAX_UNITS % step
    if saturated(figures, largest, conditions):
        raise SizingError(f"even {largest} units saturate the reading")
    for units in range(largest - step, 0, -step):
        if saturated(figures, units, conditions):
            return units + step, readings(figures, units, conditions)[0.0][1]
    return step, readings(figures, step, conditions)[0.0][1]


def holds(figures, units, conditions=CHECK_CONDITIONS, step=UNIT_STEP):
    """Whether the rule keeps `units` of C1 at `conditions`: `units` is a count of the step, one step
    fewer saturates the reading and `units` does not."""
    if units % step:
        return False
    return (units == step or saturated(figures, units - step, conditions)) and not saturated(figures, units, conditions)


def worst_gains(figures, units):
    """The least predicted gain over every condition and both loads at `units`, with where it falls."""
    table = {(corner, load): predicted_gain(values["curves"], units * values["unit_ff"] + load)
             for corner, values in figures.items() for load in LOADS_FF}
    key = min(table, key=table.get)
    return table[key], key


def factors(figures, units, condition):
    """Each factor of the gain at every condition, after the plan's estimate
    gain = Vmax(sizing) * dQ/Q * Q / Q(sizing) * C1 / (C1 + 50 fF) / 40 mV."""
    largest = figures[condition]["charge_pc"]
    table = {}
    for corner, values in figures.items():
        charge = values["curves"][0][0][1]
        change = (charge - values["curves"][40][0][1]) / charge
        capacitance = units * values["unit_ff"]
        row = {"vmax": values["vmax"], "change": change, "charge_ratio": charge / largest,
               "load_factor": capacitance / (capacitance + LOAD_FF)}
        row["estimate"] = figures[condition]["vmax"] * change * row["charge_ratio"] * row["load_factor"] / 40e-3
        table[corner] = row
    return table


def predictions(figures, units):
    """Predicted Vdiff, gain, linearity and output at every corner, with C1 and with half of C1 (the
    halve_c1 fault, whose patch takes the whole half of the count), each with no load and with 50 fF."""
    table = {}
    for corner, values in figures.items():
        row = {}
        for label, count in (("c1", units), ("half_c1", units // 2)):
            for load in LOADS_FF:
                capacitance = count * values["unit_ff"] + load
                response = predicted_response(values["curves"], capacitance)
                row[(label, load)] = {
                    "vdiff_mv": response,
                    "gain": measure.gain(SHIFTS_MV, response),
                    "linearity_pct": measure.linearity_pct(SHIFTS_MV, response),
                    "out_end_mv": accumulate(values["curves"][0], capacitance) * 1e3,
                }
        table[corner] = row
    return table


def transients(netlist, sizes, units, workers):
    """The seven-pulse bench of the sensor with the chosen C1: at every condition with each load, at the five
    temperatures at tt, and with a shorter and a longer TEST-low time; and the hold at every condition."""
    side = sizes["integrator"]["c1_unit"]
    edited = {shift: shifted(netlist, shift) for shift in SHIFTS_MV}
    cases = {corner: (corner, None, TEST_LOW_NS, LOAD_FF) for corner in CORNERS}
    cases.update({f"{corner}_light": (corner, None, TEST_LOW_NS, 0.0) for corner in CORNERS})
    cases.update({f"tt_{temperature}C": ("tt", temperature, TEST_LOW_NS, LOAD_FF) for temperature in TEMPERATURES})
    for corner in TIMING_CORNERS:
        for label, factor in (("short", 1 - TIMING_CHANGE), ("long", 1 + TIMING_CHANGE)):
            cases[f"{corner}_{label}"] = (corner, None, TEST_LOW_NS * factor, LOAD_FF)
    jobs, keys = [], []
    for label, (corner, temperature, low, load) in cases.items():
        for shift in SHIFTS_MV:
            jobs.append((RUNS / "transient" / label / f"{shift}mV", edited[shift], transient_body(units, side, load, low),
                         _corner(corner, temperature)))
            keys.append((label, shift))
    for corner in CORNERS:
        jobs.append((RUNS / "hold" / corner, netlist, hold_body(units, side, LOAD_FF), _corner(corner)))
        keys.append(("hold", corner))
    results = dict(zip(keys, run_all(jobs, workers)))

    table = {"hold_mv": {corner: (results[("hold", corner)]["out_held"] - results[("hold", corner)]["out_end"]) * 1e3
                         for corner in CORNERS}}
    for label in cases:
        outs = [results[(label, shift)]["out_end"] for shift in SHIFTS_MV]
        response = [(outs[0] - out) * 1e3 for out in outs]
        table[label] = {"out_end_mv": outs[0] * 1e3, "gain": measure.gain(SHIFTS_MV, response),
                        "linearity_pct": measure.linearity_pct(SHIFTS_MV, response),
                        "supply_ua": supply_figures(results[(label, 0)])}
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


def _worse(*values):
    """The largest of `values`, or None when any is undefined, so that a missing figure is never read as 0."""
    return None if any(value is None for value in values) else max(values)


def _number(value, digits):
    return "undefined" if value is None else f"{value:.{digits}f}"


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def _verdict(value, limit, lower):
    if value is None:
        return "which is undefined, so the row is not met."
    met = value >= limit if lower else value <= limit
    return "which meets the row." if met else "which misses the row."


def report(sizes, figures, choice, table, gain_factors, runs, commit):
    """The sizing report in reStructuredText."""
    units, condition = choice
    side = sizes["integrator"]["c1_unit"]
    sizing = figures[condition]

    # the worse load of each condition, from the seven-pulse bench
    gains = {corner: min(runs[corner]["gain"], runs[f"{corner}_light"]["gain"]) for corner in CORNERS}
    worst = min(CORNERS, key=gains.get)
    corners = [corner for corner in CORNERS if corner not in CROSSINGS]
    worst_corner = min(corners, key=gains.get)
    neighbours = [count for count in (units - UNIT_STEP, units, units + UNIT_STEP) if count >= 1]
    least = {count: worst_gains(figures, count) for count in neighbours}
    change = runs["gain_change_pct"]
    supply = {corner: runs[corner]["supply_ua"]["sensor"] for corner in CORNERS}
    heaviest = max(corners, key=supply.get)
    halves = {corner: max((table[corner][("half_c1", load)]["linearity_pct"] for load in LOADS_FF
                           if table[corner][("half_c1", load)]["linearity_pct"] is not None), default=None)
              for corner in CORNERS}
    largest_half = max((value for value in halves.values() if value is not None), default=None)
    timing = {corner: {label: runs[f"{corner}_{label}"]["gain"] / runs[corner]["gain"] * 100 - 100
                       for label in ("short", "long")} for corner in TIMING_CORNERS}
    text = [
        ".. generated by python -m tabcell.sizing; edit tabcell/sizing.py, not this file",
        "",
        "Integrator sizing of the sensor",
        "===============================",
        "",
        f"Every figure here comes from ``python -m tabcell.sizing`` on commit {commit}, with the sizes of "
        "``tabcell/params/nbti_sensor.toml`` and the schematic netlist ``build/netlist/nbti_sensor.spice`` with the "
        "wiring allowance of ``tabcell/params/nbti_wiring_allowance.toml`` added. The runs drive MEAS and TEST from ideal "
        "sources, with STRESS high, into the whole sensor with its C1 units taken out, so that both outputs can be held "
        "or given any C1. They are pre-layout figures, not sign-off figures. "
        "ss_hot is the ss corner at 125 C and ff_cold the ff corner at -40 C, each with the passives of its corner.",
        "",
        "C1",
        "--",
        "",
        f"C1 is {units} cap_cmim units of {side:g} um in each half, {units * sizing['unit_ff']:.1f} fF at {condition}. "
        "Without saturation a lighter read-out load always reads more, since the charge meets less capacitance. "
        "C1 saturates the reading when the least gain with no load, over "
        f"{', '.join(SIZING_CONDITIONS)}, falls below the least gain with the 50 fF load over the same conditions, "
        "so that saturation at the condition of most charge, and not the load, sets the weakest reading. "
        f"C1 is the fewest units that do not saturate the reading, counted in steps of {UNIT_STEP}, since each half "
        f"fills whole columns of the common-centroid array, and {condition} gave the least reading with no load "
        "one step fewer (second review, case 1, and fourth review, U1). "
        "Each gain of the rule is predicted from the charge curves below at 0 and 40 mV of shift.",
        "",
        _table(["C1 units", "least predicted gain (mV/mV)", "where"],
               [[str(count), f"{least[count][0]:.3f}", f"{least[count][1][0]}, {least[count][1][1]:g} fF"]
                for count in neighbours]),
        "The table gives the least gain that the charge curves predict over all seven conditions and both loads "
        "at the chosen count and one step fewer and more.",
        "",
        "The charge per pulse is the charge of all seven pulses into OUTSTR held at a fixed voltage, divided by seven. "
        "Vmax is the held output at which it has fallen by 2 %, where msource leaves saturation. "
        "The single-pulse figures come from a run with one pulse and both outputs held at VSS. "
        "The current limit is the largest current into OUTSTR while TEST is low, and the onset the time from TEST falling "
        "until the current reaches half of it. The limit times the time from the onset until TEST rises is the "
        "rectangle that the charge would fill if the replica did not end it; the ratio of the two shows how much of "
        "the TEST-low time the window takes.",
        "",
        _table(["condition", "charge per pulse (fC)", "Vmax (V)", "current limit (uA)", "onset (ns)",
                "one pulse (fC)", "rectangle to TEST rising (fC)"],
               [[corner, f"{values['charge_pc'] * 1e3:.2f}", f"{values['vmax']:.3f}",
                 f"{values['pulse']['limit_ua']:.2f}", _number(values['pulse']['onset_ns'], 2),
                 f"{values['pulse']['charge_pc'] * 1e3:.2f}", f"{values['pulse']['estimate_pc'] * 1e3:.2f}"]
                for corner, values in figures.items()]),
        "Gain",
        "----",
        "",
        "The gain is the least-squares slope of Vdiff against the gate-side shift of the stressed Mpi over 0 to 40 mV, "
        "where Vdiff is OUTSTR after seven pulses at no shift less OUTSTR at the shift, with C1 and with "
        "no load or 50 fF of load on each output. "
        "The transient columns come from the seven-pulse bench. The predicted columns come from the charge-per-pulse curves, "
        "each packet taken at the output that it starts from, and they are the second simulation that the transient figures "
        f"are held against. Half of C1, {units // 2} units, is predicted only, for the halve_c1 fault, "
        "as the worse linearity of the two loads.",
        "",
        _table(["condition", "output after seven pulses, 50 fF (mV)", "gain, 50 fF (mV/mV)",
                "predicted, 50 fF (mV/mV)", "gain, no load (mV/mV)", "predicted, no load (mV/mV)", "linearity (%)",
                "predicted linearity, half of C1 (%)"],
               [[corner, f"{runs[corner]['out_end_mv']:.0f}", _number(runs[corner]["gain"], 3),
                 _number(table[corner][("c1", LOAD_FF)]["gain"], 3), _number(runs[f"{corner}_light"]["gain"], 3),
                 _number(table[corner][("c1", 0.0)]["gain"], 3),
                 _number(_worse(runs[corner]["linearity_pct"], runs[f"{corner}_light"]["linearity_pct"]), 2),
                 _number(halves[corner], 2)] for corner in CORNERS]),
        f"The factors below are those of the plan's estimate of the gain, Vmax at {condition} times dQ/Q for 40 mV times "
        f"Q over Q at {condition} times C1/(C1 + 50 fF), over 40 mV. Q is the charge per pulse into a held output at VSS. "
        "The estimate leaves out that the seventh pulse ends a little below Vmax, since C1 is a whole number of units.",
        "",
        _table(["condition", "Vmax (V)", "dQ/Q for 40 mV (%)", f"Q / Q at {condition}", "C1/(C1 + 50 fF)", "estimate (mV/mV)"],
               [[corner, f"{row['vmax']:.3f}", f"{row['change'] * 100:.2f}", f"{row['charge_ratio']:.3f}",
                 f"{row['load_factor']:.3f}", f"{row['estimate']:.3f}"] for corner, row in gain_factors.items()]),
        _table(["temperature at tt (C)", "output after seven pulses (mV)", "gain (mV/mV)", "linearity (%)"],
               [[str(temperature), f"{runs[f'tt_{temperature}C']['out_end_mv']:.0f}",
                 _number(runs[f"tt_{temperature}C"]["gain"], 3), _number(runs[f"tt_{temperature}C"]["linearity_pct"], 2)]
                for temperature in TEMPERATURES]),
        "Supply current",
        "--------------",
        "",
        "The supply current is the average current from VDD from MEAS rising to the end of the seventh test pulse, "
        "as the limits file defines it, in the seven-pulse run without shift, with 50 fF on each output.",
        "",
        _table(["condition", "sensor (uA)"], [[corner, f"{supply[corner]:.2f}"] for corner in CORNERS]),
        "TEST timing",
        "-----------",
        "",
        f"The seven-pulse bench was run with the TEST-low time {TIMING_CHANGE * 100:g} % shorter and "
        f"{TIMING_CHANGE * 100:g} % longer than the nominal {TEST_LOW_NS} ns, with the 5 ns period kept.",
        "",
        _table(["corner", "gain, nominal (mV/mV)", "gain, shorter (mV/mV)", "change (%)", "gain, longer (mV/mV)", "change (%)"],
               [[corner, _number(runs[corner]["gain"], 3), _number(runs[f"{corner}_short"]["gain"], 3),
                 f"{timing[corner]['short']:+.1f}", _number(runs[f"{corner}_long"]["gain"], 3),
                 f"{timing[corner]['long']:+.1f}"] for corner in TIMING_CORNERS]),
        "Hold",
        "----",
        "",
        f"After the seventh pulse TEST stays high, so mhold and msource are off and OUT keeps its charge for as long as "
        f"MEAS stays high. The longest MEAS-high time checked is {HOLD_NS / 1000:g} us. The table gives the change of OUTSTR "
        "from 2 ns after the seventh pulse to that time, with no shift (second review, case 2).",
        "",
        _table(["condition", "change of OUTSTR (mV)"], [[corner, f"{runs['hold_mv'][corner]:.2f}"] for corner in CORNERS]),
        "Against the specification",
        "-------------------------",
        "",
        f"The gain row asks for at least 0.5 mV/mV at every corner with either load. Among the five corners the sensor "
        f"reaches {gains[worst_corner]:.3f} mV/mV at {worst_corner}, "
        + _verdict(gains[worst_corner], 0.5, lower=True)
        + f" With the crossings its least gain is {gains[worst]:.3f} mV/mV, at {worst}. "
        + f"The temperature row allows a change of 15 %. The gain at tt changes by {_number(change, 1)} % from -40 to 125 C, "
        + _verdict(change, 15, lower=False)
        + f" The supply row allows {SUPPLY_LIMIT_UA:g} uA. The sensor draws at most "
        f"{supply[heaviest]:.2f} uA, at {heaviest}, "
        + _verdict(supply[heaviest], SUPPLY_LIMIT_UA, lower=False)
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
    netlist = with_allowance(NETLIST.read_text())
    sizes = nbti_sensor.read(PARAMETERS)
    committed = sizes["integrator"]["c1_units"]
    if arguments.check:
        # the check needs only the two curves of the rule at the conditions that set it
        figures = study(netlist, sizes, arguments.workers, conditions=CHECK_CONDITIONS, shifts=(0, RULE_SHIFT_MV),
                        pulses=False)
        where = " and ".join(CHECK_CONDITIONS)
        for units in (committed - UNIT_STEP, committed):
            if units >= 1:
                least = readings(figures, units, CHECK_CONDITIONS)
                print(f"{units} units at {where}: least gain {least[0.0][0]:.3f} mV/mV with no load ({least[0.0][1]}), "
                      f"{least[LOAD_FF][0]:.3f} with {LOAD_FF:g} fF ({least[LOAD_FF][1]})")
        if not holds(figures, committed):
            print(f"FAIL at {where} the rule does not choose the {committed} C1 units of the parameter file")
            return 1
        print(f"PASS at {where} {UNIT_STEP} units fewer saturate the reading and the {committed} C1 units of the "
              "parameter file do not")
        return 0

    figures = study(netlist, sizes, arguments.workers)
    units, condition = choose(figures)
    print(f"C1: {units} units of {sizes['integrator']['c1_unit']} um ({units * figures[condition]['unit_ff']:.1f} fF "
          f"at {condition})")
    setting = {where for _, where in readings(figures, max(units - UNIT_STEP, 1), SIZING_CONDITIONS).values()}
    if not setting <= set(CHECK_CONDITIONS):
        print(f"the rule is set at {', '.join(sorted(setting))}, so CHECK_CONDITIONS must name them for make sizing-check")
    for corner, values in figures.items():
        pulse = values["pulse"]
        print(f"{corner}: charge per pulse {values['charge_pc'] * 1e3:.1f} fC, Vmax {values['vmax']:.3f} V, "
              f"current limit {pulse['limit_ua']:.1f} uA from {_number(pulse['onset_ns'], 2)} ns")

    commit = _commit()
    write_units(PARAMETERS, units)
    table = predictions(figures, units)
    runs = transients(netlist, sizes, units, arguments.workers)
    for corner in CORNERS:
        print(f"{corner}: gain {_number(runs[corner]['gain'], 3)} mV/mV with 50 fF, "
              f"{_number(runs[corner + '_light']['gain'], 3)} with no load, "
              f"predicted {_number(table[corner][('c1', LOAD_FF)]['gain'], 3)} and "
              f"{_number(table[corner][('c1', 0.0)]['gain'], 3)}, sensor supply {runs[corner]['supply_ua']['sensor']:.2f} uA")
    print(f"gain change from -40 to 125 C at tt: {_number(runs['gain_change_pct'], 1)} %")
    print("OUT change while held: " + ", ".join(f"{corner} {value:.2f} mV" for corner, value in runs["hold_mv"].items()))
    REPORT.write_text(report(sizes, figures, (units, condition), table, factors(figures, units, condition), runs, commit))
    print(f"wrote {PARAMETERS.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
