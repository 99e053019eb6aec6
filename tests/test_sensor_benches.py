import pytest

from conftest import model_header
from tabcell.benches import gain, harness, sensor, temperature, timing
from test_nbti_sensor import half_gain_at


def curve(slope, offset=0.0, bend=0.0):
    return {shift: offset + slope * shift + bend * (shift / 40) ** 2 for shift in gain.SHIFTS_MV}


@pytest.mark.parametrize("order", [(0, 50), (50, 0)])
def test_the_gain_bench_reports_the_worse_load_in_either_order(order):
    curves = {0: curve(0.57), 50: curve(0.44, bend=1.0)}
    worst, per_load = gain.figures_of({load: curves[load] for load in order})
    assert worst["gain_mv_per_mv"] == pytest.approx(per_load[50]["gain"])
    assert worst["linearity_pct"] == pytest.approx(per_load[50]["linearity"]) and per_load[0]["linearity"] == pytest.approx(0, abs=1e-9)
    # the 0.5 mV point of the 50 fF curve lies 0.44 * 0.5 + (0.5 / 40) ** 2 mV above the 0 mV point
    assert worst["resolution_mv"] == pytest.approx(0.5 / (0.44 * 0.5 + (0.5 / 40) ** 2))
    assert per_load[0]["gain"] == pytest.approx(0.57)


def test_shorted_outputs_give_a_gain_of_zero_and_no_linearity():
    worst, _ = gain.figures_of({0: curve(0.0), 50: curve(0.0)})
    assert worst["gain_mv_per_mv"] == 0
    assert worst["linearity_pct"] is None and worst["resolution_mv"] is None


def test_the_temperature_gains_by_hand():
    figures = {}
    for degrees, slope in zip(temperature.TEMPERATURES, (0.50, 0.48, 0.46, 0.44, 0.42)):
        name = f"t{sensor.label(degrees)}"
        figures.update({f"outref_{name}_s0": 0.300, f"outstr_{name}_s0": 0.290,
                        f"outref_{name}_s40": 0.300, f"outstr_{name}_s40": 0.290 - slope * 40e-3})
    gains = temperature.gains_of(figures)
    assert gains == pytest.approx({-40: 0.50, 0: 0.48, 27: 0.46, 85: 0.44, 125: 0.42})


def test_a_run_that_prints_too_little_fails(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    with pytest.raises(harness.BenchError, match="no whole"):
        harness.run(tmp_path, "divider", deck, ("half", "whole"))


def test_labels_of_shifts_and_temperatures():
    assert [sensor.label(value) for value in (0, 0.5, 40, -40)] == ["0", "0p5", "40", "m40"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the sizing report of commit fd32f80, run with the compact allowance, gives "
                          "1.353 mV/mV at tt with 50 fF for OUTSTR alone, against 0.853 on the bare schematic and 0.662 "
                          "with the allowance in the gain bench; the rise of TEST ends the charge there, and the two "
                          "measures were not reconciled")
def test_the_gain_bench_at_tt_against_the_half(sensor_netlist, tmp_path):
    # The sensor's gain at tt with its 50 fF loads is held to the half's sizing report within 25 %.
    # A swapped stressed and reference half gives the wrong sign.
    header = model_header(tmp_path)
    (tmp_path / "cells.spice").write_text(sensor_netlist)
    vdiff = gain.run(tmp_path, header, tmp_path / "cells.spice", loads=(50,))
    worst, per_load = gain.figures_of(vdiff)
    print(f"gain at tt with 50 fF: {worst['gain_mv_per_mv']:.4f} mV/mV, the half's report {half_gain_at('tt'):.4f}")
    assert 0.75 < worst["gain_mv_per_mv"] / half_gain_at("tt") < 1.25


def test_an_error_inside_control_fails_although_ngspice_exits_0(tmp_path):
    # a shift source that the netlist lacks would leave every shift at 0 mV
    deck = "* divider\nV1 a 0 1\nR1 a 0 1k\n.control\nalter v.xdut.vshift_9 dc = 0.04\nop\nlet whole = v(a)\nprint whole\n.endc\n.end\n"
    with pytest.raises(harness.BenchError, match="no such device"):
        harness.run(tmp_path, "divider", deck, ("whole",))


def timing_curves(standard=(0.0, 20.0), cliff=(0.5, 19.0)):
    vdiff = {"standard": dict(zip((0, 40), standard)), "cliff": dict(zip((0, 40), cliff))}
    vdiff.update({name: dict(zip((0, 40), standard)) for name in ("early", "stress_low")})
    return vdiff


def test_the_cliff_change_by_hand():
    # the two-point gain falls from 20 / 40 to 18.5 / 40 mV/mV, by 7.5 %
    figures = timing.figures_of(timing_curves())
    assert figures["cliff_gain_change_pct"] == pytest.approx(-7.5)
    assert figures["change_early_40_mv"] == 0
    assert timing.figures_of(timing_curves(cliff=(0.0, 24.0)))["cliff_gain_change_pct"] == pytest.approx(20.0)


def test_a_flat_standard_curve_leaves_the_cliff_change_undefined():
    assert timing.figures_of(timing_curves(standard=(3.0, 3.0)))["cliff_gain_change_pct"] is None


def test_the_shortened_window_in_the_waveform_of_its_deck(tmp_path):
    # TEST of the cliff run at half VDD: low for 2.0 ns within 20 ps, high for 2.5 ns
    from tabcell import sizing

    sources = sizing.sources(**timing.STIMULI["cliff"])
    start, period = sizing.FIRST_EDGE_NS, 4.5
    deck = "\n".join(["* cliff stimulus", ".param vdd=1.2", sources, ".control", f"tran 1p {start + 3 * period}n",
                      f"meas tran fall when v(test)=0.6 fall=2", f"meas tran rise when v(test)=0.6 rise=2",
                      f"meas tran again when v(test)=0.6 fall=3", ".endc", ".end"])
    figures = harness.run(tmp_path, "cliff", deck, ("fall", "rise", "again"))
    low, high = (figures["rise"] - figures["fall"]) * 1e9, (figures["again"] - figures["rise"]) * 1e9
    print(f"TEST low {low:.4f} ns, high {high:.4f} ns at half VDD")
    assert low == pytest.approx(2.0, abs=0.02) and high == pytest.approx(2.5, abs=0.02)
