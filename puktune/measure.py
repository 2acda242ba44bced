"""Filter and tuning measurements"""

import numpy as np
from scipy import optimize

# Passband edge of the 0.5 dB design as a share of its -3 dB frequency
RIPPLE_EDGE_RATIO = 1.059
REFERENCE_HZ = 10e3


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def _frequency_axis(frequency, values):
    frequency = np.real(np.asarray(frequency)).astype(float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != values.size:
        raise MeasureError("frequency and values must be equal 1-D arrays of two points or more")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency must rise strictly")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise MeasureError("data holds values that are not finite")
    return frequency, values


def gain_db(response):
    """Gain in dB of a complex response."""
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    return 20 * np.log10(magnitude)


def gain_at(frequency, gain, at_hz):
    """Gain in dB at one frequency, interpolated on a log frequency axis."""
    frequency, gain = _frequency_axis(frequency, gain)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at_hz), np.log10(frequency), gain))


def cutoff_hz(frequency, gain, reference_hz=REFERENCE_HZ, drop_db=3.0):
    """First frequency above the reference where the gain falls drop_db below it."""
    frequency, gain = _frequency_axis(frequency, gain)
    level = gain_at(frequency, gain, reference_hz) - drop_db

    # Find the first crossing above the reference
    above = frequency >= reference_hz
    indices = np.nonzero(above)[0]
    for index in indices[:-1]:
        if gain[index] >= level > gain[index + 1]:
            share = (gain[index] - level) / (gain[index] - gain[index + 1])
            low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
            return float(10 ** (low + share * (high - low)))
    raise MeasureError(f"gain never falls {drop_db:g} dB below its value at {reference_hz:g} Hz")


def ripple_db(frequency, gain, cutoff, start_hz=REFERENCE_HZ, edge_ratio=RIPPLE_EDGE_RATIO):
    """Peak-to-peak gain from start_hz to the ripple-band edge cutoff/edge_ratio."""
    frequency, gain = _frequency_axis(frequency, gain)
    edge = cutoff / edge_ratio
    if not start_hz < edge <= frequency[-1]:
        raise MeasureError(f"ripple band {start_hz:g} to {edge:g} Hz is empty or outside the sweep")

    # Take the points inside the band and both band ends
    inside = (frequency > start_hz) & (frequency < edge)
    band = np.concatenate(([gain_at(frequency, gain, start_hz)], gain[inside],
                           [gain_at(frequency, gain, edge)]))
    return float(band.max() - band.min())


def attenuation_db(frequency, gain, nominal_cutoff_hz, reference_hz=REFERENCE_HZ, multiple=3.0):
    """Gain at the reference less the gain at a multiple of the nominal cutoff."""
    return gain_at(frequency, gain, reference_hz) - gain_at(frequency, gain, multiple * nominal_cutoff_hz)


def noise_average(frequency, density, low_hz, high_hz):
    """Density averaged in power between two frequencies, in the unit of the density."""
    frequency, density = _frequency_axis(frequency, density)
    density = np.real(density).astype(float)
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    if not (frequency[0] <= low_hz < high_hz <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"band {low_hz:g} to {high_hz:g} Hz lies outside the sweep")

    # Integrate the power on the band's own grid
    grid = np.unique(np.concatenate(([low_hz, min(high_hz, frequency[-1])],
                                     frequency[(frequency > low_hz) & (frequency < high_hz)])))
    power = np.interp(grid, frequency, density ** 2)
    total = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return float(np.sqrt(total / (grid[-1] - grid[0])))


def _rising_edges(time, signal, threshold):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != signal.size:
        raise MeasureError("time and signal must be equal 1-D arrays of two points or more")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time must not fall")
    high = signal > threshold
    edges = []
    for index in np.nonzero(~high[:-1] & high[1:])[0]:
        share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        edges.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(edges)


