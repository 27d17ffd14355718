import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import equations as eq  # noqa: E402
from model import law, noise  # noqa: E402
from model.ramp import analyse  # noqa: E402
from model.records import RecordError, check_log, read_named, read_rows  # noqa: E402

CASES = ROOT / "tests" / "cases"
LN8 = np.log(8)
K_OVER_Q = eq.BOLTZMANN / eq.CHARGE


def ideal_core(vbe_slope=-2e-3, r1=14e3, r2=288e3, per_volt=None):
    """Linear V_BE, exact (kT/q) ln 8, no offsets, no resistor drift, unit copies."""
    t_ref = eq.REFERENCE_C + eq.ZERO_CELSIUS
    v_ref = 0.698
    v_gap = v_ref - vbe_slope * t_ref
    return eq.Core(vbe=(v_gap, v_ref, 0.0), pair_excess=(0.0, 0.0, 0.0), offset1=(0.0, 0.0, 0.0),
                   offset2=(0.0, 0.0, 0.0), r1=(r1, 0.0, 0.0), r2=(r2, 0.0, 0.0), copy_ptat=1.0, copy_ctat=1.0,
                   vdd=1.8, per_volt=per_volt or {})


def flat(value):
    return eq.TemperatureCurve([30.0, 37.0, 45.0], [value] * 3)


def ideal_oscillator(delay_high=0.0, delay_low=0.0, capacitance=2.2e-12, ratio=2.0):
    curves = {"charge_ratio": flat(ratio), "discharge_ratio": flat(ratio),
              "charge_capacitance": flat(capacitance), "discharge_capacitance": flat(capacitance),
              "ladder_ratio": flat(1 / 3), "delay_high": flat(delay_high), "delay_low": flat(delay_low)}
    return eq.Oscillator(curves=curves, vdd=1.8)


# core and oscillator equations

def test_ideal_ptat_and_vbe_give_the_known_current_slope():
    core = ideal_core()
    slope = (core.currents(38.0, 1.8)[2] - core.currents(36.0, 1.8)[2]) / 2
    expected = K_OVER_Q * LN8 * (1 / 14e3 + 1 / 288e3) + 2e-3 / 288e3
    assert slope == pytest.approx(expected, rel=1e-9)
    i_p, i_c, i_tot = core.currents(37.0, 1.8)
    assert i_p == pytest.approx(eq.thermal_voltage(37.0) * LN8 / 14e3, rel=1e-12)
    assert i_tot == pytest.approx(i_p - i_c, rel=1e-12)


def test_ideal_terms_give_the_known_sensitivities():
    converter = eq.Converter(ideal_core(per_volt={"gain": (0.01, 0.0, 0.0)}), ideal_oscillator())
    vref = 1.2
    window = eq.window_seconds()
    # f = ratio I_tot / (2 C vref / 3), linear in temperature
    current_slope = K_OVER_Q * LN8 * (1 / 14e3 + 1 / 288e3) + 2e-3 / 288e3
    per_degree = window * 2.0 * current_slope / (2 * 2.2e-12 * vref / 3)
    counts = window * converter.frequency(37.0, 1.8, vref)
    per_degree_model, per_mv, per_volt, per_clock = eq.sensitivities(converter, 1.8, vref)
    assert per_degree_model == pytest.approx(per_degree, rel=1e-6)
    # a higher vref lowers the count, so the reading falls, and so does a faster clk_ref
    assert per_mv == pytest.approx(-counts * 1e-3 / vref / per_degree, rel=1e-3)
    assert per_volt == pytest.approx(counts * 0.01 / per_degree, rel=1e-6)
    assert per_clock == pytest.approx(-counts * 0.01 / per_degree, rel=1e-6)
    # about 1 %/C, so 0.1 % of clk_ref reads as about 0.1 C
    assert 0.08 < -0.1 * per_clock < 0.12


def test_period_is_the_ramps_plus_four_loop_delays():
    oscillator = ideal_oscillator(delay_high=10e-9, delay_low=10e-9)
    i_tot = 1.8e-6
    ramp = 2 * 2.2e-12 * 0.4 / (2 * i_tot)
    assert oscillator.period(i_tot, 37.0, 1.8, 1.2) == pytest.approx(ramp + 40e-9, rel=1e-12)


def test_unequal_loop_delays_are_weighted_by_the_other_ramp():
    # charge twice as fast as discharge: the overshoot at V_H takes twice its delay to undo
    curves = ideal_oscillator(delay_high=10e-9, delay_low=4e-9).curves
    curves["charge_ratio"] = flat(4.0)
    oscillator = eq.Oscillator(curves=curves, vdd=1.8)
    i_tot = 1e-6
    charge, discharge = 4.0 * i_tot / 2.2e-12, 2.0 * i_tot / 2.2e-12
    expected = 0.4 / charge + 0.4 / discharge + 10e-9 * (1 + 2) + 4e-9 * (1 + 0.5)
    assert oscillator.period(i_tot, 37.0, 1.8, 1.2) == pytest.approx(expected, rel=1e-12)


def test_temperature_curve_passes_its_points_and_a_quadratic():
    curve = eq.TemperatureCurve([45.0, 30.0, 37.0], [3.0 + 0.01 * 8 ** 2, 3.0 + 0.01 * 7 ** 2, 3.0])
    assert curve(37.0) == pytest.approx(3.0)
    assert curve(40.0) == pytest.approx(3.0 + 0.01 * 9, rel=1e-9)
    spline = eq.TemperatureCurve([0.0, 20.0, 40.0, 70.0], [1.0, 2.0, 3.0, 4.5])
    assert spline(20.0) == pytest.approx(2.0)


