import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from tabcell import measure
from tabcell.measure import WaveformError

FIXTURES = ROOT / "tests" / "fixtures"
SHIFTS = [0, 10, 20, 30, 40]


def test_fit_against_hand_figures():
    # mean x 1.5, mean y 3, sum dx*dy 7, sum dx*dx 5
    slope, intercept = measure.fit([0, 1, 2, 3], [1, 3, 2, 6])
    assert slope == pytest.approx(1.4, abs=1e-12)
    assert intercept == pytest.approx(0.9, abs=1e-12)

    slope, intercept = measure.fit([0, 1, 2, 3], [6, 2, 3, 1])
    assert slope == pytest.approx(-1.4, abs=1e-12)
    assert intercept == pytest.approx(5.1, abs=1e-12)


@pytest.mark.parametrize("x, y", [
    ([1], [1]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, float("nan")], [0, 1, 2]),
    ([0, 1, 2], [0, float("inf"), 2]),
    ([0.1, 0.1, 0.1], [0, 1, 2]),
])
def test_fit_refuses_points_without_a_line(x, y):
    with pytest.raises(ValueError):
        measure.fit(x, y)


def test_gain_against_hand_figure():
    # mean Vdiff 11.2, sum dx*dy 510 over sum dx*dx 1000
    assert measure.gain(SHIFTS, [1.0, 6.0, 11.5, 16.0, 21.5]) == pytest.approx(0.51, abs=1e-12)


@pytest.mark.parametrize("shifts, level", [
    (SHIFTS, 3.2),
    ([0, 0.0005, 0.01, 0.02, 0.03, 0.04], 0.00023),
])
def test_zero_span_gives_gain_0_and_no_linearity(shifts, level):
    # the second case is in volts, where a fit centred on the mean of y leaves a slope of -1e-34
    flat = [level] * len(shifts)
    assert measure.gain(shifts, flat) == 0.0
    assert measure.linearity_pct(shifts, flat) is None


@pytest.mark.parametrize("bump, expected", [(5.05, 10.1), (4.95, 9.9)])
def test_linearity_on_either_side_of_ten_percent(bump, expected):
    # a bump at the middle of five even points lifts the line by bump/5 and keeps its slope,
    # so the deviation is 0.8 * bump over a span of 40
    vdiff = [0, 10, 20 + bump, 30, 40]
    assert measure.linearity_pct(SHIFTS, vdiff) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vdiff", [
    [-4, 8, 13, 16, 17],
    [-3, 6, 13, 18, 16],
])
def test_linearity_takes_the_largest_deviation_first_or_last(vdiff):
    # both are 0.5 * shift plus deviations that leave the fit unchanged,
    # (-4, 3, 3, 1, -3) and its mirror, so the worst is 4 against a span of 20
    assert measure.linearity_pct(SHIFTS, vdiff) == pytest.approx(20.0, abs=1e-9)
    assert measure.linearity_pct(SHIFTS[::-1], vdiff[::-1]) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("shifts, vdiff", [
    ([0, 0.5, 10, 20], [2.0, 3.25, 9.0, 14.0]),
    ([20, 10, 0.5, 0], [14.0, 9.0, 3.25, 2.0]),
])
def test_resolution_from_the_0_and_half_millivolt_points(shifts, vdiff):
    # 1.25 mV over 0.5 mV is 2.5 mV/mV, so 1 mV of Vdiff needs 0.4 mV of shift
    assert measure.resolution_mv(shifts, vdiff) == pytest.approx(0.4, abs=1e-12)


@pytest.mark.parametrize("vdiff", [[2.0, 2.0, 9.0], [2.0, 1.9, 9.0]])
def test_resolution_of_a_flat_or_falling_start_is_none(vdiff):
    assert measure.resolution_mv([0, 0.5, 10], vdiff) is None


