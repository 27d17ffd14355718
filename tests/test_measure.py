import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def square_wave(edges, high=0.3, rise=0.2e-9, vdd=1.8):
    """Clock rising at each edge, high for the share high of the following period."""
    points = [(0.0, 0.0)]
    for start, stop in zip(edges[:-1], edges[1:]):
        fall = start + high * (stop - start)
        points += [(start - rise / 2, 0.0), (start + rise / 2, vdd), (fall, vdd), (fall + rise, 0.0)]
    points.append((edges[-1] + 100e-9, 0.0))
    time, value = np.array(points).T
    return time, value


def write(path, time, *columns):
    with open(path, "w") as handle:
        for row in zip(*[item for column in columns for item in (time, column)]):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return str(path)


def run(*argv):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *map(str, argv)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def edges_from(periods, start=1e-6):
    return start + np.concatenate([[0], np.cumsum(periods)])


def test_frequency_of_a_known_clock(tmp_path):
    time, clock = square_wave(edges_from([500e-9] * 30))
    code, figures, _ = run("frequency", write(tmp_path / "c.txt", time, clock), "--level", 0.9)
    assert code == 0
    assert figures["freq_mhz"] == pytest.approx(2.0, rel=1e-4)


def test_settle_reports_the_start_of_the_first_period_that_stays(tmp_path):
    # the sixth period passes through the settled value, the seventh overshoots
    periods = [540e-9, 530e-9, 520e-9, 510e-9, 505e-9, 500e-9, 494e-9, 499.5e-9] + [500e-9] * 30
    edges = edges_from(periods, start=3e-6)
    time, clock = square_wave(edges)
    record = write(tmp_path / "w.txt", time, clock)
    code, figures, _ = run("settle", record, "--wake", 1e-6, edges[-1], "--tolerance", 0.2, "--level", 0.9)
    assert code == 0
    assert figures["settle_us"] == pytest.approx((edges[7] - 1e-6) * 1e6, abs=1e-3)
    assert figures["settled_period1_ns"] == pytest.approx(500, abs=0.05)


def test_settle_uses_rising_edges_not_falling(tmp_path):
    periods = [600e-9] * 4 + [500e-9] * 30
    edges = edges_from(periods, start=2e-6)
    time, clock = square_wave(edges, high=0.3)
    code, figures, _ = run("settle", write(tmp_path / "w.txt", time, clock),
                           "--wake", 1e-6, edges[-1], "--tolerance", 0.2, "--level", 0.9)
    assert code == 0
    assert figures["settle_us"] == pytest.approx((edges[4] - 1e-6) * 1e6, abs=2e-3)


def test_settle_fails_when_the_record_ends_still_moving(tmp_path):
    periods = 500e-9 * (1 + 0.001 * np.arange(30))
    time, clock = square_wave(edges_from(periods))
    code, _, error = run("settle", write(tmp_path / "w.txt", time, clock),
                         "--wake", 0, time[-1], "--tolerance", 0.2, "--level", 0.9)
    assert code == 1 and "not within tolerance" in error


def alternating(mean, share, count):
    return mean * (1 + share * (-1) ** np.arange(count))


def test_frequency_of_a_clock_that_has_not_settled_fails(tmp_path):
    time, clock = square_wave(edges_from(alternating(500e-9, 0.05, 30)))
    code, figures, error = run("frequency", write(tmp_path / "c.txt", time, clock), "--level", 0.9)
    assert code == 1 and not figures and "not settled" in error


def test_frequency_takes_a_clock_inside_the_tolerance_and_not_outside(tmp_path):
    for share, settled in ((0.0015, True), (0.0025, False)):
        time, clock = square_wave(edges_from(alternating(500e-9, share, 30)))
        code, figures, _ = run("frequency", write(tmp_path / "c.txt", time, clock), "--level", 0.9)
        assert (code == 0) == settled
        if settled:
            assert figures["freq_mhz"] == pytest.approx(2.0, rel=1e-3)