def test_fits_recover_known_coefficients():
    temps = np.array([0.0, 10, 20, 30, 37, 45, 60, 70])
    coefficients = (1.2, 0.7, 3.5)
    assert np.allclose(eq.fit_vbe(temps, eq.vbe_of(coefficients, temps)), coefficients, rtol=1e-9)
    resistor = (288e3, 514e-6, 1.2e-6)
    assert np.allclose(eq.fit_resistor(temps, eq.resistor_of(resistor, temps)), resistor, rtol=1e-7)
    quadratic = (2e-6, -3e-8, 4e-10)
    assert np.allclose(eq.fit_quadratic(temps, eq.quadratic_of(quadratic, temps)), quadratic, rtol=1e-6)


# count and two-point fit

def test_count_is_the_floor_of_the_cycles_in_the_window():
    assert eq.count(1.8537e6) == 9268
    assert eq.count(1.8537e6, phase=0.9) == 9269
    with pytest.raises(ValueError):
        eq.count(1e6, phase=1.0)


def test_count_linear_in_temperature_reads_without_error():
    def counts_of(temp):
        return 9000.0 + 92.5 * (np.asarray(temp) - 37)
    errors = eq.trimmed_errors(counts_of, eq.accuracy_grid())
    assert np.max(np.abs(errors)) < 1e-9


def test_floored_linear_count_misses_by_at_most_one_count():
    def counts_of(temp):
        return eq.count(1e6 * (1.85 + 0.0185 * (np.asarray(temp) - 37)))
    errors = eq.trimmed_errors(counts_of, eq.accuracy_grid())
    per_count = 1 / 92.5
    assert per_count / 4 < np.max(np.abs(errors)) <= 1.01 * per_count


@pytest.mark.parametrize("curvature", [0.05, -0.05, 0.1])
def test_known_curvature_gives_its_peak_error_after_the_fit(curvature):
    # counts = line + q (T - 37)^2, fitted at 32 and 42: the reading is off by q (T-32)(T-42)/b,
    # whose largest magnitude over 30 to 45 C is 39 q / b, at 45 C
    slope = 92.5

    def counts_of(temp):
        delta = np.asarray(temp) - 37
        return 9000 + slope * delta + curvature * delta ** 2
    grid = eq.accuracy_grid()
    errors = eq.trimmed_errors(counts_of, grid)
    assert eq.worst(errors) == pytest.approx(39 * curvature / slope, rel=1e-6)
    assert grid[np.argmax(np.abs(errors))] == pytest.approx(45.0)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], -0.3), ([0.2, -0.3, 0.1], -0.3),
                                              ([-0.1, 0.4, -0.35], 0.4), ([-0.35, 0.4, -0.1], 0.4)])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    assert eq.worst(values) == expected


def test_worst_refuses_an_empty_or_unfinished_list():
    for values in ([], [0.1, np.nan]):
        with pytest.raises(ValueError):
            eq.worst(values)


def test_equal_calibration_counts_fail():
    with pytest.raises(ValueError):
        eq.two_point_fit(9000, 9000)


# noise

def test_white_noise_averaged_over_a_window():
    window = 5e-3
    frequency = np.logspace(-2, 8, 101)
    density = np.full_like(frequency, 4e-18)
    power = noise.window_average_power(frequency, density, window, frequency[0], frequency[-1])
    assert power == pytest.approx(4e-18 / (2 * window), rel=0.01)


def test_band_power_of_a_flat_density():
    frequency = np.array([1.0, 1e3, 1e6])
    assert noise.band_power(frequency, np.full(3, 2e-16), 10.0, 1e5) == pytest.approx(2e-16 * (1e5 - 10), rel=1e-6)


def test_jitter_of_a_decision_moves_both_ramps():
    # equal slopes: a decision late by dv / S also raises the peak by dv, which costs another dv / S
    slope = 1e6
    assert noise.accumulated_jitter(100e-6, slope, slope, 2e6, 5e-3) == pytest.approx(np.sqrt(2e4) * 200e-12)


@pytest.mark.parametrize("slopes", [(1e6, 2e6), (2e6, 1e6)])
def test_jitter_of_unequal_ramps_in_either_order(slopes):
    assert noise.accumulated_jitter(1e-3, *slopes, 2e6, 5e-3) == pytest.approx(np.sqrt(2e4) * 1.5e-9)


def test_mean_of_conversions_of_white_noise():
    frequency = np.logspace(-2, 8, 101)
    density = np.full_like(frequency, 4e-18)
    single = 4e-18 / (2 * 5e-3)
    for count in (1, 10, 100):
        power = noise.averaged_power(frequency, density, 5e-3, count, 5.045e-3, frequency[0], frequency[-1])
        assert power == pytest.approx(single / count, rel=0.02)