@pytest.mark.parametrize("shifts", [[0, 10, 20], [0.5, 10, 20], [0, 0, 0.5]])
def test_resolution_needs_one_point_at_0_and_one_at_half_a_millivolt(shifts):
    with pytest.raises(ValueError, match="mV of shift"):
        measure.resolution_mv(shifts, [1.0, 2.0, 3.0])


RING_TIME = [0, 10, 12, 15, 20, 30, 40]


@pytest.mark.parametrize("v", [
    [0, 0, 1.2, 0.9, 1.02, 1.005, 1.0],
    [0, 0, 0.8, 1.1, 0.98, 0.995, 1.0],
])
def test_settling_of_a_ringing_waveform(v):
    # the last excursion, 0.02 past 1.0 at 20 ns, reaches the 0.01 band edge
    # two thirds of the way to the 30 ns sample
    valid = measure.settling_time(RING_TIME, v, final=1.0, tolerance=0.01, start=10)
    assert valid == pytest.approx(20 + 20 / 3 - 10, abs=1e-9)


def test_settling_of_a_waveform_that_stays_in_the_band_is_0():
    v = [0, 0.995, 1.008, 0.992, 1.0]
    assert measure.settling_time([0, 10, 20, 30, 40], v, final=1.0, tolerance=0.01, start=10) == 0.0


def test_a_waveform_that_never_settles_fails():
    v = [0, 0, 1.2, 0.9, 1.02, 1.005, 1.02]
    with pytest.raises(ValueError, match="never settles"):
        measure.settling_time(RING_TIME, v, final=1.0, tolerance=0.01, start=10)


@pytest.mark.parametrize("final, tolerance, start, message", [
    (1.0, 0.01, 41, "outside the waveform"),
    (float("nan"), 0.01, 10, "finite"),
    (1.0, float("inf"), 10, "finite"),
    (1.0, 0, 10, "positive"),
])
def test_settling_refuses_a_start_after_the_waveform_or_an_unusable_band(final, tolerance, start, message):
    v = [0, 0, 1.2, 0.9, 1.02, 1.005, 1.0]
    with pytest.raises(ValueError, match=message):
        measure.settling_time(RING_TIME, v, final=final, tolerance=tolerance, start=start)


@pytest.mark.parametrize("t0, t1, expected", [
    (0, 4, 9 / 4),
    (0.5, 3.5, 6.25 / 3),
    (3.25, 3.75, 4.0),
])
def test_window_average_on_an_uneven_grid(t0, t1, expected):
    # areas by hand: 1 + 4 + 4 over the whole, 0.75 + 4 + 1.5 from 0.5 to 3.5
    assert measure.window_average([0, 1, 3, 4], [0, 2, 2, 6], t0, t1) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("t0, t1", [(2, 2), (3, 1), (-1, 2), (1, 5)])
def test_window_average_refuses_an_empty_inverted_or_outside_window(t0, t1):
    with pytest.raises(ValueError, match="window"):
        measure.window_average([0, 1, 3, 4], [0, 2, 2, 6], t0, t1)


def test_wrdata_of_ngspice_reads_back():
    time, vectors = measure.read_wrdata(FIXTURES / "wrdata_pulse_rc.txt", ["a", "b"])
    assert len(time) == 71
    assert (time[0], time[-1]) == (0.0, 1e-8)

    row = list(time).index(3e-9)
    assert vectors["a"][row] == 1.0
    assert vectors["b"][row] == 0.367043858

    # the pulse rises from 2 to 3 ns, stays at 1 V to 6 ns and falls by 7 ns, 4 V*ns in all
    assert measure.window_average(time, vectors["a"], 2e-9, 7e-9) == pytest.approx(0.8, abs=1e-9)


def test_wrdata_fixtures_are_what_ngspice_writes(tmp_path):
    shutil.copy(CASES / "wrdata_pulse_rc.sp", tmp_path)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    subprocess.run(["ngspice", "-b", "wrdata_pulse_rc.sp"], cwd=tmp_path, env=environment,
                   check=True, capture_output=True)
    for name in ["wrdata_pulse_rc.txt", "wrdata_unknown_vector.txt"]:
        assert (tmp_path / name).read_bytes() == (FIXTURES / name).read_bytes()


