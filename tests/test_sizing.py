import shutil

import pytest

from conftest import ROOT
from tabcell import measure, sizing
from tabcell.blocks import nbti_sensor
from tabcell.sizing import SizingError


def test_the_sizing_shifts_only_the_stressed_mpi(sensor_netlist):
    from tabcell import emulation

    text = sizing.shifted(sizing.sensor_parts(sensor_netlist), 40)
    assert emulation.sources(text) == ["vshift_1"]
    shifted = [line for line in text.splitlines() if " shift_gate_1 " in line]
    assert [line.split()[0] for line in shifted if line.startswith("x")] == ["xstress_xcore_xmpi"]
    assert "vshift_1 shift_gate_1 str_in dc 40m" in text.splitlines()


def test_the_parts_leave_out_c1_and_add_the_wiring(sensor_netlist):
    from tabcell import netlist

    text = sizing.sensor_parts(sensor_netlist, {("str_out", "VSS"): 1.5, ("str_out", "ref_out"): 0.25})
    leaves = netlist.flatten(text, sizing.PARTS)
    assert not [leaf for leaf in leaves if leaf.model == "cap_cmim"]
    assert "cwire_1 str_out VSS 1.5f" in text.splitlines() and "cwire_2 str_out ref_out 0.25f" in text.splitlines()
    with pytest.raises(SizingError, match="no subcircuit nbti_sensor"):
        sizing.sensor_parts(".subckt other a b\n.ends other\n")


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
    assert sizing.choose(figures, ("a",), step=1) == (7, "a")


def test_outputs_within_the_curves_never_saturate_the_reading():
    # 70 fC into one unit of 100 fF ends at 0.7 V, inside the curve
    flat = {0: [(0.0, 0.010), (1.2, 0.010)], 40: [(0.0, 0.009), (1.2, 0.009)]}
    assert sizing.choose({"a": {"curves": flat, "unit_ff": 100.0}}, ("a",), step=1) == (1, "a")


def test_no_charge_is_counted_above_the_highest_held_output():
    # 70 fC into 50 fF would reach 1.4 V, but the curve ends at 1.1 V: the sixth packet starts at
    # 1.0 V and ends at 1.2 V, and the seventh adds nothing
    assert sizing.accumulate([(0.0, 0.010), (1.1, 0.010)], 50.0) == pytest.approx(1.2)


def test_the_count_is_one_above_the_largest_saturated_count(monkeypatch):
    # a deeply saturated reading at one unit may cross the loaded reading again, so the search runs down
    monkeypatch.setattr(sizing, "saturated", lambda figures, units, conditions: units == 2)
    monkeypatch.setattr(sizing, "readings", lambda figures, units, conditions: {0.0: (0.1, "a"), 50.0: (0.2, "a")})
    assert sizing.choose({}, ("a",), step=1) == (3, "a")
    assert sizing.choose({}, ("a",)) == (4, "a")


def test_the_condition_of_most_charge_sets_c1_in_either_order():
    # half the charge alone would do with 4 units, since 3 units clip its reference at 1.0 V; with
    # both, 7 units are needed, and the light condition's 50 fF reading (0.73) is the least
    heavy, light = condition(10.0), condition(5.0)
    assert sizing.choose({"b": light}, ("b",), step=1) == (4, "b")
    assert sizing.choose({"a": heavy, "b": light}, ("a", "b"), step=1) == (7, "a")
    assert sizing.choose({"a": light, "b": heavy}, ("a", "b"), step=1) == (7, "b")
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


# Listed miss: the replica ends each pulse's charge well before TEST rises, so the rectangle from
# the onset to TEST rising counts about three times the pulse's charge (doc/nbti_half_sizing.rst).
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the replica ends the charge before TEST rises")
def test_charge_per_pulse_against_the_limit_times_the_time_after_onset(sensor_netlist, tmp_path):
    netlist = sizing.sensor_parts(sensor_netlist)
    sizing._run((tmp_path / "pulse", netlist, sizing.pulse_body(), sizing._corner("tt")))
    pulse = sizing.pulse_figures(tmp_path / "pulse" / sizing.PULSE_WAVES)

    # Once msource is on, OUT receives its current until the replica or TEST ends the pulse. The band
    # fails a charge that is off by a factor of 2 either way.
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


def test_the_worse_linearity_of_the_two_loads():
    assert sizing._worse(1.2, 3.4) == 3.4
    assert sizing._worse(3.4, 1.2) == 3.4
    assert sizing._worse(None, 1.2) is None
    assert sizing._worse(1.2, None) is None


def test_the_check_holds_only_the_chosen_count():
    # 6 units saturate the clipped reading and 7 do not
    figures = {"a": condition(10.0)}
    assert sizing.holds(figures, 7, ("a",), step=1)
    assert not sizing.holds(figures, 6, ("a",), step=1) and not sizing.holds(figures, 8, ("a",), step=1)


def test_the_check_takes_only_even_counts_in_steps_of_two():
    # 6 units saturate the clipped reading, so the rule in steps of two keeps 8 and refuses 7
    figures = {"a": condition(10.0)}
    assert sizing.choose(figures, ("a",)) == (8, "a")
    assert sizing.holds(figures, 8, ("a",)) and not sizing.holds(figures, 7, ("a",))


def test_the_check_holds_in_either_order_of_its_conditions():
    heavy, light = condition(10.0), condition(5.0)
    assert sizing.holds({"a": heavy, "b": light}, 7, ("a", "b"), step=1)
    assert sizing.holds({"a": light, "b": heavy}, 7, ("b", "a"), step=1)
    assert not sizing.holds({"a": heavy, "b": light}, 4, ("b", "a"), step=1)


def test_the_check_needs_its_conditions():
    with pytest.raises(SizingError, match="no charge curves at ff_hot"):
        sizing.holds({"ff_cold": condition(10.0)}, 8)
