"""Figures of the TFC benches, from the ngspice wrdata records that the decks write."""

import argparse
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_table(path, width):
    """Rows of a wrdata file, each of exactly width numbers."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: expected {width} numbers, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line!r}") from None

    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return data


def read_record(path, columns):
    """Time and the named number of signal columns of a transient record (time, value pairs)."""
    data = read_table(path, 2 * columns)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise RecordError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_periods(edges, count):
    periods = np.diff(edges)
    if len(periods) < count:
        raise RecordError(f"only {len(periods)} periods in the record, need {count}")
    return periods[-count:]


def settled_period(path, level, count, tolerance_pct):
    """Mean of the last periods of a record, which must each lie within tolerance of that mean."""
    time, (clock,) = read_record(path, 1)
    periods = last_periods(crossings(time, clock, level), count)
    mean = periods.mean()
    spread = 100 * np.max(np.abs(periods / mean - 1))
    if spread > tolerance_pct:
        raise RecordError(f"{path}: the last {count} periods lie up to {spread:.3g} % from their mean, "
                          f"more than {tolerance_pct:g} %, so the clock has not settled")
    return mean


def settling_time(edges, start, tolerance_pct, tail=8):
    """Time from start to the first period from which every later period stays
    within tolerance of the settled period (the mean of the last tail periods)."""
    last_periods(edges, 2 * tail)
    periods = np.diff(edges)
    settled = periods[-tail:].mean()
    error = np.abs(periods / settled - 1) * 100
    if np.any(error[-tail:] > tolerance_pct):
        raise RecordError("the last periods of the record are not within tolerance of the settled period")

    outside = np.nonzero(error > tolerance_pct)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return max(edges[first] - start, 0.0), settled


def decision_delays(time, vcap, vth, phase, level, start=0.0):
    """Mean delays from vcap crossing a threshold to the phase edge that answers it, for the
    rising decision (at V_H, phase falls) and the falling one (at V_L, phase rises), over the
    decisions after start. V_H and V_L are the median levels of vth in each phase, so that
    the tap mux's switching glitch on vth is not taken for a decision. The crossing is taken
    on a line fitted to the middle of each ramp, so a comparator whose offset makes it answer
    before vcap reaches the threshold gives a negative delay rather than no decision."""
    after = time >= start
    charging = after & (phase > level)
    discharging = after & (phase < level)
    if not np.any(charging) or not np.any(discharging):
        raise RecordError(f"the phase does not switch after {start:g} s")
    thresholds = {"rise": np.median(vth[charging]), "fall": np.median(vth[discharging])}
    if thresholds["rise"] <= thresholds["fall"]:
        raise RecordError("the threshold while charging is not above the one while discharging")

    delays = {}
    for name, up in (("rise", True), ("fall", False)):
        answers = crossings(time, phase, level, rising=not up)
        begins = crossings(time, phase, level, rising=up)
        found = []
        for moment in answers:
            begun = begins[begins < moment]
            if not len(begun):
                continue
            span = moment - begun[-1]
            ramp = (time >= begun[-1] + 0.3 * span) & (time <= moment - 0.1 * span)
            if np.count_nonzero(ramp) < 3:
                continue
            slope, offset = np.polyfit(time[ramp], vcap[ramp], 1)
            if (slope > 0) != up:
                raise RecordError(f"vcap does not {'rise' if up else 'fall'} before a {name} decision at {moment:g} s")
            crossing = (thresholds[name] - offset) / slope
            if crossing >= start:
                found.append(moment - crossing)
        if len(found) < 3:
            raise RecordError(f"only {len(found)} {name} decisions in the record, need 3")
        delays[name] = np.mean(found)
    return delays["rise"], delays["fall"]


def read_spectrum(path, columns):
    """Frequency and the named number of complex columns of an ac record (frequency, real, imaginary)."""
    data = read_table(path, 3 * columns)
    frequency = data[:, 0]
    if np.any(data[:, 0::3] != frequency[:, None]) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: the frequency columns differ or do not rise")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def tian_loop_gain(driver, gate, probe_current):
    """Return ratio from the voltage test (driver and gate side of the probe) and the
    current test (current through the probe from the gate side to the driver)."""
    voltage_ratio = -driver / gate
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Worst phase margin over the downward unity crossings of the loop gain, degrees, and its frequency."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise RecordError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below one")
    downward = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0] + 1
    if len(downward) == 0:
        raise RecordError(f"the loop gain stays above one up to {frequency[-1]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise RecordError(f"the loop gain starts at {phase[0]:.0f} deg, so the loop is not negative feedback")

    margins = []
    for k in downward:
        share = np.log(magnitude[k - 1]) / np.log(magnitude[k - 1] / magnitude[k])
        crossing = np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1]))
        margins.append((180 + phase[k - 1] + share * (phase[k] - phase[k - 1]), crossing))
    return min(margins)


def gain_margin(frequency, loop_gain):
    """Margin below unity of the loop gain where its phase first reaches -180 deg, dB, and that frequency."""
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise RecordError(f"the loop gain starts at {phase[0]:.0f} deg, so the loop is not negative feedback")
    below = np.nonzero(phase <= -180)[0]
    if len(below) == 0:
        raise RecordError(f"the loop gain's phase stays above -180 deg up to {frequency[-1]:g} Hz")
    k = below[0]
    share = (phase[k - 1] + 180) / (phase[k - 1] - phase[k])
    magnitude = np.log(np.abs(loop_gain[k - 1])) + share * np.log(np.abs(loop_gain[k] / loop_gain[k - 1]))
    crossing = np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1]))
    return -20 * magnitude / np.log(10), crossing


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[inside][-1] - time[inside][0] < 0.5 * (stop - start):
        raise RecordError(f"the record does not cover {start:g} to {stop:g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def frequency(args):
    period = settled_period(args.record, args.level, args.periods, args.tolerance)
    return {"freq_mhz": 1e-6 / period}


def sensitivity(args):
    if len(args.records) != 3 or len(args.temperatures) != 3:
        raise RecordError("sensitivity takes three records and three temperatures")
    order = np.argsort(args.temperatures)
    temperatures = np.array(args.temperatures)[order]
    freq = np.array([1 / settled_period(path, args.level, args.periods, args.tolerance)
                     for path in args.records])[order]
    span = temperatures[2] - temperatures[0]
    return {"pct_per_c": 100 * (freq[2] - freq[0]) / (span * freq[1])}


def supply(args):
    low = settled_period(args.low, args.level, args.periods, args.tolerance)
    high = settled_period(args.high, args.level, args.periods, args.tolerance)
    figures = {"period_change_pct": 100 * abs(high - low) / (0.5 * (high + low))}
    if args.offset_low and args.offset_high:
        shifts = []
        for path in (args.offset_low, args.offset_high):
            time, (offset,) = read_record(path, 1)
            shifts.append(mean_over(time, offset, args.settled_from, time[-1]))
        figures["ota_shift_uv"] = 1e6 * abs(shifts[1] - shifts[0])
    return figures


def settle(args):
    """Settling time of each wake in the record, from its start to the end of its window, and the worst."""
    time, (clock,) = read_record(args.record, 1)
    edges = crossings(time, clock, args.level)
    results = []
    for start, stop in args.wake:
        if not start < stop:
            raise RecordError(f"the wake window {start:g} to {stop:g} s is empty")
        if time[-1] < stop:
            raise RecordError(f"the record ends at {time[-1]:g} s, before the wake window ends at {stop:g} s")
        inside = edges[(edges > start) & (edges <= stop)]
        try:
            results.append(settling_time(inside, start, args.tolerance))
        except RecordError as error:
            raise RecordError(f"wake at {start:g} s: {error}") from None

    figures = {}
    for number, (value, period) in enumerate(results, 1):
        figures[f"settle{number}_us"] = value * 1e6
        figures[f"settled_period{number}_ns"] = period * 1e9
    figures["settle_us"] = max(value for value, _ in results) * 1e6
    return figures


def delay(args):
    worst = {}
    results = []
    for path in args.records:
        time, (vcap, vth, phase) = read_record(path, 3)
        results.append(decision_delays(time, vcap, vth, phase, args.level, args.start))
    rise, fall = results[0]
    worst["delay_rise_ns"] = rise * 1e9
    worst["delay_fall_ns"] = fall * 1e9
    worst["delay_ns"] = max(rise, fall) * 1e9
    if len(results) == 3:
        (rise_low, fall_low), (rise_high, fall_high) = results[1], results[2]
        worst["delay_shift_ns"] = max(abs(rise_high - rise_low), abs(fall_high - fall_low)) * 1e9
    elif len(results) != 1:
        raise RecordError("delay takes one record, or three: at the corner, at the low and at the high supply")
    return worst


def power(args):
    time, (supply_current, reference_current) = read_record(args.record, 2)
    active_vdd = -mean_over(time, supply_current, args.active[0], args.active[1])
    active_vref = -mean_over(time, reference_current, args.active[0], args.active[1])
    figures = {"active_uw": 1e6 * (args.vdd * active_vdd + args.vref * active_vref)}
    idle = []
    for number, (start, stop) in enumerate(args.idle, 1):
        current = -mean_over(time, supply_current, start, stop) - mean_over(time, reference_current, start, stop)
        figures[f"pd{number}_na"] = 1e9 * current
        idle.append(current)
    figures["pd_na"] = 1e9 * max(idle)
    return figures


def loop(args):
    if len(args.records) % 2 or not args.records:
        raise RecordError("loop takes pairs of records: the voltage test, then the current test, for each code")
    margins, gains = [], []
    for voltage_path, current_path in zip(args.records[0::2], args.records[1::2]):
        frequency, (driver, gate) = read_spectrum(voltage_path, 2)
        current_frequency, (probe_current,) = read_spectrum(current_path, 1)
        if len(frequency) != len(current_frequency) or np.any(frequency != current_frequency):
            raise RecordError(f"{voltage_path} and {current_path} are not at the same frequencies")
        loop_gain = tian_loop_gain(driver, gate, probe_current)
        margin, crossing = phase_margin(frequency, loop_gain)
        print(f"{voltage_path}: dc loop gain {20 * np.log10(abs(loop_gain[0])):.1f} dB, "
              f"unity at {crossing / 1e3:.4g} kHz, phase margin {margin:.1f} deg", file=sys.stderr)
        margins.append(margin)
        if args.gain_margin:
            decibels, turn = gain_margin(frequency, loop_gain)
            print(f"{voltage_path}: gain margin {decibels:.1f} dB at {turn / 1e3:.4g} kHz", file=sys.stderr)
            gains.append(decibels)
    figures = {"phase_margin_deg": min(margins)}
    if args.gain_margin:
        figures["gain_margin_db"] = min(gains)
    return figures


VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """Changes of the one-bit signals of a VCD file, by name, each a list of (time in s, value)."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    def section(start):
        try:
            stop = words.index("$end", start)
        except ValueError:
            raise RecordError(f"{path}: {words[start - 1]} has no $end") from None
        return words[start:stop], stop + 1

    scale, names, changes, now, position, header = None, {}, {}, 0.0, 0, True
    while position < len(words):
        word = words[position]
        position += 1
        if header:
            if word in ("$date", "$version", "$comment", "$scope", "$upscope"):
                _, position = section(position)
            elif word == "$timescale":
                body, position = section(position)
                text = "".join(body)
                number = text.rstrip("munpfs")
                if text[len(number):] not in VCD_UNITS or number not in ("1", "10", "100"):
                    raise RecordError(f"{path}: timescale {' '.join(body)!r} is not understood")
                scale = int(number) * VCD_UNITS[text[len(number):]]
            elif word == "$var":
                body, position = section(position)
                if len(body) < 4 or body[1] != "1":
                    raise RecordError(f"{path}: only one-bit signals are read, not {' '.join(body)!r}")
                names[body[2]] = body[3]
                changes[body[3]] = []
            elif word == "$enddefinitions":
                _, position = section(position)
                header = False
            else:
                raise RecordError(f"{path}: {word!r} in the header is not understood")
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif word.startswith("#") and word[1:].isdigit():
            moment = int(word[1:]) * scale
            if moment < now:
                raise RecordError(f"{path}: time runs backwards at {word}")
            now = moment
        elif word[0] in "01xXzZ" and word[1:] in names:
            changes[names[word[1:]]].append((now, word[0].lower()))
        else:
            raise RecordError(f"{path}: {word!r} is not a value change")

    if header or scale is None or not names:
        raise RecordError(f"{path}: the header is incomplete")
    return changes


