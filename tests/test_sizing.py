import shutil

import pytest

from conftest import ROOT
from tabcell import measure, sizing
from tabcell.blocks import nbti_sensor
from tabcell.sizing import SizingError


def test_the_sizing_shifts_only_the_core_mpi_of_the_half(half_netlist):
    from tabcell import emulation

    text = sizing.shifted(sizing.half_parts(half_netlist), 40)
    assert emulation.sources(text) == ["vshift_1"]
    shifted = [line for line in text.splitlines() if " shift_gate_1 " in line]
    assert [line.split()[0] for line in shifted if line.startswith("x")] == ["xcore_xmpi"]
    assert "vshift_1 shift_gate_1 str_in dc 40m" in text.splitlines()


def test_the_parts_of_the_half_sit_on_their_own_supplies(half_netlist):
    from tabcell import netlist

    leaves = netlist.flatten(sizing.half_parts(half_netlist), sizing.PARTS)
    supplies = {leaf.path.split(".")[0]: leaf.nets[2] for leaf in leaves
                if leaf.model == "sg13_lv_pmos" and leaf.path.endswith((".xmpa", ".xmpi", ".xmcascref"))}
    assert supplies == {"xcontrol": "vddcontrol", "xmux": "vddmux", "xcore": "vdd", "xbias": "vddbias"}


def test_saturation_voltage_by_hand():
    # flat at 10 fC to 0.5 V, then falling 1 fC per 100 mV: 2 % is lost 20 mV past the knee
    curve = [(0.0, 0.010), (0.5, 0.010), (0.6, 0.009), (0.7, 0.008)]
    assert sizing.saturation_voltage(curve) == pytest.approx(0.52)
    assert sizing.saturation_voltage(list(reversed(curve))) == pytest.approx(0.52)


def test_saturation_voltage_needs_a_drop():
    with pytest.raises(SizingError, match="never falls"):
        sizing.saturation_voltage([(0.0, 0.010), (1.0, 0.0099)])
    with pytest.raises(SizingError, match="not positive"):
        sizing.saturation_voltage([(0.0, 0.0), (1.0, -0.001)])


def test_accumulation_of_equal_packets_by_hand():
    # seven packets of 10 fC into 100 fF give 700 mV
    assert sizing.accumulate([(0.0, 0.010), (1.2, 0.010)], 100.0) == pytest.approx(0.7)


def test_fewest_units_just_past_the_limit():
    curve = [(0.0, 0.010), (1.2, 0.010)]
    # 70 fC over n units of 14 fF: 5 units give 1.0 V, 6 units 0.833 V
    assert sizing.smallest_units(curve, 14.0, 0.9) == 6
    assert sizing.smallest_units(curve, 14.0, 1.01) == 5
    assert sizing.smallest_units(curve, 14.0, 0.9, load_ff=50.0) == 2


def clipped(charge_fc):
    """Charge curves that stay flat to 0.95 V and stop at 1.0 V, with 10 % less charge at 40 mV of shift."""
    def curve(charge):
        return [(0.0, charge * 1e-3), (0.95, charge * 1e-3), (1.0, 0.0), (1.2, 0.0)]
    return {0: curve(charge_fc), 40: curve(0.9 * charge_fc)}


def condition(charge_fc):
    return {"curves": clipped(charge_fc), "unit_ff": 10.0, "charge_pc": charge_fc * 1e-3}


def test_the_rule_just_past_the_limit():
    # 10 fC a pulse into units of 10 fF: 6 units reach 1.0 V before the seventh packet with no
    # load and read -50 mV, against 58 mV into 7 units and 50 fF (gain 1.46); 7 units read 100 mV
    curves = clipped(10.0)
    assert sizing.predicted_gain(curves, 70.0) == pytest.approx(2.5)
    assert sizing.predicted_gain(curves, 120.0) == pytest.approx(7 / 120 * 1e3 / 40)
    assert sizing.predicted_gain(curves, 60.0) == pytest.approx(-1.25)
    figures = {"a": condition(10.0)}
    assert sizing.saturated(figures, 6, ("a",)) and not sizing.saturated(figures, 7, ("a",))
    assert sizing.choose(figures, ("a",)) == (7, "a")


