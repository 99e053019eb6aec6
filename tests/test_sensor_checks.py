import numpy as np
import pytest

from conftest import model_header
from tabcell import sizing
from tabcell.benches import harness, sensor, settle, supply
from tabcell.blocks import nbti_sensor
from tabcell.kits import sg13g2


@pytest.fixture
def prepared(sensor_netlist, tmp_path):
    (tmp_path / "cells.spice").write_text(sensor_netlist)
    shifted, sources = sensor.prepare(tmp_path, tmp_path / "cells.spice")
    return tmp_path, model_header(tmp_path), shifted, sources


def test_the_valid_time_against_a_plain_crossing(prepared):
    # the second reading of the settle run: the first sample after the last one outside the band
    folder, header, shifted, sources = prepared
    deck = sensor.deck("settle", header, shifted, sizing.LOAD_FF, settle.control(sources))
    harness.run(folder, "settle", deck)
    valid = settle.figures_of(folder / settle.WAVES)["valid_ns"]

    rows = np.loadtxt(folder / settle.WAVES)
    time, vdiff = rows[:, 0], rows[:, 1] - rows[:, 3]
    outside = [index for index in range(len(time)) if abs(vdiff[index] - vdiff[-1]) > settle.BAND_MV * 1e-3]
    last = outside[-1]
    entry_ns = time[last + 1] * 1e9 - sizing.MEAS_RISE_NS
    step_ns = (time[last + 1] - time[last]) * 1e9
    print(f"valid time {valid:.3f} ns from the bench, {entry_ns:.3f} ns from the plain crossing, step {step_ns:.4f} ns")
    assert abs(valid - entry_ns) <= step_ns


def supply_run(folder, header, shifted, probes):
    # the shifted netlist is flat, so an inner net of a half is named with underscores
    harness.run(folder, "supply", supply.deck(header, shifted, probes))
    measured = supply.figures_of(folder / supply.WAVES, 1.2)["idd_meas_ua"]
    rows = np.loadtxt(folder / "probes.txt", ndmin=2)
    assert rows.shape[1] == 2 * len(probes), "ngspice wrote a probe that the netlist lacks"
    return measured, rows[:, 0], {name: rows[:, 2 * index + 1] for index, name in enumerate(probes)}


def area(table, name):
    return table[name]["width"] * table[name]["fingers"] * table[name]["length"]


def output_charge(sizes, volts):
    units, side = sizes["integrator"]["c1_units"], sizes["integrator"]["c1_unit"]
    return (units * (side * side * 1.5 + 4 * side * 0.04) + sizing.LOAD_FF) * 1e-15 * volts


def test_the_supply_current_against_a_hand_sum(prepared):
    # The charges that VDD delivers while MEAS is high, summed by hand: once a pulse the gates on
    # the input of each half, on node x and on the replica node up to their peaks, the gate of
    # msource in each half and the gates that RUN drives, and the charge into each C1 and its load.
    folder, header, shifted, _ = prepared
    probes = ("v(xdut.str_out)", "v(xdut.ref_out)", "v(xdut.xr)", "v(outstr)", "v(outref)")
    measured, time, waves = supply_run(folder, header, shifted, probes)
    sizes = nbti_sensor.read()
    devices, logic = sizes["devices"], sizes["logic"]
    nmos, pmos = sg13g2.gate_capacitance("nmos") * 1e-15, sg13g2.gate_capacitance("pmos") * 1e-15
    vdd, start, end = 1.2, sizing.MEAS_RISE_NS * 1e-9, sizing.pulses_end_ns() * 1e-9
    window = (time >= start) & (time <= end)

    def pulse_peaks(wave):
        return float(np.mean([wave[(time >= (sizing.FIRST_EDGE_NS + sizing.PERIOD_NS * pulse) * 1e-9)
                                   & (time <= (sizing.FIRST_EDGE_NS + sizing.PERIOD_NS * pulse + sizing.TEST_LOW_NS) * 1e-9)].max()
                              for pulse in range(sizing.PULSES)]))

    hand = 0.0
    for x, out in (("v(xdut.str_out)", "v(outstr)"), ("v(xdut.ref_out)", "v(outref)")):
        x_charge = (pmos * area(devices, "mp1") + nmos * area(devices, "mn1")) * pulse_peaks(waves[x])
        gate_charge = vdd * (pmos * area(devices, "mpi") + nmos * area(devices, "mni") + pmos * area(devices, "mswitch")
                             + nmos * area(devices, "mreset") + pmos * area(logic, "pmos") + nmos * area(logic, "nmos")
                             + pmos * area(devices, "msource") + pmos * area(devices, "mprun")
                             + nmos * area(devices, "mnrun"))
        hand += sizing.PULSES * (x_charge + gate_charge) + output_charge(sizes, float(waves[out][window][-1]))
    replica = (pmos * area(devices, "mp1r") + nmos * area(devices, "mn1r")) * pulse_peaks(waves["v(xdut.xr)"])
    hand = (hand + sizing.PULSES * replica) / (end - start)
    print(f"supply while measuring: {measured:.2f} uA from the bench, {hand * 1e6:.2f} uA by hand")
    assert 0.7 < hand * 1e6 / measured < 1.3


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: C1 with its load carries well under half of the supply charge")
def test_the_supply_current_against_the_charge_of_c1_alone(prepared):
    folder, header, shifted, _ = prepared
    probes = ("v(outstr)", "v(outref)")
    measured, time, waves = supply_run(folder, header, shifted, probes)
    sizes = nbti_sensor.read()
    start, end = sizing.MEAS_RISE_NS * 1e-9, sizing.pulses_end_ns() * 1e-9
    window = (time >= start) & (time <= end)
    outputs = sum(output_charge(sizes, float(waves[out][window][-1])) for out in ("v(outstr)", "v(outref)"))
    hand = outputs / (end - start)
    print(f"supply while measuring: {measured:.2f} uA from the bench, {hand * 1e6:.2f} uA from C1 and the loads")
    assert 0.7 < hand * 1e6 / measured < 1.3