def value_at(changes, moment):
    """Value of a signal once every change up to moment has been made, or None before the first."""
    value = None
    for when, new in changes:
        if when > moment:
            break
        value = new
    return value


def transitions(changes, old, new):
    """Times at which a signal goes from old to new."""
    found, previous = [], None
    for when, value in changes:
        if previous == old and value == new:
            found.append(when)
        previous = value
    return found


def one_rise(changes, name, path):
    """Time of the only rise of a one-bit signal that starts low and never goes unknown."""
    if not changes or changes[0][1] != "0":
        raise RecordError(f"{path}: {name} does not start low")
    if any(value not in ("0", "1") for _, value in changes):
        raise RecordError(f"{path}: {name} goes unknown")
    rises = transitions(changes, "0", "1")
    if len(rises) != 1:
        raise RecordError(f"{path}: {name} rises {len(rises)} times, not once")
    return rises[0], transitions(changes, "1", "0")


def on_time(what, moment, edge, tolerance):
    if not edge <= moment <= edge + tolerance:
        raise RecordError(f"{what} at {moment * 1e6:.4f} us, not within {tolerance * 1e9:g} ns after "
                          f"the clk_ref edge at {edge * 1e6:.4f} us")


def conversion(args):
    """Count read at ready against the clk_out edges that the synchroniser admits in the window
    that the clk_ref edges give, with the logic's enable, ready and pd held to that timing."""
    if args.blank < 0 or args.window < 8 or args.guard < 2:
        raise RecordError("blank must be at least 0, window at least 8 and guard at least 2 cycles")
    time, (reference, power_down, clock) = read_record(args.record, 3)
    signals = read_vcd(args.logic)
    bits = [f"count{bit}" for bit in range(args.bits)]
    missing = [name for name in ("ready", "enable", *bits) if name not in signals]
    if missing:
        raise RecordError(f"{args.logic}: no {', '.join(missing)}, so the conversion cannot be checked")

    # release of pd
    if power_down[0] < args.level:
        raise RecordError(f"{args.record}: pd starts low")
    releases = crossings(time, power_down, args.level, rising=False)
    if len(releases) == 0:
        raise RecordError(f"{args.record}: pd never fell")
    release = releases[0]

    # window from the clk_ref edges
    # tfc_ctrl lowers pd at clk_ref edge s, raises the enable at edge s + blank + 1, lowers it
    # window edges later, samples the Gray count at the edge guard - 2 after that and raises
    # ready at the edge guard after it
    edges = crossings(time, reference, args.level)
    before = np.nonzero(edges <= release)[0]
    if len(before) == 0:
        raise RecordError(f"{args.record}: pd fell before the first clk_ref edge")
    first = before[-1]
    on_time("pd fell", release, edges[first], args.pd_tolerance)
    held = power_down[time <= edges[first]]
    if held.min() < (1 - args.droop) * held.max():
        raise RecordError(f"{args.record}: pd dips to {held.min():.3g} V before the logic releases it")
    opening = first + args.blank + 1
    closing = opening + args.window
    readying = closing + args.guard
    if readying >= len(edges):
        raise RecordError(f"{args.record}: the record ends before the clk_ref edge of ready")
    opened, closed, sample, ready = edges[opening], edges[closing], edges[readying - 2], edges[readying]

    # logic against that timing
    rise, falls = one_rise(signals["enable"], "enable", args.logic)
    on_time("enable rose", rise, opened, args.tolerance)
    if len(falls) != 1:
        raise RecordError(f"{args.logic}: enable falls {len(falls)} times, not once")
    on_time("enable fell", falls[0], closed, args.tolerance)
    logic_ready, _ = one_rise(signals["ready"], "ready", args.logic)
    on_time("ready rose", logic_ready, ready, args.tolerance)
    if np.any(crossings(time, power_down, args.level) < ready):
        raise RecordError(f"{args.record}: pd rises again before ready")

    values = [value_at(signals[name], logic_ready) for name in bits]
    if any(value not in ("0", "1") for value in values):
        raise RecordError(f"{args.logic}: the count at ready is {''.join(v or '?' for v in reversed(values))}, "
                          f"so the count was never read")
    count = sum(1 << bit for bit, value in enumerate(values) if value == "1")

    # admitted edges
    # clk_out edge k steps the counter when edge k - 2 lies in (opened, closed], because the
    # enable passes two flops, and it must come before the sample. An edge within the
    # resolution of a window end can fall on either side in the logic, so both counts stand.
    rising = crossings(time, clock, args.level)
    inside = (rising > opened) & (rising <= closed)
    admitted = np.nonzero(inside)[0] + 2
    if len(admitted) == 0:
        raise RecordError("no clock edge inside the window, so the oscillator did not run")
    if admitted[-1] >= len(rising):
        raise RecordError(f"{args.record}: clk_out stops before the last edge that the window admits")
    if rising[admitted[-1]] >= sample:
        raise RecordError("an admitted clk_out edge comes after the count is sampled, so the guard is too short")
    expected = {len(admitted)}
    for end in (opened, closed):
        near = np.abs(rising - end) < args.resolution
        if np.any(near):
            expected.add(len(admitted) - int(np.count_nonzero(near & inside)) + int(np.count_nonzero(near & ~inside)))
            print(f"measure conversion: a clk_out edge lies within {args.resolution * 1e9:g} ns of the "
                  f"window end at {end * 1e6:.4f} us, so a count of {' or '.join(map(str, sorted(expected)))} "
                  f"stands", file=sys.stderr)
    error = min(abs(count - value) for value in expected)
    return {"count": count, "window_edges": len(admitted), "window_us": 1e6 * (closed - opened),
            "ready_us": 1e6 * logic_ready, "count_error": error}


