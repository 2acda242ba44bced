"""Bank, op-amp and comparator measurements of the model bench"""

import numpy as np
import pytest

from puktune import measure


def test_series_rc_known_branch():
    frequency = 2e6
    capacitance = np.array([7.3e-12, 13.8e-12])
    resistance = np.array([161.0, 85.0])
    admittance = 1 / (resistance + 1 / (2j * np.pi * frequency * capacitance))
    found_c, found_r = measure.series_rc(admittance, frequency)
    assert found_c == pytest.approx(capacitance, rel=1e-9)
    assert found_r == pytest.approx(resistance, rel=1e-9)


def test_series_rc_refuses_an_inductive_or_empty_branch():
    with pytest.raises(measure.MeasureError):
        measure.series_rc([1 / (100 + 2j * np.pi * 1e6 * 1e-6)], 1e6)
    with pytest.raises(measure.MeasureError):
        measure.series_rc([0j], 1e6)
    with pytest.raises(measure.MeasureError):
        measure.series_rc([np.nan], 1e6)


def test_single_pole_known_amplifier():
    frequency = np.logspace(3, 8, 101)
    dc_gain, gbw = 2000.0, 120e6
    gain = dc_gain / (1 + 1j * frequency * dc_gain / gbw)
    found_gain, found_gbw = measure.single_pole(frequency, gain, 1e3, 2e6)
    assert found_gain == pytest.approx(dc_gain, rel=1e-3)
    assert found_gbw == pytest.approx(gbw, rel=1e-3)


def test_single_pole_refuses_an_inverted_gain():
    frequency = np.logspace(3, 8, 101)
    gain = -2000.0 / (1 + 1j * frequency * 2000 / 120e6)
    with pytest.raises(measure.MeasureError):
        measure.single_pole(frequency, gain, 1e3, 2e6)


def test_single_pole_refuses_a_frequency_outside_the_sweep():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.single_pole(frequency, 100 / (1 + 1j * frequency / 1e5), 1e3, 2e6)


def test_ramp_threshold_takes_the_first_rise():
    assert measure.ramp_threshold([0, 0, 0, 1, 1], -3e-3, 1e-3) == pytest.approx(-0.5e-3)
    assert measure.ramp_threshold([0, 1, 0, 1, 1], -3e-3, 1e-3) == pytest.approx(-2.5e-3)


def test_ramp_threshold_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold([1, 1, 1], 0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold([0, 0, 0], 0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold([0, 2, 1], 0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold([], 0, 1e-3)


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time >= 20e-9) & (time <= 82.5e-9), 38e-6, 0.0)
    assert measure.charge(time, current, 0, 100e-9) == pytest.approx(38e-6 * 62.5e-9, rel=1e-2)
    assert measure.charge(time, -current, 0, 100e-9) == pytest.approx(-38e-6 * 62.5e-9, rel=1e-2)


def test_charge_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, np.ones(11), 0, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, np.ones(10), 0, 50e-9)


def test_value_at_a_known_instant():
    time = np.linspace(0, 100e-9, 101)
    assert measure.value_at(time, 2 * time / 100e-9, 25e-9) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time, 150e-9)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time[:-1], 50e-9)