def test_the_hold_drift_at_ff_hot_against_the_leakage_into_out(sensor_netlist, tmp_path):
    # The settle run at ff_hot gives the rise of OUTSTR late in the hold. An operating point of the
    # sensor in the same state (MEAS and TEST high) with OUTSTR held at the voltage of the run gives
    # the current that the off msource and mndisch leave into OUT; that current over 1.7 us and the
    # output's capacitance must give the same rise within a factor of 1.5.
    (tmp_path / "cells.spice").write_text(sensor_netlist)
    shifted, sources = sensor.prepare(tmp_path, tmp_path / "cells.spice")
    header = model_header(tmp_path, "ff_hot")
    deck = sensor.deck("settle at ff_hot", header, shifted, sizing.LOAD_FF, settle.control(sources))
    harness.run(tmp_path, "settle", deck)
    rows = np.loadtxt(tmp_path / settle.WAVES)
    time, outstr = rows[:, 0], rows[:, 3]
    start, end = 300e-9, (sizing.MEAS_RISE_NS + settle.HOLD_NS) * 1e-9
    held = float(np.interp(start, time, outstr))
    rise = float(np.interp(end, time, outstr)) - held

    sizes = nbti_sensor.read()
    capacitance = output_capacitance(tmp_path, sizes, "ff_hot")
    leak_deck = "\n".join([
        "* leakage into OUT in the hold", f".include {header}", f".include {shifted}",
        "Vdd vdd 0 {vdd}", "Vmeas meas 0 {vdd}", "Vtest test 0 {vdd}", "Vstress stress 0 {vdd}",
        f"Vheld outstr 0 {held}", "xdut vdd 0 meas test stress outstr outref nbti_sensor",
        f"Cref outref 0 {sizing.LOAD_FF}f", ".control", "op", "let leak = i(Vheld)", "print leak", ".endc", ".end"])
    figures = harness.run(tmp_path, "leak", leak_deck, ["leak"])
    # i(Vheld) is positive where the circuit pushes current into the held node
    predicted = figures["leak"] * (end - start) / capacitance
    print(f"OUTSTR rose {rise * 1e3:.3f} mV from 300 ns to the end of the hold; {figures['leak'] * 1e12:.2f} pA "
          f"into {capacitance * 1e15:.1f} fF predicts {predicted * 1e3:.3f} mV")
    assert rise > 0 and 1 / 1.5 < predicted / rise < 1.5


def output_capacitance(folder, sizes, corner):
    """C1 of one half at `corner`, from an AC run of one unit, and the 50 fF read-out load, in F."""
    unit = sizing._run((folder / "unit", "", sizing.unit_body(sizes["integrator"]["c1_unit"]), sizing._corner(corner)))
    return (sizes["integrator"]["c1_units"] * unit["unit_ff"] + sizing.LOAD_FF) * 1e-15
