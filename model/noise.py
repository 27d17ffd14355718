"""Noise of a window count, estimated from .noise spectra of the blocks.

ngspice's devices are silent in a transient, so these figures are estimates from small-signal
spectra at an operating point and never a simulation of the running oscillator."""

import numpy as np

POINTS_PER_DECADE = 200


def checked(frequency, density, low, high):
    """The spectrum as arrays, once it is shown to be usable over the band."""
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
    return frequency, density


def interpolate(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def log_resample(frequency, density, low, high):
    """Density on a fine logarithmic grid from low to high, interpolated in log-log."""
    frequency, density = checked(frequency, density, low, high)
    grid = np.logspace(np.log10(low), np.log10(high), int(POINTS_PER_DECADE * np.log10(high / low)) + 2)
    return grid, interpolate(frequency, density, grid)


def band_power(frequency, density, low, high):
    """Integral of a one-sided power density (unit^2/Hz) from low to high."""
    grid, values = log_resample(frequency, density, low, high)
    return np.trapezoid(values, grid)


def window_average_power(frequency, density, window, low, high):
    """Variance of the mean over a window of length window, from low to high. The mean of a
    window passes |sin(pi f T) / (pi f T)|^2 of the density."""
    grid, values = log_resample(frequency, density, low, high)
    return np.trapezoid(values * np.sinc(grid * window) ** 2, grid)


def conversions_transfer(frequency, count, spacing):
    """Power transfer of the mean of count samples taken spacing apart: |sin(pi f N P) / (N sin(pi f P))|^2."""
    angle = np.pi * np.asarray(frequency, dtype=float) * spacing
    numerator = np.sin(count * angle)
    denominator = count * np.sin(angle)
    ratio = np.ones_like(angle)
    away = np.abs(denominator) > 1e-9 * count
    ratio[away] = numerator[away] / denominator[away]
    return ratio ** 2


# the mean of many conversions is integrated on a linear grid this many times finer than
# 1 / (N P), up to this many multiples of 1 / window; above that its comb is taken at its mean 1 / N
COMB_POINTS = 16
COMB_SPAN = 40


def averaged_power(frequency, density, window, count, spacing, low, high):
    """Variance of the mean of count window averages, each window long and each starting spacing
    after the last. The comb of the repeated windows is finer than any logarithmic grid, so it is
    integrated on a linear grid up to COMB_SPAN / window and taken at its mean above."""
    if count < 1 or spacing < window:
        raise ValueError("the conversions must be at least one, each no shorter than its window")
    if count == 1:
        return window_average_power(frequency, density, window, low, high)
    edge = min(high, COMB_SPAN / window)
    frequency, density = checked(frequency, density, low, high)
    grid, _ = log_resample(frequency, density, low, edge)
    grid = np.union1d(grid, np.arange(low, edge, 1 / (count * spacing * COMB_POINTS)))
    values = interpolate(frequency, density, grid)
    inside = np.trapezoid(values * np.sinc(grid * window) ** 2 * conversions_transfer(grid, count, spacing), grid)
    if edge >= high:
        return inside
    return inside + window_average_power(frequency, density, window, edge, high) / count


def accumulated_jitter(decision_rms_v, charge_slope, discharge_slope, frequency_hz, window):
    """Time error of the last edge of a window. A decision late by dv / S at one threshold also
    raises the peak (or lowers the trough) by dv, which the next ramp needs dv / S_other to undo,
    so every later edge moves by dv (1 / S_ch + 1 / S_dis). Each of the 2 f T decisions adds its
    own error, so the errors add in power."""
    step = decision_rms_v * (1 / charge_slope + 1 / discharge_slope)
    return np.sqrt(2 * frequency_hz * window) * step