def test_sensitivity_and_supply_fail_when_one_clock_has_not_settled(tmp_path):
    settled = write(tmp_path / "s.txt", *square_wave(edges_from([500e-9] * 25)))
    moving = write(tmp_path / "m.txt", *square_wave(edges_from(alternating(500e-9, 0.05, 25))))
    for records in ((settled, settled, moving), (moving, settled, settled)):
        code, figures, error = run("sensitivity", *records, "--temperatures", 32, 37, 42, "--level", 0.9)
        assert code == 1 and not figures and "not settled" in error
    for records in ((settled, moving), (moving, settled)):
        code, figures, error = run("supply", *records, "--level", 0.9)
        assert code == 1 and not figures and "not settled" in error


def two_wakes(first_periods, second_periods, first_start=2e-6, second_start=40e-6):
    """A clock that starts after each wake and stops when the macro is powered down again."""
    first = edges_from(first_periods, start=first_start + 0.5e-6)
    second = edges_from(second_periods, start=second_start + 0.5e-6)
    time_a, clock_a = square_wave(first)
    time_b, clock_b = square_wave(second)
    time = np.concatenate([time_a, time_b[1:]])
    clock = np.concatenate([clock_a, clock_b[1:]])
    return time, clock, first, second


def test_settle_takes_the_worse_of_two_wakes_in_both_orders(tmp_path):
    quick = [520e-9, 510e-9] + [500e-9] * 40
    slow = [600e-9] * 6 + [500e-9] * 40
    for first_periods, second_periods, worse in ((quick, slow, 2), (slow, quick, 1)):
        time, clock, first, second = two_wakes(first_periods, second_periods)
        record = write(tmp_path / "w.txt", time, clock)
        code, figures, error = run("settle", record, "--wake", 2e-6, 30e-6, "--wake", 40e-6, time[-1],
                                   "--tolerance", 0.2, "--level", 0.9)
        assert code == 0, error
        edges = first if worse == 1 else second
        start = 2e-6 if worse == 1 else 40e-6
        assert figures["settle_us"] == pytest.approx((edges[6] - start) * 1e6, abs=2e-3)
        assert figures["settle_us"] == max(figures["settle1_us"], figures["settle2_us"])


def test_settle_fails_when_a_wake_never_settles_or_the_record_is_short(tmp_path):
    time, clock, _, _ = two_wakes([500e-9] * 40, alternating(500e-9, 0.05, 40))
    record = write(tmp_path / "w.txt", time, clock)
    code, figures, error = run("settle", record, "--wake", 2e-6, 30e-6, "--wake", 40e-6, time[-1],
                               "--tolerance", 0.2, "--level", 0.9)
    assert code == 1 and not figures and "wake at 4e-05" in error
    code, figures, error = run("settle", record, "--wake", 2e-6, 30e-6, "--wake", 40e-6, time[-1] + 1e-6,
                               "--tolerance", 0.2, "--level", 0.9)
    assert code == 1 and not figures and "record ends" in error


def test_sensitivity_of_known_clocks_in_any_order(tmp_path):
    records = {}
    for temperature, frequency in ((32, 1.9e6), (37, 2.0e6), (42, 2.2e6)):
        time, clock = square_wave(edges_from([1 / frequency] * 25))
        records[temperature] = write(tmp_path / f"t{temperature}.txt", time, clock)
    expected = 100 * (2.2 - 1.9) / (10 * 2.0)
    for order in ((32, 37, 42), (42, 32, 37)):
        code, figures, _ = run("sensitivity", *[records[t] for t in order],
                               "--temperatures", *order, "--level", 0.9)
        assert code == 0
        assert figures["pct_per_c"] == pytest.approx(expected, rel=1e-3)


