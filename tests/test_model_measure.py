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


def test_first_rise_of_a_delayed_edge():
    time = np.linspace(0, 40e-9, 4001)
    signal = np.where(time > 21.5e-9, 1.2, 0.0) + np.where(time > 5e-9, 1.2, 0.0) * (time < 8e-9)
    # The pulse at 5 ns lies before the instant asked for
    assert measure.first_rise(time, signal, 0.6, 10e-9) == pytest.approx(21.5e-9, abs=2e-11)
    assert measure.first_rise(time, signal, 0.6, 0.0) == pytest.approx(5e-9, abs=2e-11)


def test_first_rise_ignores_a_falling_edge_and_needs_data():
    time = np.linspace(0, 40e-9, 401)
    falling = np.where(time > 20e-9, 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, falling, 0.6, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, np.full(401, np.nan), 0.6, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, falling[:-1], 0.6, 10e-9)


def test_common_mode_shift_takes_the_largest_move_in_either_direction():
    centre = [0.1e-3, -0.2e-3, 0.0]
    assert measure.common_mode_shift(centre, [[0.3e-3, -0.2e-3, 0.0], [0.1e-3, -0.9e-3, 0.0]]) \
        == pytest.approx(0.7e-3)
    assert measure.common_mode_shift(centre, [[0.1e-3, -0.9e-3, 0.0], [0.3e-3, -0.2e-3, 0.0]]) \
        == pytest.approx(0.7e-3)
    assert measure.common_mode_shift(centre, [[0.1e-3, -0.2e-3, 1.4e-3]]) == pytest.approx(1.4e-3)


def test_common_mode_shift_needs_matching_sets():
    with pytest.raises(measure.MeasureError):
        measure.common_mode_shift([0.0, 0.0, 0.0], [[0.0, 0.0]])
    with pytest.raises(measure.MeasureError):
        measure.common_mode_shift([0.0, 0.0, 0.0], [])
    with pytest.raises(measure.MeasureError):
        measure.common_mode_shift([0.0, np.nan, 0.0], [[0.0, 0.0, 0.0]])


def test_decision_from_both_outputs():
    assert measure.decision(1.2, 0.0, 1.2) == 1
    assert measure.decision(0.01, 1.15, 1.2) == 0
    with pytest.raises(measure.MeasureError):
        measure.decision(1.2, 1.2, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.decision(0.0, 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.decision(0.6, 0.0, 1.2)


def test_bracket_threshold_of_a_search():
    levels = [-4e-3, 4e-3, 0.0, -2e-3, -1e-3, -1.5e-3]
    decisions = [0, 1, 1, 0, 1, 1]
    assert measure.bracket_threshold(levels, decisions) == pytest.approx(-1.75e-3)
    # The same strobes in another order
    assert measure.bracket_threshold(levels[::-1], decisions[::-1]) == pytest.approx(-1.75e-3)
    assert measure.bracket_threshold([3e-3, -1e-3], [1, 0]) == pytest.approx(1e-3)


def test_bracket_threshold_refuses_a_crossed_or_open_search():
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3, 1e-3, 0.5e-3], [0, 1, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3, 1e-3, 0.0], [1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3, 1e-3], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3, np.nan], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3], [0, 1])
