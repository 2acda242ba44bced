"""Swing and distortion measurement tests"""

import numpy as np
import pytest

from puktune import measure

FREQUENCY = 2.03e6
PERIOD = 1 / FREQUENCY


def record(harmonics, periods=12, steps_per_period=300, seed=1):
    """A tone on 0.35 V with the given (order, amplitude, phase) harmonics, on an uneven time grid."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, periods * steps_per_period) * PERIOD / steps_per_period
    time = np.concatenate(([0.0], np.cumsum(steps)))
    signal = 0.35 + 0.2 * np.sin(2 * np.pi * FREQUENCY * time)
    for order, amplitude, phase in harmonics:
        signal += amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + phase)
    return time, signal


def test_thd_of_known_harmonics():
    print("THD of a tone with 1% second and 0.5% third harmonic")
    time, signal = record([(2, 2e-3, 0.3), (3, 1e-3, 1.0)])
    expected = np.sqrt(0.01**2 + 0.005**2)
    assert measure.thd(time, signal, FREQUENCY, 2 * PERIOD, 8) == pytest.approx(expected, rel=2e-3)


def test_harmonic_amplitudes():
    time, signal = record([(5, 4e-4, -0.7)])
    amplitudes = measure.harmonics(time, signal, FREQUENCY, PERIOD, 10, 9)
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-3)
    assert amplitudes[4] == pytest.approx(4e-4, rel=1e-2)
    assert max(amplitudes[[1, 2, 3, 5, 6, 7, 8]]) < 1e-6


def test_thd_counts_only_listed_harmonics():
    time, signal = record([(2, 1e-3, 0.0), (7, 1e-3, 0.0)])
    assert measure.thd(time, signal, FREQUENCY, PERIOD, 10, count=5) == pytest.approx(0.005, rel=2e-3)
    assert measure.thd(time, signal, FREQUENCY, PERIOD, 10, count=9) == pytest.approx(np.sqrt(2) * 0.005, rel=2e-3)


def test_clean_tone_has_no_distortion():
    time, signal = record([])
    assert measure.thd(time, signal, FREQUENCY, PERIOD, 10) < 1e-5


def test_peak_in_both_orders():
    time = np.linspace(0, 10e-6, 1001)
    first = np.where(time < 5e-6, 0.3, -0.2)
    second = np.where(time < 5e-6, -0.3, 0.2)
    for signal in (first, second):
        assert measure.peak(time, signal, 1e-6, 9e-6) == pytest.approx(0.3)
    # A larger excursion outside the window is not counted
    first[:50] = 1.0
    assert measure.peak(time, first, 1e-6, 9e-6) == pytest.approx(0.3)


def test_bad_records_fail():
    time, signal = record([(2, 2e-3, 0.0)], periods=4)
    broken = signal.copy()
    broken[100] = np.nan
    cases = [
        ("window past the end of a short record", time, signal, PERIOD, 8),
        ("value that is not finite", time, broken, PERIOD, 2),
        ("time running backwards", time[::-1], signal, PERIOD, 2),
        ("unequal lengths", time[:-1], signal, PERIOD, 2),
        ("steps too long for the harmonics", time[::40], signal[::40], PERIOD, 2),
        ("flat signal", time, np.full_like(time, 0.35), PERIOD, 2),
        ("no whole period", time, signal, PERIOD, 0),
    ]
    for name, case_time, case_signal, start, periods in cases:
        print(f"refusing a {name}")
        with pytest.raises(measure.MeasureError):
            measure.thd(case_time, case_signal, FREQUENCY, start, periods)


def test_wrong_frequency_fails():
    time, signal = record([])
    with pytest.raises(measure.MeasureError):
        measure.thd(time, signal, 1.5 * FREQUENCY, PERIOD, 6)


def test_peak_frequency_of_a_resonance():
    frequency = np.linspace(1e6, 3e6, 201)
    for centre in (2.0183e6, 1.6047e6):
        print(f"resonance at {centre:g} Hz")
        ratio = frequency / centre
        magnitude = 1 / np.abs(1 - ratio**2 + 1j * ratio / 4.5)
        assert measure.peak_frequency(frequency, magnitude) == pytest.approx(centre * np.sqrt(1 - 0.5 / 4.5**2), rel=2e-4)


def test_peak_frequency_at_the_edge_fails():
    frequency = np.linspace(1e6, 3e6, 201)
    with pytest.raises(measure.MeasureError):
        measure.peak_frequency(frequency, 1 / frequency)
    with pytest.raises(measure.MeasureError):
        measure.peak_frequency(frequency[:1], [1.0])