def test_mean_of_back_to_back_windows_of_flicker_is_one_long_window():
    frequency = np.logspace(-2, 8, 101)
    density = 1e-15 / frequency
    for count in (16, 100):
        averaged = noise.averaged_power(frequency, density, 5e-3, count, 5e-3, 0.1, 1e8)
        assert averaged == pytest.approx(noise.window_average_power(frequency, density, count * 5e-3, 0.1, 1e8), rel=1e-3)
    # flicker averages down far slower than 1 / N
    one = noise.averaged_power(frequency, density, 5e-3, 1, 5.045e-3, 0.1, 1e8)
    hundred = noise.averaged_power(frequency, density, 5e-3, 100, 5.045e-3, 0.1, 1e8)
    assert 0.2 < hundred / one < 0.4


@pytest.mark.parametrize("count, spacing", [(0, 5e-3), (10, 4e-3)])
def test_impossible_conversions_fail(count, spacing):
    frequency = np.logspace(-2, 8, 101)
    with pytest.raises(ValueError):
        noise.averaged_power(frequency, 1e-15 / frequency, 5e-3, count, spacing, 0.1, 1e8)


# calibration and quantisation

def test_frozen_calibration_error_of_a_known_noise():
    point = 0.01
    assert eq.frozen_error(point, 32.0) == pytest.approx(point)
    assert eq.frozen_error(point, 42.0) == pytest.approx(point)
    assert eq.frozen_error(point, 37.0) == pytest.approx(point / np.sqrt(2))
    assert eq.frozen_error(point, 45.0) == pytest.approx(point * np.hypot(0.3, 1.3))
    assert eq.frozen_error(point, 0.0) == pytest.approx(point * np.hypot(4.2, 3.2))
    assert eq.frozen_error(point, 70.0) == pytest.approx(point * np.hypot(2.8, 3.8))


@pytest.mark.parametrize("errors, expected", [([0.06, 0.0, 0.02], 0.06 + 0.03 * np.hypot(1.2, 0.2)),
                                              ([0.02, 0.0, 0.06], 0.06 + 0.03 * np.hypot(0.3, 1.3))])
def test_inaccuracy_adds_the_frozen_error_where_the_sum_is_worst(errors, expected):
    assert eq.inaccuracy(errors, [30.0, 37.0, 45.0], 0.01) == pytest.approx(expected)


@pytest.mark.parametrize("errors, point", [([], 0.01), ([0.01, np.nan], 0.01), ([0.01], np.nan), ([0.01], -0.01)])
def test_inaccuracy_refuses_missing_values(errors, point):
    with pytest.raises(ValueError):
        eq.inaccuracy(errors, [30.0, 45.0][:len(errors)], point)


def test_counts_at_independent_phases_are_unbiased():
    frequency = 9268.37 / eq.window_seconds()
    generator = np.random.default_rng(1)
    counts = eq.count(np.full(20000, frequency), phase=generator.random(20000))
    assert set(np.unique(counts)) == {9268.0, 9269.0}
    assert np.mean(counts) == pytest.approx(9268.37, abs=0.01)
    assert eq.phased_counts(frequency, np.random.default_rng(2), averages=20000) == pytest.approx(9268.37, abs=0.01)
    assert eq.count(frequency) == 9268


def test_phases_follow_their_seed():
    frequency = np.linspace(1.7e6, 2.1e6, 50)
    first = eq.phased_counts(frequency, np.random.default_rng([3742, 1]))
    assert np.array_equal(first, eq.phased_counts(frequency, np.random.default_rng([3742, 1])))
    assert not np.array_equal(first, eq.phased_counts(frequency, np.random.default_rng([3742, 2])))


def test_sampled_errors_of_a_linear_clock_stay_within_the_counts():
    converter = eq.Converter(ideal_core(), ideal_oscillator())
    generator = np.random.default_rng(5)
    grid, errors = eq.sampled_errors(converter, 1.8, 1.2, generator, averages=1000)
    per_degree = eq.sensitivities(converter, 1.8, 1.2)[0]
    # the reading's count is off by less than one, and the averaged calibration counts by little
    assert np.max(np.abs(errors)) < 1.1 / per_degree
    assert np.max(np.abs(errors)) > 0.8 / per_degree
    assert abs(np.mean(errors)) < 0.1 / per_degree
    with pytest.raises(ValueError):
        eq.phased_counts(1e6, generator, averages=0)


# supply terms

def test_supply_terms_follow_their_temperature_curves():
    # OTA1 100 uV/V at every temperature, OTA2 50 uV/V at 37 C rising 2 uV/V per degree
    core = ideal_core(per_volt={"offset1": (100e-6, 0.0, 0.0), "offset2": (50e-6, 2e-6, 0.0)})
    plain = ideal_core()
    for temp in (27.0, 37.0, 47.0):
        shift = core.currents(temp, 2.0)[2] - plain.currents(temp, 1.8)[2]
        offset2_per_volt = 50e-6 + 2e-6 * (temp - 37)
        assert shift == pytest.approx(0.2 * (100e-6 / 14e3 - offset2_per_volt / 288e3), rel=1e-6)


def test_oscillator_supply_terms_are_temperature_curves():
    oscillator = ideal_oscillator()
    oscillator.per_volt["delay_high"] = eq.TemperatureCurve([30.0, 37.0, 45.0], [1e-9, 2e-9, 3e-9])
    # equal slopes, so a longer delay at V_H adds twice itself to the period
    for temp, per_volt in ((30.0, 1e-9), (37.0, 2e-9), (45.0, 3e-9)):
        change = oscillator.period(1.8e-6, temp, 1.9, 1.2) - oscillator.period(1.8e-6, temp, 1.8, 1.2)
        assert change == pytest.approx(2 * 0.1 * per_volt, rel=1e-6)


