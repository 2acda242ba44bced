"""Analytic 0.5 dB Chebyshev low-pass responses for the measurement tests"""

import numpy as np

RIPPLE_DB = 0.5
EPSILON_SQUARED = 10 ** (RIPPLE_DB / 10) - 1


def chebyshev_t(order, x):
    x = np.asarray(x, dtype=float)
    inside = np.cos(order * np.arccos(np.clip(x, -1, 1)))
    outside = np.cosh(order * np.arccosh(np.maximum(np.abs(x), 1)))
    return np.where(np.abs(x) <= 1, inside, outside)


def gain_db(frequency, ripple_edge_hz, order=5):
    x = np.asarray(frequency) / ripple_edge_hz
    return -10 * np.log10(1 + EPSILON_SQUARED * chebyshev_t(order, x) ** 2)


def cutoff_ratio(order=5):
    """The -3 dB frequency as a multiple of the ripple-band edge."""
    target = np.sqrt((10 ** 0.3 - 1) / EPSILON_SQUARED)
    return float(np.cosh(np.arccosh(target) / order))