def test_outputs_within_the_curves_never_saturate_the_reading():
    # 70 fC into one unit of 100 fF ends at 0.7 V, inside the curve
    flat = {0: [(0.0, 0.010), (1.2, 0.010)], 40: [(0.0, 0.009), (1.2, 0.009)]}
    assert sizing.choose({"a": {"curves": flat, "unit_ff": 100.0}}, ("a",)) == (1, "a")


def test_no_charge_is_counted_above_the_highest_held_output():
    # 70 fC into 50 fF would reach 1.4 V, but the curve ends at 1.1 V: the sixth packet starts at
    # 1.0 V and ends at 1.2 V, and the seventh adds nothing
    assert sizing.accumulate([(0.0, 0.010), (1.1, 0.010)], 50.0) == pytest.approx(1.2)


def test_the_count_is_one_above_the_largest_saturated_count(monkeypatch):
    # a deeply saturated reading at one unit may cross the loaded reading again, so the search runs down
    monkeypatch.setattr(sizing, "saturated", lambda figures, units, conditions: units == 2)
    monkeypatch.setattr(sizing, "readings", lambda figures, units, conditions: {0.0: (0.1, "a"), 50.0: (0.2, "a")})
    assert sizing.choose({}, ("a",)) == (3, "a")


def test_the_condition_of_most_charge_sets_c1_in_either_order():
    # half the charge alone would do with 4 units, since 3 units clip its reference at 1.0 V; with
    # both, 7 units are needed, and the light condition's 50 fF reading (0.73) is the least
    heavy, light = condition(10.0), condition(5.0)
    assert sizing.choose({"b": light}, ("b",)) == (4, "b")
    assert sizing.choose({"a": heavy, "b": light}, ("a", "b")) == (7, "a")
    assert sizing.choose({"a": light, "b": heavy}, ("a", "b")) == (7, "b")
    least = sizing.readings({"a": heavy, "b": light}, 7, ("a", "b"))
    assert least[50.0] == (pytest.approx(3.5 / 120 * 1e3 / 40), "b")


def test_the_least_gain_is_found_in_either_order():
    heavy, light = condition(10.0), condition(5.0)
    # with 6 units the heavy condition reads -1.25 with no load, the least of all
    assert sizing.worst_gains({"a": heavy, "b": light}, 6) == (pytest.approx(-1.25), ("a", 0.0))
    assert sizing.worst_gains({"a": light, "b": heavy}, 6) == (pytest.approx(-1.25), ("b", 0.0))


def test_the_rule_needs_both_curves_and_every_condition():
    with pytest.raises(SizingError, match="40 mV"):
        sizing.choose({"a": {"curves": {0: clipped(10.0)[0]}, "unit_ff": 10.0}}, ("a",))
    with pytest.raises(SizingError, match="no charge curves at b"):
        sizing.choose({"a": condition(10.0)}, ("a", "b"))


def test_garbled_curves_fail():
    garbled = {0: [(0.0, "ten"), (1.2, 0.010)], 40: [(0.0, 0.009), (1.2, 0.009)]}
    with pytest.raises(TypeError):
        sizing.choose({"a": {"curves": garbled, "unit_ff": 10.0}}, ("a",))


def test_units_are_written_into_the_parameter_file(tmp_path):
    copy = tmp_path / "nbti_sensor.toml"
    shutil.copy(sizing.PARAMETERS, copy)
    sizing.write_units(copy, 17)
    text = copy.read_text()
    assert "c1_units = 17" in text
    assert text.replace("c1_units = 17", "") == sizing.PARAMETERS.read_text().replace(
        f"c1_units = {nbti_sensor.read()['integrator']['c1_units']}", "")


def test_a_file_without_units_is_refused(tmp_path):
    copy = tmp_path / "nbti_sensor.toml"
    copy.write_text("[integrator]\nc1_unit = 3.0\n")
    with pytest.raises(SizingError, match="c1_units"):
        sizing.write_units(copy, 3)