def test_supply_change_of_a_known_gain():
    converter = eq.Converter(ideal_core(per_volt={"gain": (0.01, 0.0, 0.0)}), ideal_oscillator())
    assert eq.supply_change(converter, 37.0, 1.2) == pytest.approx((1 + 0.0018) / (1 - 0.0018) - 1, rel=1e-9)
    falling = eq.Converter(ideal_core(per_volt={"gain": (-0.01, 0.0, 0.0)}), ideal_oscillator())
    assert eq.supply_change(falling, 37.0, 1.2) == pytest.approx((1 - 0.0018) / (1 + 0.0018) - 1, rel=1e-9)


@pytest.mark.parametrize("density", [[1e-18, -1e-18, 1e-18], [1e-18, np.nan, 1e-18], [1e-18, 0.0, 1e-18]])
def test_a_broken_spectrum_fails(density):
    with pytest.raises(ValueError):
        noise.band_power(np.array([1.0, 10.0, 100.0]), np.array(density), 1.0, 100.0)


# ramp figures

def triangle(charge_slope, discharge_slope, high, low, delay_high, delay_low, decision, cycles=8, step=0.2e-9):
    """v_cap of the loop with straight ramps that reverse a loop delay after crossing each
    threshold, and a phase (with the threshold it selects) that answers a decision delay after it."""
    peak = high + charge_slope * delay_high
    trough = low - discharge_slope * delay_low
    corners, toggles = [(0.0, trough)], []
    moment = 0.0
    for _ in range(cycles):
        toggles.append(moment + (high - trough) / charge_slope + decision)
        moment += (peak - trough) / charge_slope
        corners.append((moment, peak))
        toggles.append(moment + (peak - low) / discharge_slope + decision)
        moment += (peak - trough) / discharge_slope
        corners.append((moment, trough))
    corner_times, corner_levels = np.array(corners).T
    time = np.arange(0, corner_times[-1], step)
    vcap = np.interp(time, corner_times, corner_levels)
    charging = np.searchsorted(np.array(toggles), time, side="right") % 2 == 0
    return time, vcap, np.where(charging, high, low), np.where(charging, 1.8, 0.0)


def test_ramp_figures_of_a_known_loop():
    charge_slope, discharge_slope = 1.7e6, 1.6e6
    time, vcap, vth, phase = triangle(charge_slope, discharge_slope, 1.0, 0.6, 11e-9, 15e-9, 14e-9)
    charge = np.full_like(time, 3.6e-6)
    discharge = np.full_like(time, 3.5e-6)
    figures = analyse(time, vcap, vth, phase, charge, discharge, 1.8, start=0.6e-6)
    assert figures["high"] == pytest.approx(1.0) and figures["low"] == pytest.approx(0.6)
    assert figures["charge_slope"] == pytest.approx(charge_slope, rel=1e-4)
    assert figures["discharge_slope"] == pytest.approx(discharge_slope, rel=1e-4)
    assert figures["charge_capacitance"] == pytest.approx(3.6e-6 / charge_slope, rel=1e-4)
    assert figures["discharge_capacitance"] == pytest.approx(3.5e-6 / discharge_slope, rel=1e-4)
    assert figures["delay_high"] == pytest.approx(11e-9, abs=0.05e-9)
    assert figures["delay_low"] == pytest.approx(15e-9, abs=0.05e-9)
    swing = 0.4 + charge_slope * 11e-9 + discharge_slope * 15e-9
    assert figures["period"] == pytest.approx(swing * (1 / charge_slope + 1 / discharge_slope), rel=1e-4)


def test_ramp_figures_need_enough_cycles():
    time, vcap, vth, phase = triangle(1.7e6, 1.6e6, 1.0, 0.6, 11e-9, 15e-9, 14e-9, cycles=2)
    current = np.full_like(time, 3.6e-6)
    with pytest.raises(Exception):
        analyse(time, vcap, vth, phase, current, current, 1.8, start=0.6e-6)


# records and the bench

