"""Equations of the TFC conversion: core currents, oscillator period, window count and two-point fit."""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
EMITTER_RATIO = 8
REFERENCE_C = 37.0

CALIBRATION_C = (32.0, 42.0)
ACCURATE_RANGE_C = (30.0, 45.0)
CLOCK_REF_HZ = 1e6
WINDOW_CYCLES = 5000

# continuous conversions of tfc_ctrl: blanking, window and guard at the datasheet's settings
CONVERSION_CYCLES = 5045

# each calibration point is the mean of this many consecutive conversions, about 0.5 s
CALIBRATION_COUNTS = 100


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + ZERO_CELSIUS) / CHARGE


def kelvin_ratio(temp_c):
    return (np.asarray(temp_c, dtype=float) + ZERO_CELSIUS) / (REFERENCE_C + ZERO_CELSIUS)


# fits over temperature

def fit_vbe(temp_c, vbe):
    """V_BE(T) = v_gap (1 - x) + v_ref x - eta V_T ln x, with x = T / T_ref in kelvin."""
    x = kelvin_ratio(temp_c)
    basis = np.column_stack([1 - x, x, -thermal_voltage(temp_c) * np.log(x)])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(vbe, dtype=float), rcond=None)
    return coefficients


def vbe_of(coefficients, temp_c):
    v_gap, v_ref, eta = coefficients
    x = kelvin_ratio(temp_c)
    return v_gap * (1 - x) + v_ref * x - eta * thermal_voltage(temp_c) * np.log(x)


def fit_resistor(temp_c, resistance):
    """R(T) = r_ref (1 + tc1 dT + tc2 dT^2) around the reference temperature."""
    delta = np.asarray(temp_c, dtype=float) - REFERENCE_C
    quadratic, linear, constant = np.polyfit(delta, resistance, 2)
    return constant, linear / constant, quadratic / constant


def resistor_of(coefficients, temp_c):
    r_ref, tc1, tc2 = coefficients
    delta = np.asarray(temp_c, dtype=float) - REFERENCE_C
    return r_ref * (1 + tc1 * delta + tc2 * delta ** 2)


def fit_quadratic(temp_c, value):
    """Value, slope and curvature at the reference temperature."""
    curvature, slope, value_ref = np.polyfit(np.asarray(temp_c, dtype=float) - REFERENCE_C, value, 2)
    return value_ref, slope, curvature


def quadratic_of(coefficients, temp_c):
    value_ref, slope, curvature = coefficients
    delta = np.asarray(temp_c, dtype=float) - REFERENCE_C
    return value_ref + slope * delta + curvature * delta ** 2


class TemperatureCurve:
    """A block figure known at a few temperatures, smooth in between: a polynomial of up to
    second order through three points or fewer, a natural cubic spline through more."""

    def __init__(self, temp_c, value):
        order = np.argsort(temp_c)
        self.temp_c = np.asarray(temp_c, dtype=float)[order]
        self.value = np.asarray(value, dtype=float)[order]
        if len(self.temp_c) == 0 or len(np.unique(self.temp_c)) != len(self.temp_c):
            raise ValueError("a temperature curve needs distinct temperatures")
        if len(self.temp_c) > 3:
            self.spline = CubicSpline(self.temp_c, self.value, bc_type="natural")
        else:
            self.spline = None
            self.polynomial = np.polyfit(self.temp_c - REFERENCE_C, self.value, len(self.temp_c) - 1)

    def __call__(self, temp_c):
        if self.spline is not None:
            return self.spline(temp_c)
        return np.polyval(self.polynomial, np.asarray(temp_c, dtype=float) - REFERENCE_C)


# core

CORE_SUPPLY_TERMS = ("vbe", "pair_excess", "offset1", "offset2", "gain")


