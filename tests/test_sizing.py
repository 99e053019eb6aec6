import shutil

import pytest

from conftest import ROOT
from tabcell import sizing
from tabcell.blocks import nbti_sensor
from tabcell.sizing import SizingError


def test_shift_reaches_only_the_core_mpi(cases):
    text = sizing.shift_mpi((cases / "sizing_hierarchy.spice").read_text(), 40)
    lines = text.splitlines()
    core = lines.index(".SUBCKT nbti_half_core")
    assert lines[core + 2] == "vshift_mpi mpi_shifted_gate IN dc 40m"
    assert lines[core + 3] == "xmpi x mpi_shifted_gate VDD VDD sg13_lv_pmos w='310n' l='350n' ng='1' m='1'"
    assert "+ X IN VDD VDD" in lines[:core]


def test_shift_without_mpi_fails(cases):
    text = (cases / "sizing_hierarchy.spice").read_text().replace("nbti_half_core", "renamed_core")
    with pytest.raises(SizingError, match="no xmpi"):
        sizing.shift_mpi(text, 40)


def test_shift_reads_one_instance_a_line():
    netlist = ".subckt nbti_half_core VDD IN x\nxmpi x IN VDD VDD sg13_lv_pmos w='600n' l='1300n' ng='2' m='1'\n.ends\n"
    lines = sizing.shift_mpi(netlist, 40).splitlines()
    assert lines[1] == "vshift_mpi mpi_shifted_gate IN dc 40m"
    assert lines[2].startswith("xmpi x mpi_shifted_gate VDD VDD sg13_lv_pmos ")


def test_shift_with_garbled_terminals_fails(cases):
    text = (cases / "sizing_hierarchy.spice").read_text().replace("+ x IN VDD VDD", "+ x IN VDD")
    with pytest.raises(SizingError, match="terminals"):
        sizing.shift_mpi(text, 40)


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


def test_charge_per_pulse_against_peak_current_times_width(tmp_path):
    netlist = (ROOT / "build" / "netlist" / "nbti_half.spice").read_text()
    sizing._run((tmp_path / "pulse", netlist, sizing.pulse_body(), sizing._corner("tt")))
    pulse = sizing.pulse_figures(tmp_path / "pulse" / sizing.PULSE_WAVES)
    body = sizing.operating_body(netlist, pulse["n1_peak_mv"] / 1e3)
    current = sizing._run((tmp_path / "operating", netlist, body, sizing._corner("tt")))["current_ua"]
    estimate_pc = current * 1e-6 * pulse["pulse_width_ps"] * 1e-12 * 1e12

    # The estimate is a rectangle of the n1 width at the peak current. Mn2's current grows
    # faster than n1, so the real pulse is narrower and the ratio sits near 0.6; the band
    # fails a charge that is off by a factor of 2 either way.
    assert 0.4 < pulse["charge_pc"] / estimate_pc < 0.8


def test_unit_capacitance_against_area_and_perimeter(tmp_path):
    # 9 um2 at the kit's 1.5 fF/um2 and 12 um of edge at 0.04 fF/um
    figures = sizing._run((tmp_path, "", sizing.unit_body(3.0), sizing._corner("tt")))
    assert figures["unit_ff"] == pytest.approx(9 * 1.5 + 12 * 0.04, rel=0.02)
