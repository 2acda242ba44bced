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


def test_two_pole_known_amplifier():
    frequency = np.logspace(3, 8, 101)
    # A zero in each half-plane
    for zero in (55e6, -300e6):
        known = (310.0, 111e6, 33e6, zero)
        found = measure.two_pole(frequency, measure.two_pole_gain(frequency, *known), 1e3, 20e6)
        assert found == pytest.approx(known, rel=1e-4)


def test_two_pole_gain_by_hand():
    # A0 = 1000, GBW = 100 MHz, pole 50 MHz, zero -200 MHz at 10 MHz
    s = 1j * 10e6
    expected = 1000 * (1 - s / 200e6) / ((1 + s * 1000 / 100e6) * (1 + s / 50e6))
    assert measure.two_pole_gain([10e6], 1000, 100e6, 50e6, -200e6)[0] == pytest.approx(expected, rel=1e-12)


def test_two_pole_refuses_a_third_pole_or_a_garbled_response():
    frequency = np.logspace(3, 8, 101)
    gain = measure.two_pole_gain(frequency, 310.0, 111e6, 33e6, 55e6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, gain / (1 + 1j * frequency / 5e6), 1e3, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, -gain, 1e3, 20e6)
    garbled = gain.copy()
    garbled[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, garbled, 1e3, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, gain[:-1], 1e3, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, gain, 1e3, 200e6)


def test_strobe_samples_of_a_known_search():
    supply = 1.2
    time = np.linspace(0, 1e-6, 10001)
    # Three strobes at 0.2, 0.5 and 0.8 us, at codes 3, 24 and 12
    strobe = np.zeros(time.size)
    for edge in (0.2e-6, 0.5e-6, 0.8e-6):
        strobe[(time >= edge) & (time < edge + 50e-9)] = supply
    codes = np.select([time < 0.3e-6, time < 0.6e-6], [3, 24], 12)
    bits = [supply * (codes >> bit & 1) for bit in range(4, -1, -1)]
    signal = 0.25 * time / 1e-6
    samples = measure.strobe_samples(time, strobe, signal, bits, supply)
    assert [code for code, _ in samples] == [3, 24, 12]
    # The rising edge lies halfway between the last low point and the first high one
    assert [value for _, value in samples] == pytest.approx([0.25 * (t - 0.05e-9) / 1e-6 for t in (0.2e-6, 0.5e-6, 0.8e-6)],
                                                            rel=1e-6)


def test_strobe_samples_refuse_a_missing_strobe_or_a_garbled_code():
    supply = 1.2
    time = np.linspace(0, 1e-6, 101)
    strobe = np.where(time > 0.5e-6, supply, 0.0)
    bits = [np.zeros(101)] * 5
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, np.zeros(101), time, bits, supply)
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, strobe, time, bits[:4] + [np.full(101, supply / 2)], supply)
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, strobe, np.full(101, np.nan), bits, supply)


def test_last_at_code_and_its_fallback():
    samples = [(12, 0.20), (13, 0.26), (12, 0.21), (14, 0.30)]
    assert measure.last_at_code(samples, 12) == (12, 0.21)
    assert measure.last_at_code(samples[::-1], 12) == (12, 0.20)
    assert measure.last_at_code(samples, 9) == (14, 0.30)
    with pytest.raises(measure.MeasureError):
        measure.last_at_code([], 12)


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