@dataclass
class Core:
    """The intrinsically referenced core and its summing node.

    vbe: fit of Q1's V_BE (fit_vbe). pair_excess: the core's own delta V_BE beyond V_T ln 8
    (fit_quadratic). offset1, offset2: OTA input errors (fit_quadratic). r1, r2: fit_resistor.
    copy_ptat, copy_ctat: the summing node's copies of I_P and I_C. per_volt: change per volt of
    vdd of V_BE, the pair excess and the offsets, and the relative change of I_tot beyond them
    (gain), each a fit_quadratic of temperature."""
    vbe: tuple
    pair_excess: tuple
    offset1: tuple
    offset2: tuple
    r1: tuple
    r2: tuple
    copy_ptat: float
    copy_ctat: float
    vdd: float
    per_volt: dict = field(default_factory=dict)

    def supply_term(self, name, temp_c, vdd):
        if name not in self.per_volt:
            return 0.0
        return quadratic_of(self.per_volt[name], temp_c) * (vdd - self.vdd)

    def delta_vbe(self, temp_c, vdd=None):
        vdd = self.vdd if vdd is None else vdd
        return (thermal_voltage(temp_c) * np.log(EMITTER_RATIO) + quadratic_of(self.pair_excess, temp_c)
                + self.supply_term("pair_excess", temp_c, vdd))

    def offsets(self, temp_c, vdd):
        return (quadratic_of(self.offset1, temp_c) + self.supply_term("offset1", temp_c, vdd),
                quadratic_of(self.offset2, temp_c) + self.supply_term("offset2", temp_c, vdd))

    def currents(self, temp_c, vdd):
        """I_P, I_C and I_tot."""
        offset1, offset2 = self.offsets(temp_c, vdd)
        delta_vbe = self.delta_vbe(temp_c, vdd)
        i_p = (delta_vbe + offset1) / resistor_of(self.r1, temp_c)
        v_q2 = vbe_of(self.vbe, temp_c) + self.supply_term("vbe", temp_c, vdd) - delta_vbe
        i_c = (v_q2 + offset2) / resistor_of(self.r2, temp_c)
        i_tot = (self.copy_ptat * i_p - self.copy_ctat * i_c) * (1 + self.supply_term("gain", temp_c, vdd))
        return i_p, i_c, i_tot


# oscillator

OSCILLATOR_FIGURES = ("charge_ratio", "discharge_ratio", "charge_capacitance", "discharge_capacitance",
                      "ladder_ratio", "delay_high", "delay_low")


@dataclass
class Oscillator:
    """Mirror, timing capacitor, ladder and comparator loop, each figure a TemperatureCurve at
    the corner's vdd with its change per volt of vdd, also a TemperatureCurve.

    charge_ratio, discharge_ratio: ramp currents over I_tot. charge_capacitance,
    discharge_capacitance: C_eff of each ramp. ladder_ratio: (V_H - V_L) / vref. delay_high,
    delay_low: time from v_cap crossing V_H (V_L) to the reversal of its ramp, so the
    comparator's decision and the switching that follows it."""
    curves: dict
    vdd: float
    per_volt: dict = field(default_factory=dict)

    def figure(self, name, temp_c, vdd):
        value = self.curves[name](temp_c)
        if name in self.per_volt:
            value = value + self.per_volt[name](temp_c) * (vdd - self.vdd)
        return value

    def period(self, i_tot, temp_c, vdd, vref):
        """T = (dV + S_ch t_H + S_dis t_L) (1/S_ch + 1/S_dis): each ramp overshoots its threshold
        for one loop delay and comes back at the other ramp's slope."""
        charge_slope = self.figure("charge_ratio", temp_c, vdd) * i_tot / self.figure("charge_capacitance", temp_c, vdd)
        discharge_slope = (self.figure("discharge_ratio", temp_c, vdd) * i_tot
                           / self.figure("discharge_capacitance", temp_c, vdd))
        swing = (self.figure("ladder_ratio", temp_c, vdd) * vref
                 + charge_slope * self.figure("delay_high", temp_c, vdd)
                 + discharge_slope * self.figure("delay_low", temp_c, vdd))
        return swing * (1 / charge_slope + 1 / discharge_slope)


@dataclass
class Converter:
    core: Core
    oscillator: Oscillator

    def period(self, temp_c, vdd, vref, current_scale=1.0):
        _, _, i_tot = self.core.currents(temp_c, vdd)
        return self.oscillator.period(current_scale * i_tot, temp_c, vdd, vref)

    def frequency(self, temp_c, vdd, vref, current_scale=1.0):
        return 1 / self.period(temp_c, vdd, vref, current_scale)


# conversion

def window_seconds(cycles=WINDOW_CYCLES, clock_hz=CLOCK_REF_HZ):
    return cycles / clock_hz


def count(frequency_hz, window=None, phase=0.0):
    """Rising edges in the window. phase is the share of a period from the last edge before the
    window opens to its opening; 0 means that the window opens just after an edge. phase may be
    an array, one for each count."""
    window = window_seconds() if window is None else window
    phase = np.asarray(phase, dtype=float)
    if np.any(phase < 0) or np.any(phase >= 1):
        raise ValueError("the phase is a share of a period, from 0 up to 1")
    return np.floor(np.asarray(frequency_hz) * window + phase)