def test_supply_change_and_offset_shift(tmp_path):
    time, low = square_wave(edges_from([500e-9] * 25))
    time_high, high = square_wave(edges_from([501e-9] * 25))
    offset_time = np.linspace(0, 1e-6, 11)
    code, figures, _ = run("supply", write(tmp_path / "l.txt", time, low),
                           write(tmp_path / "h.txt", time_high, high), "--level", 0.9,
                           "--offset-low", write(tmp_path / "ol.txt", offset_time, np.full(11, 12e-6)),
                           "--offset-high", write(tmp_path / "oh.txt", offset_time, np.where(offset_time < 0.3e-6, 1e-3, 5e-6)),
                           "--settled-from", 0.4e-6)
    assert code == 0
    assert figures["period_change_pct"] == pytest.approx(100 / 500.5, rel=1e-3)
    assert figures["ota_shift_uv"] == pytest.approx(7, rel=1e-3)


def comparator_record(path, delay_rise, delay_fall, low=0.6, high=1.0, slope=1.68e6, vdd=1.8, slow_until=0.0,
                      glitch=False, early_fall=0.0):
    """Triangle on vcap between thresholds that the phase switches after each delay,
    with every delay ten times longer before slow_until, optionally a 1 ns dip of
    vth below vcap where charging starts, and a falling decision that starts early_fall
    volts above V_L, as an offset of the comparator would make it."""
    step = 0.1e-9
    time = np.arange(0, 6e-6, step)
    vcap = np.empty_like(time)
    vth = np.empty_like(time)
    phase = np.empty_like(time)
    level, charging, switch_at, dip_until = 0.3, True, None, -1.0
    for k, moment in enumerate(time):
        threshold = high if charging else low
        if switch_at is None and ((charging and level >= threshold) or (not charging and level <= threshold + early_fall)):
            switch_at = moment + (delay_rise if charging else delay_fall) * (10 if moment < slow_until else 1)
        if switch_at is not None and moment >= switch_at:
            charging, switch_at = not charging, None
            threshold = high if charging else low
            if charging and glitch:
                dip_until = moment + 1e-9
        if moment < dip_until:
            threshold = level - 0.05
        vcap[k], vth[k], phase[k] = level, threshold, vdd if charging else 0.0
        level += (slope if charging else -slope) * step
    return write(path, time, vcap, vth, phase)


def test_delay_of_both_decisions_in_both_orders(tmp_path):
    for rise, fall in ((5e-9, 12e-9), (12e-9, 5e-9)):
        record = comparator_record(tmp_path / "d.txt", rise, fall)
        code, figures, _ = run("delay", record, "--level", 0.9)
        assert code == 0
        assert figures["delay_rise_ns"] == pytest.approx(rise * 1e9, abs=0.15)
        assert figures["delay_fall_ns"] == pytest.approx(fall * 1e9, abs=0.15)
        assert figures["delay_ns"] == pytest.approx(12, abs=0.15)


def test_delay_is_negative_when_the_comparator_answers_before_the_threshold(tmp_path):
    record = comparator_record(tmp_path / "e.txt", 5e-9, 4e-9, early_fall=0.02)
    code, figures, error = run("delay", record, "--level", 0.9)
    assert code == 0, error
    assert figures["delay_fall_ns"] == pytest.approx(4 - 0.02 / 1.68e6 * 1e9, abs=0.2)
    assert figures["delay_fall_ns"] < -7
    assert figures["delay_rise_ns"] == pytest.approx(5, abs=0.15)


def test_delay_ignores_the_tap_switching_glitch(tmp_path):
    record = comparator_record(tmp_path / "g.txt", 5e-9, 8e-9, glitch=True)
    code, figures, _ = run("delay", record, "--level", 0.9)
    assert code == 0
    assert figures["delay_rise_ns"] == pytest.approx(5, abs=0.15)
    assert figures["delay_fall_ns"] == pytest.approx(8, abs=0.15)


