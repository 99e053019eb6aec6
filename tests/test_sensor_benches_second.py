import pytest

from tabcell import measure, sizing
from tabcell.benches import reset, sensitivity, settle, supply


def write_waves(path, times, *columns):
    with open(path, "w") as handle:
        for index, time in enumerate(times):
            handle.write(" ".join(f"{time:.12e} {column[index]:.12e}" for column in columns) + "\n")


@pytest.mark.parametrize("outstr, outref, expected", [(0.0004, 0.0005, 0.5), (0.0005, 0.0004, 0.5), (0.00051, 0.0, 0.51)])
def test_the_residual_is_the_larger_output_in_either_order(outstr, outref, expected):
    assert reset.residual_mv({"outstr": outstr, "outref": outref}) == pytest.approx(expected)


def test_a_residual_just_past_the_reset_row():
    assert reset.residual_mv({"outstr": 0.000501, "outref": 0.0001}) > 0.5


def test_a_residual_without_an_output_fails():
    with pytest.raises(KeyError):
        reset.residual_mv({"outstr": 0.0001})


def supply_waves(path, meas_ua, stress_ua):
    # i(Vdd) is negative while VDD delivers current
    times = [0.0, sizing.MEAS_RISE_NS * 1e-9, sizing.pulses_end_ns() * 1e-9, supply.STRESS_START_NS * 1e-9,
             (supply.STRESS_START_NS + 200) * 1e-9, (supply.STRESS_START_NS + 201) * 1e-9]
    current = [0.0, -meas_ua * 1e-6, -meas_ua * 1e-6, -stress_ua * 1e-6, -stress_ua * 1e-6, 0.0]
    write_waves(path, times, current)


def test_supply_figures_by_hand(tmp_path):
    # a step of the current at MEAS rising would smear over one sample, so the waveform is flat
    # from there to the end of the pulses and again over the stress periods
    supply_waves(tmp_path / "supply.txt", 20.0, 0.5)
    figures = supply.figures_of(tmp_path / "supply.txt", 1.2)
    assert figures["idd_meas_ua"] == pytest.approx(20.0)
    assert figures["p_stress_uw"] == pytest.approx(0.6)


def test_stress_power_just_past_its_goal(tmp_path):
    supply_waves(tmp_path / "supply.txt", 20.0, 1.0 / 1.2 * 1.001)
    assert supply.figures_of(tmp_path / "supply.txt", 1.2)["p_stress_uw"] == pytest.approx(1.001)


def test_a_missing_or_garbled_supply_waveform_fails(tmp_path):
    with pytest.raises(measure.WaveformError, match="no such"):
        supply.figures_of(tmp_path / "supply.txt", 1.2)
    (tmp_path / "supply.txt").write_text("0 0\n1e-9 abc\n")
    with pytest.raises(measure.WaveformError, match="not a row of numbers"):
        supply.figures_of(tmp_path / "supply.txt", 1.2)


def settle_waves(path, entry_ns):
    """Vdiff ramps to 17 mV and enters the 0.25 mV band `entry_ns` after MEAS rises, then holds."""
    rise, end = sizing.MEAS_RISE_NS, sizing.MEAS_RISE_NS + settle.HOLD_NS
    times = [0.0, rise, rise + entry_ns - 1, rise + entry_ns + 1, end]
    outstr = [0.0, 0.0, 0.30, 0.30, 0.30]
    outref = [0.0, 0.0, 0.317 + 0.0005, 0.317, 0.317]
    write_waves(path, [time * 1e-9 for time in times], outref, outstr)


def test_a_valid_time_just_past_the_row(tmp_path):
    # the 0.5 mV excess falls to 0 over 2 ns, so Vdiff enters the band at the middle of the ramp
    settle_waves(tmp_path / "settle.txt", 100.01)
    assert settle.figures_of(tmp_path / "settle.txt")["valid_ns"] == pytest.approx(100.01)
    settle_waves(tmp_path / "settle.txt", 99.99)
    assert settle.figures_of(tmp_path / "settle.txt")["valid_ns"] < 100


def test_the_hold_changes_by_hand(tmp_path):
    # both outputs flat from the read 2 ns after the seventh pulse, then 6 mV higher at the end
    read, end = settle.sensor.READ_NS, sizing.MEAS_RISE_NS + settle.HOLD_NS
    times = [0.0, sizing.MEAS_RISE_NS, read, end]
    write_waves(tmp_path / "settle.txt", [time * 1e-9 for time in times], [0.0, 0.0, 0.317, 0.323], [0.0, 0.0, 0.300, 0.306])
    figures = settle.figures_of(tmp_path / "settle.txt")
    assert figures["hold_outstr_mv"] == pytest.approx(6.0, rel=1e-3)
    assert figures["hold_outref_mv"] == pytest.approx(6.0, rel=1e-3)
    assert figures["hold_vdiff_mv"] == pytest.approx(0.0, abs=1e-9)


def test_a_settle_waveform_that_stops_early_or_is_garbled_fails(tmp_path):
    write_waves(tmp_path / "settle.txt", [0.0, 10e-9, 60e-9], [0.0, 0.1, 0.2], [0.0, 0.1, 0.1])
    with pytest.raises(Exception, match="before the end of the hold"):
        settle.figures_of(tmp_path / "settle.txt")
    (tmp_path / "settle.txt").write_text("0 0 0\n")
    with pytest.raises(measure.WaveformError, match="columns"):
        settle.figures_of(tmp_path / "settle.txt")


def test_the_sensitivity_ratio_by_hand():
    # on-current down by 2 %, off-current down by 30 %: the off-current is 15 times as sensitive
    figures = {"ion_plain": -100e-6, "ion_aged": -98e-6, "ioff_plain": -10e-12, "ioff_aged": -7e-12}
    result = sensitivity.ratio(figures)
    assert result["ioff_over_ion"] == pytest.approx(15.0)
    assert result["ion_change_pct"] == pytest.approx(-2.0) and result["ioff_change_pct"] == pytest.approx(-30.0)