def parser():
    main = argparse.ArgumentParser(description=__doc__)
    commands = main.add_subparsers(dest="command", required=True)

    def clocked(command):
        command.add_argument("--level", type=float, required=True, help="clock threshold, V")
        command.add_argument("--periods", type=int, default=10, help="periods averaged at the end of a record")
        command.add_argument("--tolerance", type=float, default=0.2,
                             help="largest distance of any of those periods from their mean, %%")

    command = commands.add_parser("frequency")
    command.add_argument("record")
    clocked(command)
    command.set_defaults(run=frequency)

    command = commands.add_parser("sensitivity")
    command.add_argument("records", nargs="+")
    command.add_argument("--temperatures", type=float, nargs="+", required=True)
    clocked(command)
    command.set_defaults(run=sensitivity)

    command = commands.add_parser("supply")
    command.add_argument("low")
    command.add_argument("high")
    command.add_argument("--offset-low")
    command.add_argument("--offset-high")
    command.add_argument("--settled-from", type=float, default=0.0, help="start of the offset's average, s")
    clocked(command)
    command.set_defaults(run=supply)

    command = commands.add_parser("settle")
    command.add_argument("record")
    command.add_argument("--wake", type=float, nargs=2, action="append", required=True, metavar=("FROM", "TO"),
                         help="a wake: the time it starts from and the end of its window, s; repeat for more")
    command.add_argument("--tolerance", type=float, required=True, help="band around the settled period, %%")
    command.add_argument("--level", type=float, required=True)
    command.set_defaults(run=settle)

    command = commands.add_parser("delay")
    command.add_argument("records", nargs="+", help="vcap, vth and phase: at the corner, then at the low and high supply")
    command.add_argument("--level", type=float, required=True, help="phase threshold, V")
    command.add_argument("--start", type=float, default=0.0, help="decisions before this time are start-up, s")
    command.set_defaults(run=delay)

    command = commands.add_parser("loop")
    command.add_argument("records", nargs="+", help="voltage test and current test of each trim code, in pairs")
    command.add_argument("--gain-margin", action="store_true", help="also print the worst gain margin, dB")
    command.set_defaults(run=loop)

    command = commands.add_parser("power")
    command.add_argument("record", help="i(vdd) and i(vref) of the supply sources")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--vref", type=float, required=True)
    command.add_argument("--active", type=float, nargs=2, required=True, metavar=("FROM", "TO"))
    command.add_argument("--idle", type=float, nargs=2, action="append", required=True, metavar=("FROM", "TO"),
                         help="a power-down window; repeat for more, and the worst is pd_na")
    command.set_defaults(run=power)

    command = commands.add_parser("conversion")
    command.add_argument("record", help="clk_ref, pd and clk_out")
    command.add_argument("logic", help="VCD of enable, ready and count0 up, as the logic drives them")
    command.add_argument("--level", type=float, required=True, help="threshold of every analog signal, V")
    command.add_argument("--blank", type=int, required=True, help="blank_cycles of the conversion")
    command.add_argument("--window", type=int, required=True, help="window_cycles of the conversion, at least 8")
    command.add_argument("--guard", type=int, required=True, help="clk_ref cycles from the window's close to ready")
    command.add_argument("--bits", type=int, default=16, help="width of the count")
    command.add_argument("--tolerance", type=float, default=5e-9,
                         help="latest that enable and ready may follow their clk_ref edge, s")
    command.add_argument("--pd-tolerance", type=float, default=10e-9,
                         help="latest that pd may cross the level after its clk_ref edge, s")
    command.add_argument("--droop", type=float, default=0.1,
                         help="largest dip of pd below its highest level before the release, as a share")
    command.add_argument("--resolution", type=float, default=1e-9,
                         help="closeness of a clk_out edge to a window end below which either side stands, s")
    command.set_defaults(run=conversion)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
    except RecordError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