def test_records_read_a_good_table(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text("0 1.8 0.76\n37 1.8 0.70\n")
    assert read_rows(path, 3, 2)[1, 2] == pytest.approx(0.70)


@pytest.mark.parametrize("text", ["", "0 1.8 0.76\n37 1.8\n", "0 1.8 0.76\n37 1.8 nan\n", "0 1.8 0.76\n",
                                  (CASES / "garbled_record.txt").read_text()])
def test_a_missing_short_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "core.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_rows(path, 3, 2)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(RecordError):
        read_rows(tmp_path / "none.txt", 3)


def test_named_values_must_all_be_there_once(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i_osc 3.6e-06\n")
    assert read_named(path, ["i_osc"]) == {"i_osc": 3.6e-06}
    for text in ("", "i_osc 3.6e-06\ni_osc 3.6e-06\n", "i_osc three\n", "other 1\n"):
        path.write_text(text)
        with pytest.raises(RecordError):
            read_named(path, ["i_osc"])


@pytest.mark.parametrize("line", ["Error: no such vector onoise_spectrum", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_a_log_with_an_error_fails(tmp_path, line):
    path = tmp_path / "ngspice.log"
    path.write_text(f"Note: Starting dynamic gmin stepping\n{line}\n")
    with pytest.raises(RecordError):
        check_log(path)


def fake_ngspice(folder, behaviour):
    """An ngspice that writes a garbled core record, or fails, or writes nothing."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n"
                      "import sys\n"
                      f"behaviour = {behaviour!r}\n"
                      "if behaviour == 'exit':\n"
                      "    sys.exit(1)\n"
                      "if behaviour == 'garbled':\n"
                      "    open('core.txt', 'w').write('0 1.8 0.76 oops\\n')\n"
                      "print('Note: Simulation executed from .control section')\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("behaviour", ["exit", "garbled", "silent"])
def test_the_bench_prints_no_figure_when_a_simulation_fails(tmp_path, behaviour):
    tools = fake_ngspice(tmp_path / "bin", behaviour)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(run_folder),
                       SIGNOFF_HEADER=str(run_folder / "header.spice"), SIGNOFF_NETLIST=str(run_folder / "cells.spice"),
                       SIGNOFF_VDD="1.8", SIGNOFF_VREF="1.2", SIGNOFF_TEMP="37", SIGNOFF_SEED="")
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert result.stderr.startswith("model:")


def test_the_bench_needs_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1 and not result.stdout


# sweep and seed tables

from model import seeds, sweep  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def sweep_run(tmp_path):
    write(tmp_path / "spec/model_span/tt/sweep.txt",
          "# temp_c transistor_mhz model_mhz\n0 1.145 1.15\n5 failed 1.2  # the last 10 periods lie up to 0.9 % from their mean\n")
    write(tmp_path / "spec/model_span/fast_hot/command.log", "model: ngspice exited 1 on model_core.sp\n")
    return tmp_path


def test_sweep_table_compares_the_model_with_the_transistors(tmp_path):
    lines, summary, failures = sweep.table(sweep_run(tmp_path), ["tt"], [0, 5])
    # one failed point, and neither column has its calibration points
    assert failures == 3
    first = lines[1].split()
    assert first[:4] == ["tt", "0", "1.14500", "1.15000"]
    assert float(first[4]) == pytest.approx(100 * (1.15 / 1.145 - 1), abs=1e-3)
    assert first[5:7] == ["-", "-"]
    assert "failed" in lines[2] and "0.9 %" in lines[2]
    assert all("failed" in line and "32 C" in line for line in summary[2:])
    path = tmp_path / "table.txt"
    path.write_text("# make temperature-sweep\n\n" + "\n".join(lines) + "\n\n" + "\n".join(summary)
                    + "\nsweep: 3 points or corners failed or missed the aim\n")
    temps, transistor, model_mhz = sweep.read_table(path)["tt"]
    assert temps.tolist() == [0.0] and transistor.tolist() == [1.145] and model_mhz.tolist() == [1.15]


def test_sweep_table_lists_missing_runs_and_points(tmp_path):
    with pytest.raises(RecordError):
        sweep.table(tmp_path / "none", ["tt"], [0])
    lines, summary, failures = sweep.table(sweep_run(tmp_path), ["tt", "fast_hot", "slow_cold"], [0, 10])
    assert failures == 5 + 6
    assert "not in the sweep" in lines[2]
    assert "ngspice exited 1" in lines[3] and "no run" in lines[5]
    assert "ngspice exited 1" in summary[4] and "no run" in summary[6]


def line_mhz(temp):
    return 1.9 * (1 + 0.01 * (np.asarray(temp, dtype=float) - 37))


SWEEP_TEMPS = np.arange(0.0, 70.5, 5.0).tolist() + [32.0, 42.0]


def test_a_linear_clock_reads_without_error_after_the_fit():
    errors = sweep.errors_after_fit(SWEEP_TEMPS, line_mhz(SWEEP_TEMPS))
    assert np.max(np.abs(errors)) < 1e-9


@pytest.mark.parametrize("curvature", [-7.5e-6, 2e-6])
def test_a_known_parabola_gives_its_known_error_after_the_fit(curvature):
    # f = f37 (1 + s d + c d^2) with d = T - 37, fitted at 32 and 42 C: the line through both points
    # has the slope f37 s, so the reading is off by c (d^2 - 25) / s, at 0 C by 1344 c / s
    temps = np.array(SWEEP_TEMPS)
    delta = temps - 37
    mhz = 1.9 * (1 + 0.01 * delta + curvature * delta ** 2)
    errors = sweep.errors_after_fit(temps, mhz)
    assert errors[temps == 0.0][0] == pytest.approx(1344 * curvature / 0.01, rel=1e-9)
    assert errors[temps == 70.0][0] == pytest.approx(1064 * curvature / 0.01, rel=1e-9)
    assert np.max(np.abs(errors)) == pytest.approx(abs(1344 * curvature / 0.01), rel=1e-9)
    assert np.abs(errors[(temps == 32.0) | (temps == 42.0)]).max() < 1e-9


@pytest.mark.parametrize("temps, mhz", [([0, 32, 70], [1.2, 1.8, 2.5]), ([0, 32, 42, 42], [1.2, 1.8, 2.0, 2.0]),
                                        ([0, 32, 42], [1.2, 1.8, float("nan")]), ([0, 32, 42], [1.2, 1.8, -2.0]),
                                        ([0, 32, 42], [1.2, 1.8, 1.8]), ([0, 32, 42], [1.2, 1.8])])
def test_a_record_that_cannot_be_fitted_fails(temps, mhz):
    with pytest.raises(RecordError):
        sweep.errors_after_fit(temps, mhz)


def bent_run(tmp_path, cold_miss, hot_miss):
    """Transistor clocks on a line but off by cold_miss at 0 C and hot_miss at 70 C, in units of
    the line's change a degree, and a model on the line."""
    lines = ["# temp_c transistor_mhz model_mhz"]
    for temp in (0.0, 32.0, 42.0, 70.0):
        miss = {0.0: cold_miss, 70.0: hot_miss}.get(temp, 0.0)
        lines.append(f"{temp:g} {line_mhz(temp) + miss * 0.019:.6f} {line_mhz(temp):.6f}")
    write(tmp_path / "spec/model_span/tt/sweep.txt", "\n".join(lines) + "\n")
    return sweep.table(tmp_path, ["tt"], [0, 32, 42, 70])


@pytest.mark.parametrize("cold_miss, hot_miss, worst, at", [(0.2, -0.4, -0.4, 70), (-0.4, 0.2, -0.4, 0),
                                                            (0.1, 0.25, 0.25, 70), (0.25, 0.1, 0.25, 0)])
def test_the_worst_error_after_the_fit_in_either_order(tmp_path, cold_miss, hot_miss, worst, at):
    lines, summary, failures = bent_run(tmp_path, cold_miss, hot_miss)
    transistors = summary[2].split()
    assert transistors[:2] == ["tt", "transistors"]
    assert float(transistors[2]) == pytest.approx(worst, abs=1e-3) and float(transistors[3]) == at
    assert float(transistors[4]) == pytest.approx(cold_miss, abs=1e-3)
    assert float(transistors[5]) == pytest.approx(hot_miss, abs=1e-3)
    missed = abs(worst) > sweep.SWEEP_LIMIT_C
    assert transistors[6] == ("missed" if missed else "met")
    assert summary[3].split()[1:3] == ["model", "0.000"] and summary[3].split()[6] == "met"
    assert failures == int(missed)
    assert float(lines[1].split()[5]) == pytest.approx(cold_miss, abs=1e-3)


def test_a_garbled_sweep_record_fails(tmp_path):
    write(tmp_path / "spec/model_span/tt/sweep.txt", "0 1.145\n")
    with pytest.raises(RecordError):
        sweep.table(tmp_path, ["tt"], [0])


def test_a_garbled_sweep_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    for text in ("nothing here\n", "corner temp_c transistor_mhz model_mhz model_minus_transistor_pct\ntt 0 1.1\n",
                 "corner temp_c transistor_mhz model_mhz model_minus_transistor_pct\ntt 0 1.1 1.1 0.0\n"):
        path.write_text(text)
        with pytest.raises(RecordError):
            sweep.read_table(path)


@pytest.mark.parametrize("values, expected", [({1: 0.03, 2: 0.05, 3: 0.04}, 2), ({1: 0.05, 2: 0.03, 3: 0.04}, 1),
                                              ({1: 0.04, 2: 0.03, 3: 0.05}, 3)])
def test_worst_seed_in_any_order(values, expected):
    assert seeds.worst_seed(values) == expected


def seed_folder(run, number, figures, errors=None):
    folder = run / "spec" / "model" / f"tt_temp_37_sample_{number}"
    write(folder / "command.log", figures)
    if errors is not None:
        write(folder / "trim_errors.txt", "# temp_c error_after_fit_c calibration_3sigma_c\n" + "".join(
            f"{30 + 0.01 * k:.2f} {value:.6f} 0.1\n" for k, value in enumerate(errors)))


def seed_figures(inaccuracy, counts):
    return (f"inaccuracy_c = {inaccuracy}\nsystematic_c = 0.04\ncalibration_c_rms = 0.025\ncalibration_0c_c = 0.4\n"
            f"calibration_70c_c = 0.36\nnoise_estimate_c_rms = 0.046\ncounts_per_c = {counts}\nvref_c_per_mv = -0.075\n")


def test_seed_table_lists_each_seed_the_worst_and_the_failures(tmp_path):
    grid = np.zeros(51)
    seed_folder(tmp_path, 1, seed_figures(0.131, 92), grid + 0.01)
    seed_folder(tmp_path, 2, seed_figures(0.136, 91), grid - 0.02)
    seed_folder(tmp_path, 3, "model: ngspice exited 1 on model_ramp.sp\n")
    lines, failed = seeds.report(tmp_path)
    assert failed == 1
    assert any(line.startswith("   3 failed: model: ngspice exited 1") for line in lines)
    assert "worst seed 2: inaccuracy_c 0.136" in lines
    path = tmp_path / "seeds.txt"
    path.write_text("\n".join(lines) + "\n")
    temps, errors = seeds.read_errors(path)
    assert temps.tolist() == [30.0, 30.25, 30.5]
    assert errors[2].tolist() == [-0.02] * 3


def test_seed_table_fails_without_samples_or_with_a_garbled_record(tmp_path):
    with pytest.raises(RecordError):
        seeds.report(tmp_path)
    seed_folder(tmp_path, 1, seed_figures(0.131, 92))
    write(tmp_path / "spec/model/tt_temp_37_sample_1/trim_errors.txt", "30.00 0.01\n")
    with pytest.raises(RecordError):
        seeds.report(tmp_path)
    path = tmp_path / "seeds.txt"
    path.write_text("temp_c 1 2\n30.00 0.01\n")
    with pytest.raises(RecordError):
        seeds.read_errors(path)


def test_preamp_nets_are_found_by_the_pair_gates(tmp_path):
    from model.bench import preamp_nets
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tfc_other a b\nX0 wrong vcap t vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends tfc_other\n"
                    ".subckt tfc_comp vcap vth ibias phase phaseb clk_out pd pdb vdd vss\n"
                    "X0 net_1 vcap net_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\n"
                    "X1 net_1 vcap net_3 vss\n+ sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\n"
                    "X2 net_2 vth net_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\n"
                    "X3 net_1 net_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends tfc_comp\n")
    assert preamp_nets(path) == ("net_1", "net_2")
    path.write_text(".subckt tfc_comp vcap vth\nX0 net_1 vcap net_3 vss sky130_fd_pr__nfet_01v8_lvt\n"
                    "X1 net_4 vcap net_3 vss sky130_fd_pr__nfet_01v8_lvt\nX2 net_2 vth net_3 vss sky130_fd_pr__nfet_01v8_lvt\n.ends\n")
    with pytest.raises(RecordError):
        preamp_nets(path)
    with pytest.raises(RecordError):
        preamp_nets(tmp_path / "none.spice")


# supply comparison with the recorded sweeps

from model import supply  # noqa: E402

SWEEP_TABLE = """corner          temp_c transistor_mhz  model_mhz  model_minus_transistor_pct transistor_error_c model_error_c
slow_cold           30        1.38251    1.38221                      -0.022             -0.010        -0.011
slow_cold           35        1.45870    1.45837                      -0.022              0.005         0.004
slow_cold_high      30        1.38590    1.38577                      -0.009             -0.009        -0.010
slow_cold_high      35        1.46206    1.46188                      -0.012              0.004         0.003
"""


def test_supply_comparison_beside_the_recorded_sweeps(tmp_path):
    record = tmp_path / "sweep.txt"
    record.write_text("# make temperature-sweep\n\n" + SWEEP_TABLE)
    curve = tmp_path / "supply_curve.txt"
    curve.write_text("# temp_c low high change_pct\n30 1.38 1.383 0.2174\n35 1.45 1.454 0.2759\n40 1.53 1.5 -1.9608\n")
    lines = supply.compare(record, curve, "slow_cold", "slow_cold_high")
    assert len(lines) == 3
    fields = lines[2].split()
    assert fields[0] == "35"
    assert float(fields[3]) == pytest.approx(100 * (1.46206 / 1.45870 - 1), abs=1e-3)
    assert float(fields[4]) == pytest.approx(0.276, abs=1e-3)
    # the corners swapped give the change with its sign turned
    swapped = supply.compare(record, curve, "slow_cold_high", "slow_cold")
    assert float(swapped[2].split()[3]) == pytest.approx(100 * (1.45870 / 1.46206 - 1), abs=1e-3)


def test_supply_comparison_fails_on_a_missing_or_garbled_input(tmp_path):
    record = tmp_path / "sweep.txt"
    record.write_text(SWEEP_TABLE)
    curve = tmp_path / "supply_curve.txt"
    curve.write_text("30 1.38 1.383\n")
    with pytest.raises(RecordError):
        supply.compare(record, curve, "slow_cold", "slow_cold_high")
    curve.write_text("30 1.38 1.383 0.2\n")
    with pytest.raises(RecordError):
        supply.compare(record, curve, "slow_cold", "fast_hot")
    with pytest.raises(RecordError):
        supply.compare(record, tmp_path / "none.txt", "slow_cold", "slow_cold_high")
    curve.write_text("50 1.38 1.383 0.2\n")
    with pytest.raises(RecordError):
        supply.compare(record, curve, "slow_cold", "slow_cold_high")


def core_table(excess):
    """Core operating points of an ideal core whose delta V_BE exceeds V_T ln 8 by excess."""
    temps = np.array([0.0, 10, 20, 30, 37, 40, 50, 60, 70])
    delta_vbe = eq.thermal_voltage(temps) * np.log(eq.EMITTER_RATIO) + excess
    r1, r2 = 13.9e3, 288e3
    vbe = 0.75 - 1.9e-3 * temps
    i_p = delta_vbe / r1
    i_c = (vbe - delta_vbe) / r2
    zeros = np.zeros_like(temps)
    return {"temp": temps, "vdd": zeros + 1.8, "vbe1": vbe, "delta_vbe": delta_vbe, "offset1": zeros,
            "offset2": zeros, "vr1": delta_vbe, "vr2": vbe - delta_vbe, "i_p": i_p, "i_c": i_c,
            "i_tot": i_p - i_c}


@pytest.mark.parametrize("excess, kept", [(0.5e-3, 0.5e-3), (4e-3, 0.0)])
def test_core_pair_beyond_the_mismatch_bound_keeps_the_pair_law(monkeypatch, excess, kept):
    from model import bench

    corner = type("Corner", (), {"vdd": 1.8, "supplies": [1.8]})()
    monkeypatch.setattr(bench, "pair_excess", lambda corner, temps, currents: np.zeros_like(temps))
    core, _ = bench.fit_core(corner, core_table(excess))
    assert eq.quadratic_of(core.pair_excess, 37.0) == pytest.approx(kept, abs=1e-6)


# temperature laws of the core's resistors

def law_text(r1_tc=(3.2e-4, 0.7e-6), r2_tc=(5.1e-4, 1.2e-6), curvature=0.0):
    lines = ["# temp_c r1_ohm r2_ohm i_p_a i_c_a i_tot_a offset1_v"]
    for temp in (0, 10, 20, 30, 32, 37, 42, 50, 60, 70):
        delta = temp - 37
        r1 = 14e3 * (1 + r1_tc[0] * delta + r1_tc[1] * delta ** 2)
        r2 = 288e3 * (1 + r2_tc[0] * delta + r2_tc[1] * delta ** 2)
        i_tot = 1.8e-6 * (1 + 0.01 * delta + curvature * delta ** 2)
        lines.append(f"{temp} {r1:.6f} {r2:.4f} 4e-6 2.2e-6 {i_tot:.6e} 1e-6")
    return "\n".join(lines) + "\n"


def test_resistor_laws_of_a_known_core(tmp_path):
    write(tmp_path / "spec/resistor_law/tt/law.txt", law_text(curvature=-4e-6))
    lines, failures = law.table(tmp_path, ["tt"])
    assert failures == 0
    fields = lines[1].split()
    assert fields[0] == "tt"
    assert [float(value) for value in fields[1:7]] == pytest.approx([14.0, 320.0, 0.7, 288.0, 510.0, 1.2], abs=2e-3)
    assert float(fields[7]) == pytest.approx(1 + 288 / 14, abs=0.01)
    assert float(fields[9]) == pytest.approx(1.0, abs=1e-3)
    assert float(fields[10]) == pytest.approx(-4.0, abs=1e-3)
    assert float(fields[11]) == pytest.approx(1344 * -4e-6 / 0.01, abs=1e-3)
    assert float(fields[12]) == pytest.approx(1064 * -4e-6 / 0.01, abs=1e-3)


def test_resistor_laws_of_two_corners_keep_their_order(tmp_path):
    write(tmp_path / "spec/resistor_law/tt/law.txt", law_text(r1_tc=(3.2e-4, 0.7e-6)))
    write(tmp_path / "spec/resistor_law/fast_hot/law.txt", law_text(r1_tc=(4.8e-4, 1.1e-6)))
    for order in (["tt", "fast_hot"], ["fast_hot", "tt"]):
        lines, _ = law.table(tmp_path, order)
        tc2 = {line.split()[0]: float(line.split()[3]) for line in lines[1:]}
        assert tc2 == pytest.approx({"tt": 0.7, "fast_hot": 1.1}, abs=2e-3)


@pytest.mark.parametrize("text", ["", "0 14000 288000 4e-6 2.2e-6 1.8e-6\n",
                                  "0 14000 288000 4e-6 2.2e-6 -1.8e-6 0\n5 14000 288000 4e-6 2.2e-6 1.9e-6 0\n"
                                  "10 14000 288000 4e-6 2.2e-6 2e-6 0\n",
                                  "0 14000 288000 4e-6 2.2e-6 1.8e-6 0\n0 14000 288000 4e-6 2.2e-6 1.8e-6 0\n"])
def test_a_missing_or_garbled_law_fails(tmp_path, text):
    if text:
        write(tmp_path / "spec/resistor_law/tt/law.txt", text)
    lines, failures = law.table(tmp_path, ["tt"])
    assert failures == 1 and "failed" in lines[1]
    assert law.main([str(tmp_path), "--corners", "tt"]) == 1


def test_the_transistor_sweep_runs_at_the_calibration_points():
    from model import bench
    temps = bench.sweep_temperatures(0, 70, 5)
    assert temps.tolist() == [0, 5, 10, 15, 20, 25, 30, 32, 35, 40, 42, 45, 50, 55, 60, 65, 70]
    assert bench.sweep_temperatures(30, 45, 5).tolist() == [30, 32, 35, 40, 42, 45]
    for start, stop, step in ((0, 70, 0), (70, 0, 5), (0, 70, -5)):
        with pytest.raises(ValueError):
            bench.sweep_temperatures(start, stop, step)


def test_a_failed_point_of_the_sweep_is_listed_and_the_others_kept(tmp_path, monkeypatch):
    from model import bench

    class Converter:
        def period(self, temp, vdd, vref):
            return 1e-6 / (1.0 + temp / 100)

    class Corner:
        folder, vdd, vref = tmp_path, 1.8, 1.2

    batches = []
    monkeypatch.setattr(bench, "transistor_deck", lambda corner, period, temp, name: (tmp_path / name, "deck"))

    def side_by_side(name, decks):
        batches.append([folder.name for folder, _ in decks])
        return ["ngspice exited 1 on deck" if folder.name == "sweep_40" else None for folder, _ in decks]

    monkeypatch.setattr(bench, "run_side_by_side", side_by_side)
    monkeypatch.setattr(bench, "settled_period_of", lambda folder, corner: 0.5e-6)
    assert bench.sweep(Converter(), Corner(), [0, 40, 70], jobs=2) == 1
    assert batches == [["sweep_0", "sweep_40"], ["sweep_70"]]
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    assert lines[1] == "0 2.000000 1.000000"
    assert lines[2].startswith("40 failed 1.400000") and "ngspice exited 1" in lines[2]
    assert lines[3] == "70 2.000000 1.700000"
    with pytest.raises(RecordError):
        bench.sweep(Converter(), Corner(), [0], jobs=0)
