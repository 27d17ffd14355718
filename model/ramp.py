"""Figures of the oscillator loop from a record of v_cap, v_th, phase and the two ramp currents."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

from .records import RecordError  # noqa: E402

# ramps are fitted inside this share of the threshold span, clear of the switching at each end
FIT_SPAN = (0.15, 0.85)


def ramp_windows(time, vcap, low, high, rising):
    """Start and end times of each ramp between the levels low and high, in the given direction."""
    first, second = (low, high) if rising else (high, low)
    starts = measure.crossings(time, vcap, first, rising)
    ends = measure.crossings(time, vcap, second, rising)
    windows = []
    for start in starts:
        later = ends[ends > start]
        if len(later) and not np.any((starts > start) & (starts < later[0])):
            windows.append((start, later[0]))
    return windows


def fit_ramp(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise RecordError(f"only {np.count_nonzero(inside)} points on the ramp from {start:g} s")
    slope, intercept = np.polyfit(time[inside], value[inside], 1)
    return slope, intercept


def analyse(time, vcap, vth, phase, charge_current, discharge_current, vdd, start):
    """Thresholds, slopes, ramp currents, effective capacitances and loop delays.

    Each ramp is a straight line fitted inside FIT_SPAN of the threshold span. The reversal of
    the ramp is where a rising line meets the next falling one (and the reverse), so the loop
    delay at V_H is the time the rising line needs from V_H to that corner."""
    level = 0.5
    rise_delay, fall_delay = measure.decision_delays(time, vcap, vth, phase / vdd, level, start)

    after = time >= start
    high = np.median(vth[after & (phase / vdd > level)])
    low = np.median(vth[after & (phase / vdd < level)])
    span = high - low
    bottom, top = low + FIT_SPAN[0] * span, low + FIT_SPAN[1] * span

    rising = [window for window in ramp_windows(time, vcap, bottom, top, True) if window[0] >= start]
    falling = [window for window in ramp_windows(time, vcap, bottom, top, False) if window[0] >= start]
    if len(rising) < 3 or len(falling) < 3:
        raise RecordError(f"only {len(rising)} rising and {len(falling)} falling ramps after {start:g} s, need 3 each")

    up = [fit_ramp(time, vcap, *window) for window in rising]
    down = [fit_ramp(time, vcap, *window) for window in falling]
    charge = [measure.mean_over(time, charge_current, *window) for window in rising]
    discharge = [measure.mean_over(time, discharge_current, *window) for window in falling]

    # corners of consecutive lines
    lines = sorted([(window[0], fit, True) for window, fit in zip(rising, up)]
                   + [(window[0], fit, False) for window, fit in zip(falling, down)])
    peaks, troughs = [], []
    for (_, first, first_up), (_, second, second_up) in zip(lines[:-1], lines[1:]):
        if first_up == second_up:
            raise RecordError("two ramps in the same direction follow each other")
        corner = (second[1] - first[1]) / (first[0] - second[0])
        (peaks if first_up else troughs).append((corner, first[0] * corner + first[1]))
    if len(peaks) < 2 or len(troughs) < 2:
        raise RecordError("fewer than two peaks and two troughs of v_cap")

    charge_slope = np.mean([fit[0] for fit in up])
    discharge_slope = -np.mean([fit[0] for fit in down])
    if charge_slope <= 0 or discharge_slope <= 0:
        raise RecordError("a ramp runs the wrong way")
    if min(np.mean(charge), np.mean(discharge)) <= 0:
        raise RecordError("a ramp current flows the wrong way")
    peak_level = np.mean([level for _, level in peaks])
    trough_level = np.mean([level for _, level in troughs])
    charge_current = np.mean(charge)
    discharge_current = np.mean(discharge)
    return {
        "high": high,
        "low": low,
        "charge_slope": charge_slope,
        "discharge_slope": discharge_slope,
        "charge_current": charge_current,
        "discharge_current": discharge_current,
        "charge_capacitance": charge_current / charge_slope,
        "discharge_capacitance": discharge_current / discharge_slope,
        "delay_high": (peak_level - high) / charge_slope,
        "delay_low": (low - trough_level) / discharge_slope,
        "decision_rise": rise_delay,
        "decision_fall": fall_delay,
        "period": np.mean(np.diff([moment for moment, _ in peaks])),
    }