def lock_cycles(time, clock, reset_n, lock, threshold):
    """Rising clock edges from the release of reset up to the rise of LOCK."""
    reset_edges = _rising_edges(time, reset_n, threshold)
    lock_edges = _rising_edges(time, lock, threshold)
    if reset_edges.size == 0:
        raise MeasureError("reset is never released")
    released = reset_edges[0]
    lock_edges = lock_edges[lock_edges > released]
    if lock_edges.size == 0:
        raise MeasureError("LOCK never rises after reset")
    clock_edges = _rising_edges(time, clock, threshold)
    counted = (clock_edges > released) & (clock_edges <= lock_edges[0])
    return int(np.count_nonzero(counted))


def mean_current(time, current, start, stop):
    """Mean of a current over a window, by the trapezoid rule."""
    return charge(time, current, start, stop) / (stop - start)


def logic_level(value, supply):
    """Read a settled node as 0 or 1, failing where it sits between the rails."""
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    raise MeasureError(f"level {value:.3f} V is neither low nor high for a {supply:g} V supply")


def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != signal.size:
        raise MeasureError("time and signal must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasureError("data holds values that are not finite")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time must not fall")
    # Allow the rounding of a window that ends on the run's last point
    if not (time[0] <= start < stop <= time[-1] + 1e-9 * (stop - start)):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return time, signal


def peak(time, signal, start, stop):
    """Largest magnitude of a signal within a window."""
    time, signal = _window(time, signal, start, stop)
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(signal[inside])))


def harmonics(time, signal, frequency, start, periods, count):
    """Amplitudes of the fundamental and harmonics 2 to count over whole periods from start."""
    if frequency <= 0 or periods < 1 or int(periods) != periods or count < 2:
        raise MeasureError("need a positive frequency, a whole number of periods and at least two harmonics")
    period = 1 / frequency
    stop = start + periods * period
    time, signal = _window(time, signal, start, stop)

    # Refuse a record too coarse for the highest harmonic
    inside = np.nonzero((time > start) & (time < stop))[0]
    if inside.size == 0:
        raise MeasureError("no point of the run lies within the window")
    edges = np.concatenate(([max(inside[0] - 1, 0)], inside, [min(inside[-1] + 1, time.size - 1)]))
    if np.max(np.diff(time[edges])) > period / (4 * count):
        raise MeasureError(f"time steps are too long to resolve harmonic {count} of {frequency:g} Hz")

    # Resample on a uniform grid and take one bin per harmonic
    periods = int(periods)
    points = 8 * count
    grid = start + np.arange(periods * points) * (period / points)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) / grid.size
    amplitudes = 2 * np.abs(spectrum[periods * np.arange(1, count + 1)])

    # Fail where the tone is not the main content, as with a wrong frequency
    if not amplitudes[0] > 0.25 * np.ptp(samples):
        raise MeasureError(f"the signal holds no dominant tone at {frequency:g} Hz")
    return amplitudes


def thd(time, signal, frequency, start, periods, count=9):
    """Total harmonic distortion as a ratio, from harmonics 2 to count."""
    amplitudes = harmonics(time, signal, frequency, start, periods, count)
    return float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def peak_frequency(frequency, magnitude):
    """Frequency of the highest point of a sweep, refined by a parabola through its neighbours."""
    frequency, magnitude = _frequency_axis(frequency, np.abs(np.asarray(magnitude)))
    index = int(np.argmax(magnitude))
    if index == 0 or index == frequency.size - 1:
        raise MeasureError(f"the highest point lies at the sweep's end ({frequency[index]:g} Hz)")
    low, middle, high = magnitude[index - 1:index + 2]
    curvature = low - 2 * middle + high
    shift = 0.0 if curvature == 0 else 0.5 * (low - high) / curvature
    step = frequency[index + 1] - frequency[index] if shift > 0 else frequency[index] - frequency[index - 1]
    return float(frequency[index] + shift * step)


