import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from tabcell import sizing

spec = importlib.util.spec_from_file_location("sensor_probe", ROOT / "tools" / "sensor_probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)

LAST_RISE_NS = sizing.pulses_end_ns() - sizing.EDGE_NS


def cut_wave(delay_ns, level=1.2, during=0.002):
    time = np.arange(0, 120e-9, 10e-12)
    cut = np.where(time < LAST_RISE_NS * 1e-9, during, 0.0)
    cut = np.where(time >= (LAST_RISE_NS + delay_ns) * 1e-9, level, cut)
    return time, cut


def test_the_cut_delay_by_hand():
    delay, between = probe.cut_delay_ns(*cut_wave(15.0))
    assert delay == pytest.approx(15.0, abs=0.02)
    assert between == pytest.approx(0.002)


def test_the_cut_delay_takes_the_first_crossing_after_the_last_pulse():
    time, cut = cut_wave(12.0)
    cut[time > (LAST_RISE_NS + 30) * 1e-9] = 0.0
    assert probe.cut_delay_ns(time, cut)[0] == pytest.approx(12.0, abs=0.02)
    early, late = cut_wave(12.0)[1], cut_wave(20.0)[1]
    assert probe.cut_delay_ns(time, np.maximum(early, late))[0] == pytest.approx(12.0, abs=0.02)
    assert probe.cut_delay_ns(time, np.minimum(early, late))[0] == pytest.approx(20.0, abs=0.02)


def test_the_cut_delay_needs_cut_just_past_half_of_vdd():
    assert probe.cut_delay_ns(*cut_wave(15.0, level=0.601))[0] == pytest.approx(15.0, abs=0.02)
    with pytest.raises(ValueError, match="does not pass"):
        probe.cut_delay_ns(*cut_wave(15.0, level=0.599))


def test_the_cut_delay_refuses_a_missing_or_garbled_waveform():
    with pytest.raises(ValueError):
        probe.cut_delay_ns([], [])
    time, cut = cut_wave(15.0)
    cut[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        probe.cut_delay_ns(time, cut)
    with pytest.raises(ValueError, match="time order"):
        probe.cut_delay_ns(time[::-1], cut_wave(15.0)[1])


def output_wave(low_volts, after_volts):
    # the output steps by low_volts in the middle of each TEST-low time and by after_volts 1 ns
    # after TEST rises
    time = np.arange(0, 60e-9, 10e-12)
    output = np.zeros_like(time)
    for pulse in range(sizing.PULSES):
        falling = sizing.FIRST_EDGE_NS + pulse * sizing.PERIOD_NS
        output += low_volts * (time >= (falling + 1.2) * 1e-9)
        output += after_volts * (time >= (falling + 3.5) * 1e-9)
    return time, output


def test_the_pulse_charges_by_hand():
    # 1 mV and 4 mV on 100 fF are 0.1 fC and 0.4 fC
    charges = probe.pulse_charges(*output_wave(1e-3, 4e-3), 100e-15)
    assert len(charges) == sizing.PULSES
    for low, after in charges:
        assert low == pytest.approx(0.1, abs=1e-6)
        assert after == pytest.approx(0.4, abs=1e-6)
    swapped = probe.pulse_charges(*output_wave(4e-3, 1e-3), 100e-15)
    assert swapped[3] == pytest.approx((0.4, 0.1), abs=1e-6)


def test_the_pulse_charges_refuse_a_short_or_garbled_waveform():
    time, output = output_wave(1e-3, 4e-3)
    short = time < 40e-9
    with pytest.raises(ValueError, match="span"):
        probe.pulse_charges(time[short], output[short], 100e-15)
    output[50] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        probe.pulse_charges(time, output, 100e-15)
    with pytest.raises(ValueError, match="empty"):
        probe.pulse_charges([], [], 100e-15)