@pytest.mark.parametrize("path, message", [
    (CASES / "wrdata_missing.txt", "no such waveform file"),
    (CASES / "wrdata_empty.txt", "no rows"),
    (CASES / "wrdata_garbled.txt", ":2: not a row of numbers"),
    (FIXTURES / "wrdata_unknown_vector.txt", ":2: 2 columns, expected 4"),
    (CASES / "wrdata_time_falling.txt", ":3: time does not increase"),
    (CASES / "wrdata_time_disagrees.txt", ":3: the time column of b differs"),
])
def test_a_bad_waveform_file_fails(path, message):
    with pytest.raises(WaveformError, match=message):
        measure.read_wrdata(path, ["a", "b"])


@pytest.mark.parametrize("values, larger, expected", [
    ({0: 0.44, 50: 0.57}, False, 0.44),
    ({0: 0.57, 50: 0.44}, False, 0.44),
    ({0: 1.13, 50: 1.10}, True, 1.13),
    ({0: 1.10, 50: 1.13}, True, 1.13),
])
def test_the_worse_of_two_loads_in_either_order(values, larger, expected):
    assert measure.worst(values, larger) == expected


def test_an_undefined_value_makes_the_worst_undefined():
    assert measure.worst({0: None, 50: 1.2}, larger=True) is None
    assert measure.worst({0: 1.2, 50: None}, larger=False) is None


@pytest.mark.parametrize("values", [{}, {0: float("nan"), 50: 1.0}])
def test_the_worst_of_nothing_or_of_a_garbled_value_fails(values):
    with pytest.raises(ValueError):
        measure.worst(values, larger=True)


@pytest.mark.parametrize("gains, expected", [
    # largest less smallest over the gain at 27 C, wherever the extremes lie
    ({-40: 0.50, 0: 0.48, 27: 0.46, 85: 0.44, 125: 0.43}, 100 * 0.07 / 0.46),
    ({-40: 0.43, 0: 0.44, 27: 0.46, 85: 0.48, 125: 0.50}, 100 * 0.07 / 0.46),
    ({-40: 0.46, 0: 0.52, 27: 0.46, 85: 0.40, 125: 0.46}, 100 * 0.12 / 0.46),
])
def test_the_change_over_temperature_by_hand(gains, expected):
    assert measure.change_pct(gains, 27) == pytest.approx(expected)


def test_a_change_just_past_the_temperature_row():
    # the row allows 15 %: 0.46 +- 0.0345 is 15.0 %, a little more is past it
    assert measure.change_pct({-40: 0.4945, 27: 0.46, 125: 0.4255}, 27) == pytest.approx(15.0)
    assert measure.change_pct({-40: 0.4946, 27: 0.46, 125: 0.4255}, 27) > 15.0


def test_a_change_with_no_gain_at_the_reference_is_undefined():
    assert measure.change_pct({-40: 0.1, 27: 0.0, 125: 0.2}, 27) is None


@pytest.mark.parametrize("gains", [{-40: 0.5, 125: 0.4}, {27: 0.5}, {27: 0.5, 125: float("inf")}])
def test_a_change_without_its_reference_or_with_garbled_gains_fails(gains):
    with pytest.raises(ValueError):
        measure.change_pct(gains, 27)


def test_a_value_between_two_samples_by_hand():
    assert measure.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 2.0) == pytest.approx(4.0)
    assert measure.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 3.0) == pytest.approx(6.0)


@pytest.mark.parametrize("at", [-0.001, 3.001, float("nan")])
def test_a_value_outside_the_waveform_fails(at):
    with pytest.raises(ValueError, match="outside"):
        measure.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], at)