def series_rc(admittance, frequency):
    """Capacitance and series resistance of a branch from its admittance at one frequency."""
    admittance = np.asarray(admittance, dtype=complex)
    if frequency <= 0 or admittance.size == 0 or not np.all(np.isfinite(admittance)):
        raise MeasureError("need a positive frequency and finite admittances")
    if np.any(admittance == 0):
        raise MeasureError("an admittance is zero")
    impedance = 1 / admittance
    if np.any(impedance.imag >= 0) or np.any(impedance.real < 0):
        raise MeasureError("a branch is not a capacitance in series with a resistance")
    return -1 / (2 * np.pi * frequency * impedance.imag), impedance.real


def _complex_at(frequency, values, at_hz):
    frequency, values = _frequency_axis(frequency, values)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the sweep")
    axis = np.log10(frequency)
    return complex(np.interp(np.log10(at_hz), axis, values.real), np.interp(np.log10(at_hz), axis, values.imag))


def single_pole(frequency, gain, low_hz, high_hz):
    """DC gain and gain-bandwidth of the single-pole fit 1/A = 1/A0 + j f/GBW.

    The DC gain is read at low_hz, and the gain-bandwidth from the phase lag at high_hz.
    """
    gain = np.asarray(gain, dtype=complex)
    if np.any(gain == 0):
        raise MeasureError("gain has a zero")
    low = 1 / _complex_at(frequency, gain, low_hz)
    high = 1 / _complex_at(frequency, gain, high_hz)
    if not (low.real > 0 and high.imag > 0):
        raise MeasureError("gain is not that of a non-inverting amplifier with lagging phase")
    return 1 / abs(low), high_hz / high.imag


def two_pole_gain(frequency, dc_gain, gbw, pole, zero):
    """A0 (1 + j f/fz) / ((1 + j f A0/GBW)(1 + j f/fp2)), every frequency in hertz."""
    s = 1j * np.asarray(frequency, dtype=float)
    return dc_gain * (1 + s / zero) / ((1 + s * dc_gain / gbw) * (1 + s / pole))


def two_pole(frequency, gain, low_hz, high_hz, tolerance=0.01):
    """DC gain, gain-bandwidth, second pole and zero fitted to a response from low_hz to high_hz.

    The single-pole fit starts the search. A fit that misses any point of the band by more
    than the tolerance, relative to the gain there, is refused.
    """
    frequency, gain = _frequency_axis(frequency, gain)
    if not (frequency[0] <= low_hz < high_hz <= frequency[-1]):
        raise MeasureError(f"{low_hz:g} to {high_hz:g} Hz lies outside the sweep")
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(band) < 8:
        raise MeasureError("fewer than eight points lie in the band")
    dc_gain, gbw = single_pole(frequency, gain, low_hz, high_hz)

    # Fit the logarithms of A0, GBW and the pole, and the zero's inverse, which may take either sign
    def misfit(values):
        model = two_pole_gain(frequency[band], np.exp(values[0]), np.exp(values[1]), np.exp(values[2]),
                              1 / values[3] if values[3] else np.inf)
        error = (model - gain[band]) / np.abs(gain[band])
        return np.concatenate((error.real, error.imag))

    start = [np.log(dc_gain), np.log(gbw), np.log(3 * gbw), 1 / (3 * gbw)]
    result = optimize.least_squares(misfit, start, x_scale=[1, 1, 1, 1 / gbw], xtol=1e-14, ftol=1e-14,
                                    gtol=1e-14, max_nfev=2000)
    if not result.success or np.max(np.abs(misfit(result.x))) > tolerance:
        raise MeasureError("the response is not that of a two-pole amplifier with one zero")
    inverse_zero = result.x[3]
    return (float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(np.exp(result.x[2])),
            float(1 / inverse_zero) if inverse_zero else float("inf"))


