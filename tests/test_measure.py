"""Measurement tests"""

import numpy as np
import pytest

from puktune import measure
from chebyshev import cutoff_ratio, gain_db as chebyshev_gain

FREQUENCY = np.logspace(3, 8, 2001)


def design(cutoff_hz):
    edge = cutoff_hz / cutoff_ratio()
    return chebyshev_gain(FREQUENCY, edge)


def test_cutoff_of_analytic_chebyshev():
    print("cutoff of a 2.1 MHz and a 760 kHz design")
    for cutoff in (2.1e6, 760e3):
        assert measure.cutoff_hz(FREQUENCY, design(cutoff)) == pytest.approx(cutoff, rel=2e-3)


def test_edge_ratio_matches_design():
    assert cutoff_ratio() == pytest.approx(measure.RIPPLE_EDGE_RATIO, abs=5e-4)


def test_ripple_of_analytic_chebyshev():
    gain = design(2.1e6)
    cutoff = measure.cutoff_hz(FREQUENCY, gain)
    assert measure.ripple_db(FREQUENCY, gain, cutoff) == pytest.approx(0.5, abs=0.01)


def test_ripple_ignores_the_transition_band():
    # A doubled edge ratio would reach past the band and read the 3 dB slope
    gain = design(2.1e6)
    assert measure.ripple_db(FREQUENCY, gain, 2.1e6) < 0.6


def test_attenuation_at_three_times_cutoff():
    gain = design(2.1e6)
    x = 3 * cutoff_ratio()
    t5 = 16 * x**5 - 20 * x**3 + 5 * x
    expected = 10 * np.log10(1 + (10**0.05 - 1) * t5**2)
    assert measure.attenuation_db(FREQUENCY, gain, 2.1e6) == pytest.approx(expected, abs=0.05)
    assert expected > 60


def test_attenuation_sign():
    gain = design(2.1e6) + 6.0
    assert measure.attenuation_db(FREQUENCY, gain, 2.1e6) > 50


def test_cutoff_takes_first_crossing():
    gain = np.zeros_like(FREQUENCY)
    gain[(FREQUENCY > 1e5) & (FREQUENCY < 2e5)] = -6
    gain[FREQUENCY > 1e6] = -6
    assert measure.cutoff_hz(FREQUENCY, gain) == pytest.approx(1e5, rel=0.01)


def test_ripple_in_both_orders():
    # A peak before a dip and a dip before a peak give the same span
    base = np.zeros_like(FREQUENCY)
    first = base.copy()
    first[np.argmin(abs(FREQUENCY - 1e5))] = 0.4
    first[np.argmin(abs(FREQUENCY - 1e6))] = -0.3
    second = base.copy()
    second[np.argmin(abs(FREQUENCY - 1e5))] = -0.3
    second[np.argmin(abs(FREQUENCY - 1e6))] = 0.4
    for gain in (first, second):
        assert measure.ripple_db(FREQUENCY, gain, 2.1e6) == pytest.approx(0.7, abs=1e-9)


def test_noise_average_in_power():
    frequency = np.linspace(10e3, 2.1e6, 1001)
    flat = np.full_like(frequency, 10e-9)
    assert measure.noise_average(frequency, flat, 10e3, 2.1e6) == pytest.approx(10e-9, rel=1e-6)
    step = np.where(frequency < 1.055e6, 10e-9, 20e-9)
    expected = np.sqrt((100 + 400) / 2) * 1e-9
    assert measure.noise_average(frequency, step, 10e3, 2.1e6) == pytest.approx(expected, rel=0.01)


def test_lock_cycles_counts_rising_edges():
    time = np.arange(0, 400, 0.25)
    clock = np.where(time % 10 < 5, 0.0, 1.2)
    reset_n = np.where(time > 17, 1.2, 0.0)
    lock = np.where(time > 10 * 30 + 1, 1.2, 0.0)
    # Rising edges fall at 5, 15, 25, ...: those in (17, 301] are 25 .. 295
    assert measure.lock_cycles(time, clock, reset_n, lock, 0.6) == 28


def test_lock_cycles_needs_reset_and_lock():
    time = np.linspace(0, 100, 401)
    clock = np.where(time % 10 < 5, 0.0, 1.2)
    high = np.full_like(time, 1.2)
    low = np.zeros_like(time)
    rising = np.where(time > 20, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.lock_cycles(time, clock, high, rising, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.lock_cycles(time, clock, rising, low, 0.6)


def test_mean_current():
    time = np.linspace(0, 1e-6, 101)
    current = 2e-3 + 1e-3 * time / 1e-6
    assert measure.mean_current(time, current, 0.5e-6, 1e-6) == pytest.approx(2.75e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, current, 0.5e-6, 2e-6)


def test_bad_input_fails():
    gain = design(2.1e6)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_hz(FREQUENCY[::-1], gain)
    broken = gain.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cutoff_hz(FREQUENCY, broken)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_hz(FREQUENCY, np.zeros_like(FREQUENCY))
    with pytest.raises(measure.MeasureError):
        measure.cutoff_hz(FREQUENCY[:10], gain)


def test_logic_level():
    assert measure.logic_level(1.15, 1.2) == 1
    assert measure.logic_level(0.02, 1.2) == 0
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.6, 1.2)