# Listed miss: in the first pulse of the committed half most of the charge flows after TEST rises,
# from the source node of mp3 before mtie stops it, and VCASC has not come down yet, so the
# rectangle counts about a fifth of the pulse's charge at tt (doc/nbti_half_sizing.rst).
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the first pulse's charge is mostly its tail after TEST rises")
def test_charge_per_pulse_against_the_limit_times_the_time_after_onset(tmp_path):
    netlist = sizing.half_parts((ROOT / "build" / "netlist" / "nbti_half.spice").read_text())
    sizing._run((tmp_path / "pulse", netlist, sizing.pulse_body(), sizing._corner("tt")))
    pulse = sizing.pulse_figures(tmp_path / "pulse" / sizing.PULSE_WAVES)

    # Once mn2's mirrored current exceeds what mcasc passes, OUT receives the limit until TEST
    # rises, so one pulse's charge is close to a rectangle of the limit from the half-height
    # onset on. The band fails a charge that is off by a factor of 2 either way.
    assert 0.6 < pulse["charge_pc"] / pulse["estimate_pc"] < 1.6
    assert 0 < pulse["onset_ns"] < sizing.TEST_LOW_NS


def test_pulse_figures_of_a_rectangle_by_hand(tmp_path):
    # 10 uA from 1.0 ns after TEST falls until TEST rises 2.5 ns after it falls: 15 fC
    start = sizing.FIRST_EDGE_NS * 1e-9
    rows = []
    for step in range(0, 601):
        time = start - 1e-9 + step * 1e-11
        inside = start + 1.0e-9 <= time <= start + (sizing.EDGE_NS + sizing.TEST_LOW_NS) * 1e-9
        rows.append(f"{time:.6e} {10e-6 if inside else 0.0:.6e}")
    (tmp_path / "pulse.txt").write_text("\n".join(rows) + "\n")
    pulse = sizing.pulse_figures(tmp_path / "pulse.txt")
    assert pulse["limit_ua"] == pytest.approx(10.0)
    assert pulse["onset_ns"] == pytest.approx(0.995, abs=0.01)
    assert pulse["estimate_pc"] * 1e3 == pytest.approx(15.05, abs=0.1)


def test_pulse_whose_current_comes_after_test_rises_has_no_onset(tmp_path):
    start = sizing.FIRST_EDGE_NS * 1e-9
    rows = [f"{start - 1e-9 + step * 1e-10:.6e} {5e-6 if step > 40 else 0:.6e}" for step in range(70)]
    (tmp_path / "pulse.txt").write_text("\n".join(rows) + "\n")
    pulse = sizing.pulse_figures(tmp_path / "pulse.txt")
    assert pulse["limit_ua"] == 0 and pulse["onset_ns"] is None and pulse["charge_pc"] > 0


def test_garbled_pulse_waves_fail(tmp_path):
    (tmp_path / "pulse.txt").write_text("1e-9 2e-6\n2e-9 two\n")
    with pytest.raises(measure.WaveformError):
        sizing.pulse_figures(tmp_path / "pulse.txt")


def test_unit_capacitance_against_area_and_perimeter(tmp_path):
    # 9 um2 at the kit's 1.5 fF/um2 and 12 um of edge at 0.04 fF/um
    figures = sizing._run((tmp_path, "", sizing.unit_body(3.0), sizing._corner("tt")))
    assert figures["unit_ff"] == pytest.approx(9 * 1.5 + 12 * 0.04, rel=0.02)