def strobe_samples(time, strobe, signal, bits, supply):
    """The code and the signal at each rising strobe edge; bits are the code's lines, MSB first."""
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal is not finite")
    edges = _rising_edges(time, strobe, supply / 2)
    if edges.size == 0:
        raise MeasureError("the strobe never rises")
    samples = []
    for edge in edges:
        index = int(np.searchsorted(time, edge))
        code = 0
        for line in bits:
            code = code << 1 | logic_level(np.asarray(line, dtype=float)[index], supply)
        samples.append((code, float(np.interp(edge, time, signal))))
    return samples


def last_at_code(samples, code):
    """The last sample at a code, or the last sample of all where none was taken at it."""
    if not samples:
        raise MeasureError("no samples")
    at_code = [sample for sample in samples if sample[0] == code]
    return at_code[-1] if at_code else samples[-1]


def mode_difference(first, second):
    """Largest VCOMP difference between two tunings, strobe by strobe while both read the same code.

    Returns the difference and the number of strobes compared. The searches must start at the
    same code, since only strobes up to the first different code are compared.
    """
    if not first or not second:
        raise MeasureError("no strobes to compare")
    compared = 0
    largest = 0.0
    for (code_a, value_a), (code_b, value_b) in zip(first, second):
        if code_a != code_b:
            break
        largest = max(largest, abs(value_a - value_b))
        compared += 1
    if compared == 0:
        raise MeasureError(f"the first strobes read codes {first[0][0]} and {second[0][0]}")
    return largest, compared


def charge(time, current, start, stop):
    """Charge of a current over a window, by the trapezoid rule."""
    time, current = _window(time, current, start, stop)
    grid = np.unique(np.concatenate(([start, stop], time[(time > start) & (time < stop)])))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def value_at(time, signal, at):
    """A signal's value at one instant of the run, interpolated."""
    time, signal = _window(time, signal, at, at + 1e-9 * (np.ptp(time) or 1.0))
    return float(np.interp(at, time, signal))


def first_rise(time, signal, threshold, after):
    """Time at which a signal first rises through a threshold after a given instant."""
    if not np.all(np.isfinite(np.asarray(signal, dtype=float))):
        raise MeasureError("data holds values that are not finite")
    edges = _rising_edges(time, signal, threshold)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"the signal never rises through {threshold:g} after {after:g} s")
    return float(edges[0])


def common_mode_shift(centre, others):
    """Largest threshold move, in magnitude, from the thresholds at the centre to those of any other set."""
    centre = np.asarray(centre, dtype=float)
    others = np.asarray(others, dtype=float)
    if centre.ndim != 1 or centre.size == 0 or others.ndim != 2 or others.shape[1] != centre.size \
            or others.shape[0] == 0:
        raise MeasureError("need one threshold per comparator at the centre and in every other set")
    if not np.all(np.isfinite(centre)) or not np.all(np.isfinite(others)):
        raise MeasureError("thresholds hold values that are not finite")
    return float(np.max(np.abs(others - centre)))


def decision(positive, negative, supply):
    """A latched comparator's decision from its two outputs, 1 where the positive one is high."""
    levels = (logic_level(positive, supply), logic_level(negative, supply))
    if levels == (1, 0):
        return 1
    if levels == (0, 1):
        return 0
    raise MeasureError(f"the outputs read {levels[0]} and {levels[1]}, so the comparator made no decision")


def bracket_threshold(levels, decisions):
    """Input halfway between the highest low and the lowest high decision of a search.

    Every low decision must lie below every high one.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = list(decisions)
    if levels.ndim != 1 or levels.size != len(decisions) or not np.all(np.isfinite(levels)):
        raise MeasureError("need one finite level for each decision")
    if any(value not in (0, 1) for value in decisions):
        raise MeasureError("decisions must be 0 or 1")
    high = np.array(decisions) == 1
    if high.all() or not high.any():
        raise MeasureError("the search holds no low or no high decision, so the threshold lies outside it")
    below, above = levels[~high].max(), levels[high].min()
    if not below < above:
        raise MeasureError(f"a low decision at {below:g} lies at or above a high one at {above:g}")
    return float((below + above) / 2)
