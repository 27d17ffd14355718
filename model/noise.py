"""Noise of a window count, estimated from .noise spectra of the blocks.

ngspice's devices are silent in a transient, so these figures are estimates from small-signal
spectra at an operating point and never a simulation of the running oscillator."""

import numpy as np

POINTS_PER_DECADE = 200


def log_resample(frequency, density, low, high):
    """Density on a fine logarithmic grid from low to high, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("a spectrum needs matching frequency and density columns of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequencies of a spectrum must be positive and rise")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise density must be positive and finite")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside the spectrum")
    grid = np.logspace(np.log10(low), np.log10(high), int(POINTS_PER_DECADE * np.log10(high / low)) + 2)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return grid, values


def band_power(frequency, density, low, high):
    """Integral of a one-sided power density (unit^2/Hz) from low to high."""
    grid, values = log_resample(frequency, density, low, high)
    return np.trapezoid(values, grid)


def window_average_power(frequency, density, window, low, high):
    """Variance of the mean over a window of length window, from low to high. The mean of a
    window passes |sin(pi f T) / (pi f T)|^2 of the density."""
    grid, values = log_resample(frequency, density, low, high)
    return np.trapezoid(values * np.sinc(grid * window) ** 2, grid)


def accumulated_jitter(decision_rms_s, frequency_hz, window):
    """Time error of the last edge of a window. Each of the 2 f T decisions adds its own
    independent error to every later edge, so the errors add in power."""
    return np.sqrt(2 * frequency_hz * window) * decision_rms_s