def phased_counts(frequency_hz, generator, averages=1):
    """Counts of windows that open at independent phases of the clock, the mean of averages
    counts for each frequency."""
    frequency = np.asarray(frequency_hz, dtype=float)
    if averages < 1:
        raise ValueError("a calibration point needs at least one count")
    phases = generator.random(frequency.shape + (averages,))
    return np.mean(count(frequency[..., None], phase=phases), axis=-1)


def two_point_fit(count_low, count_high, temps=CALIBRATION_C):
    """Line of temperature against count through the two calibration counts: (offset, °C a count)."""
    if count_high == count_low:
        raise ValueError("both calibration counts are equal, so no line goes through them")
    slope = (temps[1] - temps[0]) / (count_high - count_low)
    return temps[0] - slope * count_low, slope


def trimmed_errors(counts_of, grid_c, temps=CALIBRATION_C):
    """Reading minus true temperature over the grid, after the two-point fit at temps.
    counts_of maps temperatures to counts."""
    offset, slope = two_point_fit(*counts_of(np.array(temps)), temps=temps)
    return offset + slope * counts_of(grid_c) - grid_c


def worst(values):
    """Largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return values[np.argmax(np.abs(values))]


def accuracy_grid(step=0.01):
    low, high = ACCURATE_RANGE_C
    return np.linspace(low, high, int(round((high - low) / step)) + 1)


def sampled_errors(converter, vdd, vref, generator, averages=CALIBRATION_COUNTS, grid_c=None):
    """Trimmed error over the grid with every count at its own window phase: each calibration
    point is the mean of averages counts and each reading one count."""
    grid_c = accuracy_grid() if grid_c is None else np.asarray(grid_c, dtype=float)
    low, high = phased_counts(converter.frequency(np.array(CALIBRATION_C), vdd, vref), generator, averages)
    offset, slope = two_point_fit(low, high)
    readings = phased_counts(converter.frequency(grid_c, vdd, vref), generator)
    return grid_c, offset + slope * readings - grid_c


def frozen_error(point_rms_c, temp_c, temps=CALIBRATION_C):
    """Reading error in °C rms at temp_c left by independent errors of point_rms_c at both
    calibration points. The fit weighs the point at temps[0] by (temps[1] - T) / span and the
    other by (T - temps[0]) / span, so the error grows outside the calibration points."""
    low, high = temps
    share = (np.asarray(temp_c, dtype=float) - low) / (high - low)
    return point_rms_c * np.hypot(1 - share, share)


def inaccuracy(errors_c, grid_c, point_rms_c, sigmas=3):
    """Worst over the grid of the systematic error plus sigmas times the frozen calibration error."""
    errors_c = np.asarray(errors_c, dtype=float)
    if errors_c.size == 0 or not np.all(np.isfinite(errors_c)) or not np.isfinite(point_rms_c) or point_rms_c < 0:
        raise ValueError("no finite errors or calibration noise to judge")
    return np.max(np.abs(errors_c) + sigmas * frozen_error(point_rms_c, grid_c))


def sensitivities(converter, vdd, vref, temp_c=REFERENCE_C):
    """Counts per °C, and the reading's change in °C for 1 mV of vref, for 1 V of vdd and for
    1 % of clk_ref, each taken after a fit made at the nominal vref, vdd and clk_ref."""
    window = window_seconds()

    def counts(temp=temp_c, supply=vdd, reference=vref, clock=1.0):
        return converter.frequency(temp, supply, reference) * window / clock

    per_degree = (counts(temp_c + 0.5) - counts(temp_c - 0.5))
    per_mv = (counts(reference=vref + 0.5e-3) - counts(reference=vref - 0.5e-3)) / per_degree
    per_volt = (counts(supply=vdd + 0.05) - counts(supply=vdd - 0.05)) / 0.1 / per_degree
    per_clock = (counts(clock=1.0005) - counts(clock=0.9995)) / 0.1 / per_degree
    return per_degree, per_mv, per_volt, per_clock


def supply_change(converter, temp_c, vref, low=1.62, high=1.98):
    """Relative change of the clock from vdd low to vdd high."""
    return converter.frequency(temp_c, high, vref) / converter.frequency(temp_c, low, vref) - 1
