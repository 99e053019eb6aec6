import pytest

from conftest import ROOT
from tabcell import spice
from tabcell.spice import SimulationError


def test_figures_are_read_from_measure_and_echo_lines():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "rise_a              =  3.986934e-11 targ=  5.627447e-10 trig=  5.228754e-10",
        "skew_pct = 0.5",
        "Stack = 0 bytes.",
        "Total analysis time (seconds) = 0.348888",
    ])
    assert spice.parse_figures(log) == {"rise_a": 3.986934e-11, "skew_pct": 0.5}


def test_a_figure_printed_twice_is_refused():
    with pytest.raises(SimulationError, match="more than once"):
        spice.parse_figures("gain = 1\ngain = 2\n")


def test_a_failed_measurement_is_refused():
    with pytest.raises(SimulationError, match="rise_a"):
        spice.parse_figures("rise_a = failed\n")


def test_the_schematic_pair_rises_as_its_pmos_current_charges_the_load(tmp_path):
    netlist = ROOT / "build" / "netlist" / "inverter_pair_test.spice"
    body = "\n".join([
        "xdut vdd 0 in in outa outb inverter_pair_test",
        "Vdd vdd 0 {vdd}",
        "Vin in 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)",
        "Cloada outa 0 10f",
        "Cloadb outb 0 10f",
        ".tran 1p 20n 0 2p",
        ".meas tran rise_a trig v(outa) val='0.1*vdd' rise=1 targ v(outa) val='0.9*vdd' rise=1",
    ])
    rise = spice.run(body, tmp_path / "rise", netlists=[netlist])["rise_a"]

    # second run: the pMOS current of the pair at half of VDD, which charges the load and the drains
    body = "\n".join([
        "xdut vdd 0 0 0 outa outb inverter_pair_test",
        "Vdd vdd 0 {vdd}",
        "Vout outa 0 0.6",
        "Voutb outb 0 0.6",
        ".control", "op", "let current = i(Vout)", "print current", ".endc",
    ])
    current = spice.run(body, tmp_path / "current", netlists=[netlist])["current"]

    # 0.8 VDD over 10 fF at that current, within a factor of 2 either way: the current falls off
    # towards VDD and the drains add to the load, and both lengthen the rise
    estimate = 0.8 * 1.2 * 10e-15 / current
    assert 0.5 < rise / estimate < 2.0, (rise, estimate)


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.run("xdut a b no_such_cell\n.tran 1p 10p", tmp_path)


def test_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(ValueError, match="process"):
        spice.run(".op", tmp_path, process="xx")


def test_an_operating_point_found_by_a_later_aid_is_no_problem(cases):
    # an excerpt of a log of the temperature bench, where the transient op found the point
    log = (cases.parent / "fixtures" / "ngspice_operating_point_aids.log").read_text()
    assert "source stepping failed" in log
    assert spice.problems(log) == []


def test_an_operating_point_that_no_aid_finds_is_a_problem():
    log = "\n".join(["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                     "Note: Transient op started", "Error: Transient op failed", "run simulation(s) aborted"])
    assert "Warning: Dynamic gmin stepping failed" in spice.problems(log)
    assert "Error: Transient op failed" in spice.problems(log)


def test_a_failed_aid_at_the_end_of_a_log_is_a_problem():
    assert spice.problems("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n") == [
        "Warning: Dynamic gmin stepping failed"]


def test_an_error_between_a_failed_aid_and_a_recovery_is_kept():
    log = "\n".join(["Warning: Dynamic gmin stepping failed", "Error: no such vector v(out)",
                     "Note: Dynamic gmin stepping completed"])
    assert spice.problems(log) == ["Warning: Dynamic gmin stepping failed", "Error: no such vector v(out)"]