def test_supply_current_against_charges_per_pulse(tmp_path):
    # The half's supply current, measured as the limits file defines it, is held to a hand sum of the
    # charges that VDD delivers: gates on the input and on node x, the multiplexer's inner node and
    # TIE, charged once a pulse; the charge through R1; the charge into C1 and its load with the
    # mirror's input branch; and the bias current over the whole window.
    import numpy as np

    from tabcell import measure
    from tabcell.kits import sg13g2

    sizes = nbti_sensor.read()
    devices, logic = sizes["devices"], sizes["logic"]
    netlist = sizing.half_parts((ROOT / "build" / "netlist" / "nbti_half.spice").read_text())
    units, side = sizes["integrator"]["c1_units"], sizes["integrator"]["c1_unit"]
    body = sizing.stimulus() + sizing.output_load(units, side, sizing.LOAD_FF) + f"""
.control
tran 5p {sizing.END_NS + 3}n
{sizing.supply_lines().replace('.meas', 'meas')}
wrdata waves.txt v(xhalf.str_out) v(xhalf.xcore.n1) v(xhalf.ret) v(xhalf.vcasc) v(out)
.endc
"""
    figures = sizing._run((tmp_path, netlist, body, sizing._corner("tt")))
    measured = sizing.supply_figures(figures)["half"]
    time, waves = measure.read_wrdata(tmp_path / "waves.txt", ["x", "n1", "ret", "vcasc", "out"])

    def area(name, table=devices):
        return table[name]["width"] * table[name]["fingers"] * table[name]["length"]

    def resistor_ohm(name):
        sheet, ends, widening = sg13g2.rppd_model_constants("typ")
        return sheet * sizes[name]["length"] / (sizes[name]["width"] + widening)

    nmos, pmos = sg13g2.gate_capacitance("nmos") * 1e-15, sg13g2.gate_capacitance("pmos") * 1e-15
    vdd, start, end = 1.2, sizing.MEAS_RISE_NS * 1e-9, sizing.pulses_end_ns() * 1e-9
    window = (time >= start) & (time <= end)

    # node x rises to its peak once a pulse
    peaks = [waves["x"][(time >= (sizing.FIRST_EDGE_NS + sizing.PERIOD_NS * pulse) * 1e-9)
                        & (time <= (sizing.FIRST_EDGE_NS + sizing.PERIOD_NS * pulse + sizing.TEST_LOW_NS) * 1e-9)].max()
             for pulse in range(sizing.PULSES)]
    x_charge = (pmos * area("mp1") + nmos * area("mn1")) * float(np.mean(peaks))
    gate_charge = vdd * (pmos * area("mpi") + nmos * area("mni") + pmos * area("pmos", logic) + nmos * area("nmos", logic)
                         + pmos * area("mtie"))
    output = (units * (side * side * 1.5 + 4 * side * 0.04) + sizing.LOAD_FF) * 1e-15 * float(waves["out"][-1])
    mirror = output * devices["mp2"]["fingers"] / devices["mp3"]["fingers"]
    r1_charge = np.trapezoid(np.clip(waves["n1"][window] - waves["ret"][window], 0, None), time[window]) / resistor_ohm("r1")
    bias = float(np.mean(waves["vcasc"][window] - waves["ret"][window])) / resistor_ohm("rbias")
    hand = (sizing.PULSES * (x_charge + gate_charge) + r1_charge + output + mirror) / (end - start) + bias
    assert 0.7 < hand * 1e6 / measured < 1.3, (hand * 1e6, measured)


def test_the_worse_linearity_of_the_two_loads():
    assert sizing._worse(1.2, 3.4) == 3.4
    assert sizing._worse(3.4, 1.2) == 3.4
    assert sizing._worse(None, 1.2) is None
    assert sizing._worse(1.2, None) is None


def test_the_check_holds_only_the_chosen_count():
    # 6 units saturate the clipped reading and 7 do not
    figures = {"a": condition(10.0)}
    assert sizing.holds(figures, 7, ("a",))
    assert not sizing.holds(figures, 6, ("a",)) and not sizing.holds(figures, 8, ("a",))


def test_the_check_holds_in_either_order_of_its_conditions():
    heavy, light = condition(10.0), condition(5.0)
    assert sizing.holds({"a": heavy, "b": light}, 7, ("a", "b"))
    assert sizing.holds({"a": light, "b": heavy}, 7, ("b", "a"))
    assert not sizing.holds({"a": heavy, "b": light}, 4, ("b", "a"))


def test_the_check_needs_its_conditions():
    with pytest.raises(SizingError, match="no charge curves at ss_cold"):
        sizing.holds({"ff_hot": condition(10.0)}, 7)