def test_delay_leaves_out_decisions_before_start(tmp_path):
    record = comparator_record(tmp_path / "s.txt", 5e-9, 8e-9, slow_until=2e-6)
    code, figures, _ = run("delay", record, "--level", 0.9, "--start", 2.1e-6)
    assert code == 0
    assert figures["delay_ns"] == pytest.approx(8, abs=0.15)
    code, figures, _ = run("delay", record, "--level", 0.9)
    assert code == 0 and figures["delay_ns"] > 9


def test_delay_shift_takes_the_worse_decision(tmp_path):
    corner = comparator_record(tmp_path / "c.txt", 5e-9, 6e-9)
    low = comparator_record(tmp_path / "l.txt", 5.2e-9, 7e-9)
    high = comparator_record(tmp_path / "h.txt", 5.0e-9, 6.2e-9)
    code, figures, _ = run("delay", corner, low, high, "--level", 0.9)
    assert code == 0
    assert figures["delay_shift_ns"] == pytest.approx(0.8, abs=0.15)


def test_power_sign_and_scale(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    supply_current = np.where(time < 10e-6, -5e-9, -40e-6)
    reference_current = np.where(time < 10e-6, -1e-9, -4e-6)
    record = write(tmp_path / "p.txt", time, supply_current, reference_current)
    code, figures, _ = run("power", record, "--vdd", 1.8, "--vref", 1.2,
                           "--active", 12e-6, 20e-6, "--idle", 2e-6, 9e-6)
    assert code == 0
    assert figures["active_uw"] == pytest.approx(1.8 * 40 + 1.2 * 4, rel=1e-3)
    assert figures["pd_na"] == pytest.approx(6, rel=1e-3)


def test_power_down_current_is_the_worse_window_in_both_orders(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    running = (time >= 10e-6) & (time < 25e-6)
    for before, after in ((4e-9, 9e-9), (9e-9, 4e-9)):
        supply_current = np.where(running, -40e-6, np.where(time < 10e-6, -before, -after))
        record = write(tmp_path / "p.txt", time, supply_current, np.zeros_like(time))
        code, figures, _ = run("power", record, "--vdd", 1.8, "--vref", 1.2, "--active", 12e-6, 24e-6,
                               "--idle", 2e-6, 9e-6, "--idle", 30e-6, 40e-6)
        assert code == 0
        assert figures["pd1_na"] == pytest.approx(before * 1e9, rel=1e-3)
        assert figures["pd2_na"] == pytest.approx(after * 1e9, rel=1e-3)
        assert figures["pd_na"] == pytest.approx(9, rel=1e-3)


@pytest.mark.parametrize("command", [
    ["frequency", "{missing}", "--level", "0.9"],
    ["frequency", "{garbled}", "--level", "0.9"],
    ["frequency", "{short}", "--level", "0.9"],
    ["settle", "{garbled}", "--wake", "0", "1e-6", "--tolerance", "0.2", "--level", "0.9"],
    ["settle", "{short}", "--wake", "0", "1e-6", "--tolerance", "0.2", "--level", "0.9"],
    ["delay", "{garbled}", "--level", "0.9"],
    ["power", "{missing}", "--vdd", "1.8", "--vref", "1.2", "--active", "0", "1", "--idle", "0", "1"],
])
def test_missing_or_garbled_records_fail(command, tmp_path):
    time, clock = square_wave(edges_from([500e-9] * 5))
    files = {"missing": CASES / "no_such_record.txt", "garbled": CASES / "garbled_record.txt",
             "short": write(tmp_path / "short.txt", time, clock)}
    code, figures, error = run(*[part.format(**files) for part in command])
    assert code == 1 and not figures and error


def probe_records(tmp_path, name, gain, frequency, driver_impedance=1e3, gate_impedance=1e6):
    """Voltage and current tests of a unilateral loop: an amplifier of gain -gain and output
    impedance driver_impedance driving a gate of impedance gate_impedance."""
    ratio = gate_impedance / driver_impedance
    gate = 1 / (1 + gain + 1 / ratio)
    driver = gate - 1
    probe_current = (1 + gain) * ratio / (1 + (1 + gain) * ratio)
    voltage = tmp_path / f"{name}_voltage.txt"
    current = tmp_path / f"{name}_current.txt"
    with open(voltage, "w") as handle:
        for f, a, b in zip(frequency, driver, gate):
            handle.write(f"{f:.12e} {a.real:.12e} {a.imag:.12e} {f:.12e} {b.real:.12e} {b.imag:.12e}\n")
    with open(current, "w") as handle:
        for f, c in zip(frequency, probe_current):
            handle.write(f"{f:.12e} {c.real:.12e} {c.imag:.12e}\n")
    return str(voltage), str(current), gain * ratio / (1 + ratio)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(loop_gain_of):
    fine = np.logspace(0, 9, 200001)
    loop_gain = loop_gain_of(fine)
    k = np.argmin(np.abs(np.abs(loop_gain) - 1))
    return 180 + np.degrees(np.angle(loop_gain[k]))


def test_loop_phase_margin_of_a_known_two_pole_loop(tmp_path):
    frequency = np.logspace(1, 8, 141)
    records = probe_records(tmp_path, "a", two_pole(frequency, 1e4, 100.0, 1e6), frequency)
    expected = exact_margin(lambda f: two_pole(f, 1e4, 100.0, 1e6) * 1e3 / (1 + 1e3))
    code, figures, error = run("loop", records[0], records[1])
    assert code == 0, error
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 60


def test_loop_margin_falls_when_the_gain_doubles_and_takes_the_worst_code(tmp_path):
    frequency = np.logspace(1, 8, 141)
    good = probe_records(tmp_path, "good", two_pole(frequency, 1e4, 100.0, 1e6), frequency)
    bad = probe_records(tmp_path, "bad", two_pole(frequency, 2e4, 100.0, 1e6), frequency)
    _, first, _ = run("loop", *good[:2], *bad[:2])
    _, second, _ = run("loop", *bad[:2], *good[:2])
    _, alone, _ = run("loop", *good[:2])
    expected = exact_margin(lambda f: two_pole(f, 2e4, 100.0, 1e6) * 1e3 / (1 + 1e3))
    assert first["phase_margin_deg"] == second["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert alone["phase_margin_deg"] - expected > 5


def test_loop_margin_takes_a_later_crossing_through_a_resonance(tmp_path):
    frequency = np.logspace(1, 8, 701)
    s = 1j * frequency
    resonance = 1 / (1 + s / (60 * 3e6) + (s / 3e6) ** 2)
    records = probe_records(tmp_path, "r", two_pole(frequency, 1e3, 100.0, 1e8) * resonance, frequency)
    code, figures, error = run("loop", records[0], records[1])
    assert code == 0, error
    assert figures["phase_margin_deg"] < 0


def three_pole(frequency, dc_gain):
    s = 1j * frequency
    return dc_gain / ((1 + s / 100.0) * (1 + s / 1e6) ** 2)


def exact_gain_margin(loop_gain_of):
    fine = np.logspace(0, 9, 200001)
    loop_gain = loop_gain_of(fine)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    k = np.nonzero(phase <= -180)[0][0]
    return -20 * np.log10(abs(loop_gain[k]))


def test_loop_gain_margin_of_a_known_three_pole_loop(tmp_path):
    frequency = np.logspace(1, 8, 281)
    records = probe_records(tmp_path, "a", three_pole(frequency, 4e3), frequency)
    expected = exact_gain_margin(lambda f: three_pole(f, 4e3) * 1e3 / (1 + 1e3))
    code, figures, error = run("loop", records[0], records[1], "--gain-margin")
    assert code == 0, error
    assert figures["gain_margin_db"] == pytest.approx(expected, abs=0.1)
    assert 12 < expected < 16
    assert "phase_margin_deg" in figures


def test_loop_gain_margin_falls_by_6_db_when_the_gain_doubles_and_takes_the_worst_code(tmp_path):
    frequency = np.logspace(1, 8, 281)
    good = probe_records(tmp_path, "good", three_pole(frequency, 4e3), frequency)
    bad = probe_records(tmp_path, "bad", three_pole(frequency, 8e3), frequency)
    _, first, _ = run("loop", *good[:2], *bad[:2], "--gain-margin")
    _, second, _ = run("loop", *bad[:2], *good[:2], "--gain-margin")
    _, alone, _ = run("loop", *good[:2], "--gain-margin")
    assert first["gain_margin_db"] == second["gain_margin_db"]
    assert alone["gain_margin_db"] - first["gain_margin_db"] == pytest.approx(20 * np.log10(2), abs=0.1)


def test_loop_gain_margin_without_a_phase_crossing_fails(tmp_path):
    frequency = np.logspace(1, 8, 141)
    records = probe_records(tmp_path, "a", two_pole(frequency, 1e4, 100.0, 1e9), frequency)
    code, figures, error = run("loop", records[0], records[1])
    assert code == 0, error
    code, figures, error = run("loop", records[0], records[1], "--gain-margin")
    assert code == 1 and not figures and "-180" in error


def test_loop_with_positive_feedback_or_no_crossing_fails(tmp_path):
    frequency = np.logspace(1, 8, 141)
    positive = probe_records(tmp_path, "p", -two_pole(frequency, 1e4, 100.0, 1e6), frequency)
    small = probe_records(tmp_path, "s", two_pole(frequency, 0.5, 100.0, 1e6), frequency)
    for records in (positive, small):
        code, figures, error = run("loop", records[0], records[1])
        assert code == 1 and not figures and error


def test_loop_with_a_missing_or_garbled_record_fails(tmp_path):
    frequency = np.logspace(1, 8, 141)
    voltage, current, _ = probe_records(tmp_path, "a", two_pole(frequency, 1e4, 100.0, 1e6), frequency)
    for records in ((voltage, CASES / "no_such_record.txt"), (CASES / "garbled_record.txt", current),
                    (voltage,), (current, voltage)):
        code, figures, error = run("loop", *records)
        assert code == 1 and not figures and error


def write_vcd(path, signals, timescale="1 ps"):
    """VCD of one-bit signals, each a list of (time in s, value), with every signal 0 at time zero."""
    identifiers = {name: chr(33 + k) for k, name in enumerate(signals)}
    unit = {"1 ps": 1e-12, "1 ns": 1e-9}[timescale]
    lines = [f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {identifiers[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{identifiers[name]}" for name in signals] + ["$end"]
    events = sorted((round(when / unit), value + identifiers[name])
                    for name, changes in signals.items() for when, value in changes)
    for tick in sorted({tick for tick, _ in events}):
        lines.append(f"#{tick}")
        lines += [change for when, change in events if when == tick]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def waveform(points, time):
    when, value = np.array(points).T
    return np.interp(time, when, value)


def pulses(rises, high, rise=1e-9, vdd=1.8):
    """Points of a clock rising at each time of rises and high for the time high."""
    points = [(0.0, 0.0)]
    for start in rises:
        points += [(start - rise / 2, 0.0), (start + rise / 2, vdd), (start + high, vdd), (start + high + rise, 0.0)]
    return points


# clk_ref at 4 MHz with its rising edges at 1 ns + n 250 ns, clk_out rising at 100 ns + k 333 ns
# and high for 100 ns, pd released at clk_ref edge 3, blank 4, window 10 and guard 6: the window
# runs from edge 8 (2.001 us) to edge 18 (4.501 us) and holds clk_out rises 6 to 13 (8 edges) but
# only 7 falls, the count is sampled at edge 22 (5.501 us) and ready rises at edge 24 (6.001 us)
REFERENCE_EDGES = 1e-9 + 250e-9 * np.arange(40)
KNOWN = {"blank": 4, "window": 10, "guard": 6}


def conversion_case(tmp_path, count=8, release=3, open_shift=0, close_shift=0, ready_shift=0, pd_delay=1.5e-9,
                    pd_points=None, clock_stop=None, clock_phase=100e-9, guard=6, bits=16, drop=()):
    opening = release + KNOWN["blank"] + 1
    closing = opening + KNOWN["window"]
    readying = closing + guard
    ready = REFERENCE_EDGES[readying + ready_shift] + 0.5e-9
    end = REFERENCE_EDGES[readying] + 100e-9
    released = REFERENCE_EDGES[release] + pd_delay
    if pd_points is None:
        pd_points = [(0.0, 1.8), (released - 0.5e-9, 1.8), (released + 0.5e-9, 0.0), (end, 0.0)]
    rises = clock_phase + 333e-9 * np.arange(40)
    if clock_stop is not None:
        rises = rises[rises < clock_stop]
    shapes = [pulses(REFERENCE_EDGES, 124e-9), pd_points, pulses(rises, 100e-9)]

    # every corner of the three piecewise-linear signals, so that each is exact in the record
    time = np.unique([when for shape in shapes for when, _ in shape] + [end])
    time = time[(time >= 0) & (time <= end)]
    record = write(tmp_path / "conversion.txt", time, *(waveform(shape, time) for shape in shapes))

    signals = {"ready": [(ready, "1")],
               "enable": [(REFERENCE_EDGES[opening + open_shift] + 0.5e-9, "1"),
                          (REFERENCE_EDGES[closing + close_shift] + 0.5e-9, "0")]}
    signals |= {f"count{bit}": [(ready, "1")] if count >> bit & 1 else [] for bit in range(bits)}
    for name in drop:
        del signals[name]
    logic = write_vcd(tmp_path / "logic.vcd", signals)
    return record, logic


def conversion_run(record, logic, guard=6, *extra):
    return run("conversion", record, logic, "--level", 0.9, "--blank", KNOWN["blank"],
               "--window", KNOWN["window"], "--guard", guard, *extra)


def test_conversion_counts_the_rising_edges_that_the_synchroniser_admits(tmp_path):
    for count, error in ((8, 0), (9, 1), (7, 1), (10, 2), (4, 4)):
        code, figures, stderr = conversion_run(*conversion_case(tmp_path, count=count))
        assert code == 0, stderr
        assert figures["window_edges"] == 8
        assert figures["count"] == count
        assert figures["count_error"] == error
        assert figures["window_us"] == pytest.approx(2.5, abs=1e-9)
        assert figures["ready_us"] == pytest.approx(6.0015, abs=1e-6)


def test_conversion_one_cycle_short_or_late_window_fails(tmp_path):
    short = conversion_case(tmp_path, close_shift=-1, ready_shift=-1)
    code, figures, error = conversion_run(*short)
    assert code == 1 and not figures and "enable fell" in error

    late = conversion_case(tmp_path, open_shift=1, close_shift=1, ready_shift=1)
    code, figures, error = conversion_run(*late)
    assert code == 1 and not figures and "enable rose" in error

    for shift in (-1, 1):
        code, figures, error = conversion_run(*conversion_case(tmp_path, ready_shift=shift))
        assert code == 1 and not figures and "ready rose" in error


def test_conversion_holds_the_window_to_the_blanking_and_guard_given(tmp_path):
    case = conversion_case(tmp_path)
    for blank, window, guard in ((5, 10, 6), (3, 10, 6), (4, 9, 6), (4, 11, 6), (4, 10, 7)):
        code, figures, error = run("conversion", *case, "--level", 0.9, "--blank", blank, "--window", window,
                                   "--guard", guard)
        assert code == 1 and not figures and error


def test_conversion_fails_when_an_admitted_edge_comes_after_the_sample(tmp_path):
    # with a guard of 3 the count is sampled at edge 19 (4.751 us), before clk_out rises 14 and 15
    code, figures, error = conversion_run(*conversion_case(tmp_path, guard=3), 3)
    assert code == 1 and not figures and "after the count is sampled" in error

    # clk_out stopping just after the window never brings the last two admitted edges
    code, figures, error = conversion_run(*conversion_case(tmp_path, clock_stop=4.6e-6))
    assert code == 1 and not figures and "stops before the last edge" in error


def test_conversion_takes_either_count_for_an_edge_at_a_window_end(tmp_path):
    # clk_out rise 6 lands 0.3 ns after the window opens
    case = conversion_case(tmp_path, count=7, clock_phase=2.0013e-6 - 6 * 333e-9)
    code, figures, error = conversion_run(*case)
    assert code == 0, error
    assert figures["count_error"] == 0 and "7 or 8" in error

    case = conversion_case(tmp_path, count=7, clock_phase=2.0013e-6 - 6 * 333e-9)
    code, figures, error = conversion_run(*case, 6, "--resolution", 0.1e-9)
    assert code == 0 and figures["window_edges"] == 8 and figures["count_error"] == 1


def test_conversion_fails_unless_pd_holds_high_until_its_release(tmp_path):
    released = REFERENCE_EDGES[3] + 1.5e-9
    dips = ([(0.0, 0.0), (3e-9, 1.8), (released - 0.5e-9, 1.8), (released + 0.5e-9, 0.0), (1e-5, 0.0)],
            [(0.0, 1.8), (0.3e-6, 1.8), (0.301e-6, 1.3), (0.303e-6, 1.8), (released - 0.5e-9, 1.8),
             (released + 0.5e-9, 0.0), (1e-5, 0.0)])
    for points in dips:
        code, figures, error = conversion_run(*conversion_case(tmp_path, pd_points=points))
        assert code == 1 and not figures and "pd" in error

    back = [(0.0, 1.8), (released - 0.5e-9, 1.8), (released + 0.5e-9, 0.0), (4e-6, 0.0), (4.001e-6, 1.8),
            (4.1e-6, 1.8), (4.101e-6, 0.0), (1e-5, 0.0)]
    code, figures, error = conversion_run(*conversion_case(tmp_path, pd_points=back))
    assert code == 1 and not figures and "rises again" in error

    code, figures, error = conversion_run(*conversion_case(tmp_path, pd_delay=100e-9))
    assert code == 1 and not figures and "pd fell" in error


def test_conversion_fails_when_the_count_was_never_read(tmp_path):
    record, logic = conversion_case(tmp_path)
    garbled = Path(logic).read_text().replace("#6001500\n", "#6001500\nx'\n")
    Path(logic).write_text(garbled)
    code, figures, error = conversion_run(record, logic)
    assert code == 1 and not figures and "never read" in error

    for name in ("count3", "enable", "ready"):
        code, figures, error = conversion_run(*conversion_case(tmp_path, drop=(name,)))
        assert code == 1 and not figures and name in error


def test_conversion_with_a_missing_or_garbled_record_fails(tmp_path):
    record, logic = conversion_case(tmp_path)
    for records in ((record, CASES / "no_such_record.vcd"), (CASES / "garbled_record.txt", logic),
                    (CASES / "no_such_record.txt", logic)):
        code, figures, error = conversion_run(*records)
        assert code == 1 and not figures and error

    # the garbled case holds a four-bit count, and passes once its stray line is taken out
    garbled = (CASES / "garbled_logic_record.txt").read_text()
    code, figures, error = conversion_run(record, CASES / "garbled_logic_record.txt", 6, "--bits", 4)
    assert code == 1 and not figures and "not a value change" in error
    mended = tmp_path / "mended.vcd"
    mended.write_text("\n".join(line for line in garbled.splitlines() if "warning" not in line) + "\n")
    code, figures, error = conversion_run(record, mended, 6, "--bits", 4)
    assert code == 0, error
    assert figures["count"] == 8 and figures["count_error"] == 0
