"""Model bench: block simulations of the corner and sample that signoff gives, then the model's figures."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import equations as eq
from . import noise
from .ramp import analyse, measure
from .records import RecordError, check_log, match_column, read_named, read_rows

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
SUPPLY_RANGE = (1.62, 1.98)

CORE_COLUMNS = ("temp", "vdd", "vbe1", "delta_vbe", "offset1", "vr1", "vr2", "offset2", "i_p", "i_c",
                "i_tot", "i_comp", "i_kick")

# an operating point with a larger amplifier input error, or with the kick still on, has not settled
MAX_OFFSET = 0.02
MAX_KICK = 1e-9

# the core's own delta V_BE may depart this far from a lone 1:8 pair of the kit's units. Twenty
# mismatch seeds at tt put it up to 1.1 mV away, mostly through M1 and M2, whose current ratio
# enters as V_T ln(ratio). A pair that is not 1:8 moves it by millivolts (7 units in place of 8:
# 3.6 mV at 37 C), and the model's ln 8 would then describe another circuit.
MAX_PAIR_DEPARTURE = 2e-3
PAIR_TEMPS = (0, 10, 20, 30, 37, 40, 50, 60, 70)

# window phases of the counts are drawn from this seed and the sample's own
PHASE_SEED = 3742

# calibration noise is also reported for these numbers of averaged conversions
AVERAGING_CHOICES = (1, 16, 100, 200)

# the spectra of flicker noise are integrated from 0.1 Hz, a drift time of 10 s
NOISE_LOW_HZ = 0.1


class Corner:
    def __init__(self, environment, span):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vref = float(environment["SIGNOFF_VREF"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as error:
            raise RecordError(f"{error.args[0]} is not set; the model bench runs under signoff") from None
        except ValueError as error:
            raise RecordError(f"a corner variable is not a number: {error}") from None
        self.seed = environment.get("SIGNOFF_SEED", "")
        try:
            self.phase_seed = int(self.seed) if self.seed else 0
        except ValueError:
            raise RecordError(f"SIGNOFF_SEED is not a whole number: {self.seed!r}") from None
        # a mismatch sample serves only the inaccuracy row, so it skips the supply points and the
        # transistor oscillator that the nominal run of each corner makes
        self.nominal = self.seed == ""
        if span == "wide":
            self.ramp_temps = [0, 10, 20, 30, 37, 45, 55, 70]
        else:
            self.ramp_temps = [30, 37, 45]
        self.ramp_temps = sorted(set(self.ramp_temps) | {self.temp})
        self.core_temps = sorted({0, 10, 20, 30, 32, 35, 37, 40, 42, 45, 50, 60, 70} | set(self.ramp_temps))
        self.supplies = [self.vdd]
        if self.nominal:
            self.supplies += [supply for supply in SUPPLY_RANGE if abs(supply - self.vdd) > 1e-6]


# simulation

CPU_SECONDS = {}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_blocks(folder, corner):
    lines = [f".include {corner.header}", f".include {corner.netlist}", f".include {ROOT / 'cells' / 'tfc_top.spice'}"]
    (folder / "blocks.spice").write_text("\n".join(lines) + "\n")


def ngspice_list(values):
    return "( " + " ".join(f"{value:.9g}" for value in values) + " )"


def prepare(name, deck, corner, lists=None, variables=None, params=None, extra=()):
    """Lay out one deck in its own folder under the run folder and return that folder."""
    folder = corner.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BENCHES / deck, folder / deck)
    for path in extra:
        shutil.copy(BENCHES / path, folder / path)
    write_blocks(folder, corner)

    settings = [".control"]
    for key, values in (lists or {}).items():
        settings.append(f"set {key} = {ngspice_list(values)}")
    if lists and "supplies" in lists:
        supplies = lists["supplies"]
        # the netlist starts at the corner's supply, so a deck whose first case is at another
        # supply changes it before that case too
        changes = [int(abs(supplies[0] - corner.vdd) > 1e-9)]
        changes += [int(abs(now - before) > 1e-9) for before, now in zip(supplies[:-1], supplies[1:])]
        settings.append(f"set changes = {ngspice_list(changes)}")
    if lists:
        settings.append(f"set case_count = {len(next(iter(lists.values())))}")
    for key, value in (variables or {}).items():
        settings.append(f"set {key} = {value}" if isinstance(value, str) else f"set {key} = {value:.9g}")
    settings.append(".endc")
    for key, value in (params or {}).items():
        settings.append(f".param {key}={value:.9g}")
    (folder / "settings.spice").write_text("\n".join(settings) + "\n")
    return folder


def run_side_by_side(name, decks):
    """Run (folder, deck) pairs side by side, one ngspice each, and wait for all of them; the
    error of each deck, or None. Their child CPU time is booked under name."""
    before = child_cpu()
    running = []
    try:
        for folder, deck in decks:
            handle = open(folder / "ngspice.log", "w")
            running.append((folder, deck, handle,
                            subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)))
    finally:
        codes = [(folder, deck, process.wait()) for folder, deck, handle, process in running]
        for _, _, handle, _ in running:
            handle.close()
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + child_cpu() - before
    errors = []
    for folder, deck, code in codes:
        try:
            if code != 0:
                raise RecordError(f"ngspice exited {code} on {deck}, see {folder / 'ngspice.log'}")
            check_log(folder / "ngspice.log")
            errors.append(None)
        except RecordError as error:
            errors.append(str(error))
    return errors


def run_decks(name, decks):
    """Run (folder, deck) pairs side by side and fail on the first deck that failed."""
    for error in run_side_by_side(name, decks):
        if error is not None:
            raise RecordError(error)


def simulate(name, deck, corner, lists=None, variables=None, params=None, extra=()):
    """Run one deck in its own folder under the run folder and return that folder."""
    folder = prepare(name, deck, corner, lists, variables, params, extra)
    run_decks(name, [(folder, deck)])
    return folder


# core

def core_records(corner):
    """Operating points at every temperature of corner.core_temps and every supply."""
    temps = list(corner.core_temps) * len(corner.supplies)
    supplies = [supply for supply in corner.supplies for _ in corner.core_temps]
    folder = simulate("core", "model_core.sp", corner, lists={"temperatures": temps, "supplies": supplies})
    path = folder / "core.txt"
    data = read_rows(path, len(CORE_COLUMNS), len(temps))
    match_column(path, data[:, 0], temps)
    match_column(path, data[:, 1], supplies)
    table = {name: data[:, k] for k, name in enumerate(CORE_COLUMNS)}
    if np.any(np.abs(table["offset1"]) > MAX_OFFSET) or np.any(np.abs(table["offset2"]) > MAX_OFFSET):
        raise RecordError(f"{path}: an amplifier input error exceeds {MAX_OFFSET * 1e3:g} mV, so an operating point has not settled")
    if np.any(np.abs(table["i_kick"]) > MAX_KICK):
        raise RecordError(f"{path}: the start-up kick still conducts at an operating point")
    if np.any(table["i_tot"] <= 0) or np.any(table["i_p"] <= 0) or np.any(table["i_c"] <= 0):
        raise RecordError(f"{path}: a core current is not positive")
    return table


def rows_at(table, supply):
    """The table's rows at one supply, in rising temperature."""
    chosen = np.nonzero(np.abs(table["vdd"] - supply) < 1e-6)[0]
    chosen = chosen[np.argsort(table["temp"][chosen])]
    return {name: values[chosen] for name, values in table.items()}


def pair_excess(corner, temps, currents):
    folder = simulate("pair", "model_pair.sp", corner, lists={"temperatures": temps, "currents": currents})
    path = folder / "pair.txt"
    data = read_rows(path, 2, len(temps))
    match_column(path, data[:, 0], temps)
    return data[:, 1] - eq.thermal_voltage(temps) * np.log(eq.EMITTER_RATIO)


def supply_slopes(corner, table, name):
    """Change per volt of vdd of one column at each temperature, fitted over the supplies."""
    columns = np.column_stack([rows_at(table, supply)[name] for supply in corner.supplies])
    return np.polyfit(np.array(corner.supplies), columns.T, 1)[0]


def fit_core(corner, table):
    rows = rows_at(table, corner.vdd)
    temps = rows["temp"]

    # delta V_BE is the core's own, so a mismatch sample carries its pair and its mirror
    excess = rows["delta_vbe"] - eq.thermal_voltage(temps) * np.log(eq.EMITTER_RATIO)
    pair_rows = [index for index, temp in enumerate(temps) if temp in PAIR_TEMPS]
    pair_temps = temps[pair_rows]
    departure = excess[pair_rows] - pair_excess(corner, pair_temps, rows["i_p"][pair_rows])
    # a departure beyond a few sigma of the pair's mismatch is no mismatch of a 1:8 pair, so the
    # model keeps the pair's own law there and the difference shows against the transistors
    if np.max(np.abs(departure)) > MAX_PAIR_DEPARTURE:
        worst = np.argmax(np.abs(departure))
        print(f"model: the core's delta V_BE departs from a 1:8 pair of the kit's units by "
              f"{departure[worst] * 1e3:.2f} mV at {pair_temps[worst]:g} C, beyond "
              f"{MAX_PAIR_DEPARTURE * 1e3:g} mV, so the model takes the pair's law instead", file=sys.stderr)
        pair_fit = eq.fit_quadratic(pair_temps, excess[pair_rows] - departure)
    else:
        pair_fit = eq.fit_quadratic(temps, excess)

    copies, *_ = np.linalg.lstsq(np.column_stack([rows["i_p"], -rows["i_c"]]), rows["i_tot"], rcond=None)
    core = eq.Core(vbe=tuple(eq.fit_vbe(temps, rows["vbe1"])),
                   pair_excess=pair_fit,
                   offset1=eq.fit_quadratic(temps, rows["offset1"]),
                   offset2=eq.fit_quadratic(temps, rows["offset2"]),
                   r1=eq.fit_resistor(temps, rows["vr1"] / rows["i_p"]),
                   r2=eq.fit_resistor(temps, rows["vr2"] / rows["i_c"]),
                   copy_ptat=copies[0], copy_ctat=copies[1], vdd=corner.vdd)
    residuals = {
        "vbe_uv": 1e6 * np.max(np.abs(eq.vbe_of(core.vbe, temps) - rows["vbe1"])),
        "i_tot_pct": 100 * np.max(np.abs(core.currents(temps, corner.vdd)[2] / rows["i_tot"] - 1)),
        "core_pair_uv": 1e6 * np.max(np.abs(departure)),
        "excess_uv": 1e6 * np.max(np.abs(eq.quadratic_of(core.pair_excess, temps) - excess)),
    }

    if len(corner.supplies) > 1:
        for term, column in (("vbe", "vbe1"), ("pair_excess", "delta_vbe"), ("offset1", "offset1"), ("offset2", "offset2")):
            core.per_volt[term] = eq.fit_quadratic(temps, supply_slopes(corner, table, column))
        # what the terms above leave of I_tot's change is a gain of the summing node and its copies
        ratios = np.column_stack([rows_at(table, supply)["i_tot"] / core.currents(temps, supply)[2]
                                  for supply in corner.supplies])
        gains = np.polyfit(np.array(corner.supplies), (ratios / ratios[:, :1]).T, 1)[0]
        core.per_volt["gain"] = eq.fit_quadratic(temps, gains)
        misses = [core.currents(temps, supply)[2] / rows_at(table, supply)["i_tot"] - 1 for supply in corner.supplies]
        residuals["i_tot_supply_pct"] = 100 * np.max(np.abs(misses))
    return core, residuals


# oscillator

def oscillator_cases(corner, table):
    cases = [(temp, supply) for supply in corner.supplies for temp in corner.ramp_temps]
    currents, biases = [], []
    for temp, supply in cases:
        row = np.nonzero((np.abs(table["temp"] - temp) < 1e-6) & (np.abs(table["vdd"] - supply) < 1e-6))[0]
        if len(row) != 1:
            raise RecordError(f"no core operating point at {temp:g} C and {supply:g} V for the ramp")
        currents.append(table["i_tot"][row[0]])
        biases.append(table["i_comp"][row[0]])
    return cases, currents, biases


def ramp_window(corner, current):
    """Start of the decisions that are measured, and end of the record, from a rough period: 2.4 pF
    (C_T at its high corner and its wiring) over the ladder's span at 2 I_tot each way, plus 100 ns
    of loop delay. Two periods settle the start, and five are measured."""
    period = 2 * 2.4e-12 * (corner.vref / 3) / (2 * current) + 100e-9
    start = 1e-6 + 2 * period
    return start, start + 5 * period


def oscillator_records(corner, table):
    """The ramp at every case, one deck for each supply, the decks side by side."""
    cases, currents, biases = oscillator_cases(corner, table)
    windows = [ramp_window(corner, current) for current in currents]
    decks, places = [], []
    for part, supply in enumerate(corner.supplies, 1):
        chosen = [index for index, (_, case_supply) in enumerate(cases) if abs(case_supply - supply) < 1e-9]
        name = "ramp" if len(corner.supplies) == 1 else f"ramp_{part}"
        folder = prepare(name, "model_ramp.sp", corner, lists={
            "temperatures": [cases[index][0] for index in chosen], "supplies": [supply for _ in chosen],
            "currents": [currents[index] for index in chosen], "biases": [biases[index] for index in chosen],
            "saves": [windows[index][0] - 0.5e-6 for index in chosen], "stops": [windows[index][1] for index in chosen]})
        decks.append((folder, "model_ramp.sp"))
        places += [(index, folder / f"ramp{number}") for number, index in enumerate(chosen, 1)]
    if sorted(index for index, _ in places) != list(range(len(cases))):
        raise RecordError("the ramp decks do not hold every case once")
    run_decks("ramp", decks)
    results = [None] * len(cases)
    for index, path in places:
        (temp, supply), current, (start, _) = cases[index], currents[index], windows[index]
        data = read_rows(path, 10)
        time = data[:, 0]
        if np.any(data[:, 0::2] != time[:, None]) or np.any(np.diff(time) < 0):
            raise RecordError(f"{path}: the time columns differ or run backwards")
        try:
            figures = analyse(time, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9], supply, start=start)
        except measure.RecordError as error:
            raise RecordError(f"{path}: {error}") from None
        figures.update(temp=temp, vdd=supply, i_tot=current)
        results[index] = figures
    return results


def fit_oscillator(corner, results):
    def figures_of(result):
        return {
            "charge_ratio": result["charge_current"] / result["i_tot"],
            "discharge_ratio": result["discharge_current"] / result["i_tot"],
            "charge_capacitance": result["charge_capacitance"],
            "discharge_capacitance": result["discharge_capacitance"],
            "ladder_ratio": (result["high"] - result["low"]) / corner.vref,
            "delay_high": result["delay_high"],
            "delay_low": result["delay_low"],
        }

    def table_of(supply):
        chosen = sorted((result for result in results if abs(result["vdd"] - supply) < 1e-6), key=lambda result: result["temp"])
        if [result["temp"] for result in chosen] != sorted(corner.ramp_temps):
            raise RecordError(f"the ramp cases at {supply:g} V are not the ramp temperatures")
        return {name: np.array([figures_of(result)[name] for result in chosen]) for name in eq.OSCILLATOR_FIGURES}

    temps = sorted(corner.ramp_temps)
    at_corner = table_of(corner.vdd)
    curves = {name: eq.TemperatureCurve(temps, at_corner[name]) for name in eq.OSCILLATOR_FIGURES}
    oscillator = eq.Oscillator(curves=curves, vdd=corner.vdd)

    if len(corner.supplies) > 1:
        tables = [table_of(supply) for supply in corner.supplies]
        for name in eq.OSCILLATOR_FIGURES:
            columns = np.column_stack([table[name] for table in tables])
            slopes = np.polyfit(np.array(corner.supplies), columns.T, 1)[0]
            oscillator.per_volt[name] = eq.TemperatureCurve(temps, slopes)
    return oscillator


# transistor period

def transistor_deck(corner, model_period, temp=None, name="oscillator"):
    """Lay out the macro from power-down at temp; the folder and the deck."""
    # 10 us covers pd, the slowest wake-up of any corner and margin, then 14 periods leave 10 settled ones
    stop = 10e-6 + 14 * model_period
    temp = corner.temp if temp is None else temp
    folder = prepare(name, "model_oscillator.sp", corner, variables={"temperature": temp, "stop": stop},
                     extra=["macro.inc"])
    return folder, "model_oscillator.sp"


def settled_period_of(folder, corner):
    try:
        return measure.settled_period(str(folder / "clock.txt"), corner.vdd / 2, 10, 0.2)
    except measure.RecordError as error:
        raise RecordError(str(error)) from None


def transistor_period(corner, model_period, temp=None, name="oscillator"):
    folder, deck = transistor_deck(corner, model_period, temp, name)
    run_decks(name, [(folder, deck)])
    return settled_period_of(folder, corner)


# noise estimate

def preamp_nets(netlist, cell="tfc_comp"):
    """Drains of the comparator's input pair, on the vcap side and on the vth side. An extracted
    netlist names inner nets only where they match the schematic, so they are found by the gates."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise RecordError(f"cannot read {netlist}: {error.strerror}") from None
    lines = text.replace("\n+", " ").splitlines()
    inside, drains = False, {"vcap": set(), "vth": set()}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xXmM" and len(fields) > 5 and "nfet" in fields[5] and fields[2] in drains:
            drains[fields[2]].add(fields[1])
    for gate, nets in drains.items():
        if len(nets) != 1:
            raise RecordError(f"{netlist}: {len(nets)} drains of nmos gated by {gate} in {cell}, expected one")
    return drains["vcap"].pop(), drains["vth"].pop()


def spectrum(path, columns):
    data = read_rows(path, 2 * columns)
    frequency = data[:, 0]
    if np.any(data[:, 0::2] != frequency[:, None]):
        raise RecordError(f"{path}: the frequency columns differ")
    return frequency, [data[:, 2 * k + 1] for k in range(columns)]


def noise_estimate(corner, converter, core_table):
    """Temperature noise of one 5 ms conversion, and of a calibration point that averages
    eq.CALIBRATION_COUNTS conversions, in °C rms: the core's and mirror's noise on I_osc averaged
    over the windows, and the comparator's jitter summed over its decisions."""
    window = eq.window_seconds()
    spacing = eq.window_seconds(eq.CONVERSION_CYCLES)
    temp = corner.temp
    row = np.nonzero((np.abs(core_table["temp"] - temp) < 1e-6) & (np.abs(core_table["vdd"] - corner.vdd) < 1e-6))[0][0]

    folder = simulate("core_noise", "model_core_noise.sp", corner, variables={"temperature": temp})
    i_osc = read_named(folder / "core_noise_op.txt", ["i_osc"])["i_osc"]
    if i_osc <= 0:
        raise RecordError(f"{folder / 'core_noise_op.txt'}: I_osc is not positive")
    frequency, (total, pnp_flicker, resistor) = spectrum(folder / "core_noise.txt", 3)
    if not np.all(resistor > 0):
        raise RecordError(f"{folder}: the R2 unit makes no thermal noise, so the poly resistors are silent")
    if not np.all(pnp_flicker > 0):
        raise RecordError(f"{folder}: the pnp array makes no flicker noise")
    high = frequency[-1]

    def relative(density, count=1):
        return np.sqrt(noise.averaged_power(frequency, density, window, count, spacing, NOISE_LOW_HZ, high)) / i_osc

    cap_side, threshold_side = preamp_nets(corner.netlist)
    folder = simulate("comparator_noise", "model_comparator_noise.sp", corner,
                      variables={"temperature": temp, "cap_side": cap_side, "threshold_side": threshold_side},
                      params={"icomp": core_table["i_comp"][row]})
    comparator_frequency, (output, referred) = spectrum(folder / "comparator_noise.txt", 2)
    if not (output[0] > 0 and referred[0] > 0):
        raise RecordError(f"{folder}: the comparator's preamplifier shows no noise, so its output was not probed")
    gain = np.sqrt(output[0] / referred[0])
    f_osc = converter.frequency(temp, corner.vdd, corner.vref)
    # noise slower than half a period moves V_H and V_L alike and leaves the period
    decision_v = np.sqrt(noise.band_power(comparator_frequency, output, f_osc / 2, comparator_frequency[-1])) / gain
    _, _, i_tot = converter.core.currents(temp, corner.vdd)

    def slope(kind):
        return (converter.oscillator.figure(f"{kind}_ratio", temp, corner.vdd) * i_tot
                / converter.oscillator.figure(f"{kind}_capacitance", temp, corner.vdd))

    jitter_s = noise.accumulated_jitter(decision_v, slope("charge"), slope("discharge"), f_osc, window)

    def counts(scale=1.0, at=temp):
        return converter.frequency(at, corner.vdd, corner.vref, scale) * window

    per_degree = counts(at=temp + 0.5) - counts(at=temp - 0.5)
    per_log_current = (counts(1.001) - counts(0.999)) / 0.002
    core_c = relative(total) * per_log_current / per_degree
    # the comparator's errors are independent from one decision to the next, so the mean of N
    # conversions has 1/N of one conversion's variance
    comparator_c = f_osc * jitter_s / per_degree

    def point(count):
        return np.hypot(relative(total, count) * per_log_current / per_degree, comparator_c / np.sqrt(count))

    return {
        "core_c": core_c, "pnp_c": relative(pnp_flicker) * per_log_current / per_degree, "comparator_c": comparator_c,
        "total_c": np.hypot(core_c, comparator_c), "point_c": point(eq.CALIBRATION_COUNTS),
        "choices": {count: point(count) for count in AVERAGING_CHOICES},
        "decision_ps": 1e12 * decision_v / slope("charge"), "jitter_ps": 1e12 * jitter_s,
        "decision_uv": 1e6 * decision_v, "relative_ppm": 1e6 * relative(total),
    }


# transistor sweep

def sweep(converter, corner, temps, jobs=1):
    """The macro's clock at each temperature beside the model's, jobs temperatures side by side,
    failures listed; the number of failures."""
    if jobs < 1:
        raise RecordError(f"the sweep needs at least one deck at a time, not {jobs}")
    lines = ["# temp_c transistor_mhz model_mhz"]
    failures = 0
    temps = list(temps)
    for first in range(0, len(temps), jobs):
        batch = temps[first:first + jobs]
        periods = [converter.period(temp, corner.vdd, corner.vref) for temp in batch]
        decks = [transistor_deck(corner, period, temp, f"sweep_{temp:g}") for temp, period in zip(batch, periods)]
        errors = run_side_by_side("sweep", decks)
        for temp, model_period, (folder, _), error in zip(batch, periods, decks, errors):
            try:
                if error is not None:
                    raise RecordError(error)
                transistor = f"{1e-6 / settled_period_of(folder, corner):.6f}"
                reason = ""
            except RecordError as failure:
                failures += 1
                transistor, reason = "failed", f"  # {failure}"
            lines.append(f"{temp:g} {transistor} {1e-6 / model_period:.6f}{reason}")
    (corner.folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    return failures


# report

def sweep_temperatures(start, stop, step):
    """The transistor sweep's temperatures, with the calibration temperatures, through which its
    own fit goes."""
    if step <= 0 or stop < start:
        raise ValueError("a sweep needs a positive step and its end above its start")
    temps = np.arange(start, stop + step / 2, step)
    return np.array(sorted(set(np.round(temps, 6).tolist()) | set(eq.CALIBRATION_C)))


def write_errors(folder, grid, errors, point_c):
    np.savetxt(folder / "trim_errors.txt", np.column_stack([grid, errors, 3 * eq.frozen_error(point_c, grid)]),
               fmt="%.2f %.6f %.6f", header="temp_c error_after_fit_c calibration_3sigma_c")


def curve(converter, corner, folder):
    """The nominal transfer from 0 to 70 C, counts unquantised."""
    temps = np.arange(0, 70.01, 0.5)
    period = converter.period(temps, corner.vdd, corner.vref)
    counts = eq.window_seconds() / period
    offset, slope = eq.two_point_fit(*(eq.window_seconds() * converter.frequency(np.array(eq.CALIBRATION_C), corner.vdd, corner.vref)))
    with open(folder / "curve.txt", "w") as handle:
        handle.write("# temp_c period_ns freq_mhz count error_after_fit_c\n")
        for temp, value, number in zip(temps, period, counts):
            handle.write(f"{temp:6.1f} {value * 1e9:10.4f} {1e-6 / value:9.5f} {number:9.2f} {offset + slope * number - temp:9.4f}\n")


def supply_curve(converter, corner, folder):
    """The clock at both ends of the supply range every 5 C over the ramp temperatures, for the
    recorded transistor sweeps."""
    low, high = SUPPLY_RANGE
    temps = np.arange(5 * np.ceil(corner.ramp_temps[0] / 5), corner.ramp_temps[-1] + 0.01, 5)
    with open(folder / "supply_curve.txt", "w") as handle:
        handle.write(f"# model of vdd {corner.vdd:g} V: temp_c freq_mhz_at_{low:g}_v freq_mhz_at_{high:g}_v change_pct\n")
        for temp in temps:
            at_low = converter.frequency(temp, low, corner.vref)
            at_high = converter.frequency(temp, high, corner.vref)
            handle.write(f"{temp:g} {at_low * 1e-6:.6f} {at_high * 1e-6:.6f} {100 * (at_high / at_low - 1):.4f}\n")


def write_report(folder, corner, core, residuals, oscillator, results, figures, extra):
    lines = [f"model of corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {corner.seed or 'none'}, "
             f"vdd {corner.vdd:g} V, vref {corner.vref:g} V, compared at {corner.temp:g} C, "
             f"supplies {' '.join(f'{supply:g}' for supply in corner.supplies)} V"]
    v_gap, v_ref, eta = core.vbe
    lines.append(f"core: V_BE fit v_gap {v_gap:.6f} V, {v_ref:.6f} V at 37 C, eta {eta:.4f}, largest miss {residuals['vbe_uv']:.2f} uV")
    lines.append(f"core: its own delta V_BE exceeds V_T ln 8 by {core.pair_excess[0] * 1e6:.2f} uV at 37 C, "
                 f"{core.pair_excess[1] * 1e6:.3f} uV/C, fit missed by up to {residuals['excess_uv']:.2f} uV; "
                 f"it lies up to {residuals['core_pair_uv']:.2f} uV from a lone 1:8 pair of the kit's units")
    lines.append(f"core: OTA1 {core.offset1[0] * 1e6:.2f} uV, {core.offset1[1] * 1e6:.3f} uV/C; "
                 f"OTA2 {core.offset2[0] * 1e6:.2f} uV, {core.offset2[1] * 1e6:.3f} uV/C")
    lines.append(f"core: R1 {core.r1[0]:.2f} ohm tc1 {core.r1[1] * 1e6:.1f} ppm/C tc2 {core.r1[2] * 1e6:.3f} ppm/C2, "
                 f"R2 {core.r2[0]:.1f} ohm tc1 {core.r2[1] * 1e6:.1f} ppm/C tc2 {core.r2[2] * 1e6:.3f} ppm/C2")
    lines.append(f"core: copies of I_P {core.copy_ptat:.5f} and I_C {core.copy_ctat:.5f}, "
                 f"largest miss of I_tot {residuals['i_tot_pct']:.4f} %")
    if core.per_volt:
        lines.append("core: per volt of vdd at 0, 37 and 70 C: " + "; ".join(
            f"{name} " + " ".join(f"{eq.quadratic_of(core.per_volt[name], temp) * scale:.3f}" for temp in (0, 37, 70)) + f" {unit}"
            for name, scale, unit in (("vbe", 1e6, "uV/V"), ("pair_excess", 1e6, "uV/V"), ("offset1", 1e6, "uV/V"),
                                      ("offset2", 1e6, "uV/V"), ("gain", 100, "%/V")))
            + f"; largest miss of I_tot at every supply {residuals['i_tot_supply_pct']:.4f} %")
    lines.append("ramp: temp vdd i_tot_ua c_charge_pf c_discharge_pf ratio_charge ratio_discharge v_h v_l "
                 "delay_high_ns delay_low_ns decision_rise_ns decision_fall_ns period_ns")
    for result in results:
        lines.append(f"ramp: {result['temp']:g} {result['vdd']:g} {result['i_tot'] * 1e6:.5f} "
                     f"{result['charge_capacitance'] * 1e12:.5f} {result['discharge_capacitance'] * 1e12:.5f} "
                     f"{result['charge_current'] / result['i_tot']:.5f} {result['discharge_current'] / result['i_tot']:.5f} "
                     f"{result['high']:.5f} {result['low']:.5f} {result['delay_high'] * 1e9:.3f} {result['delay_low'] * 1e9:.3f} "
                     f"{result['decision_rise'] * 1e9:.3f} {result['decision_fall'] * 1e9:.3f} {result['period'] * 1e9:.3f}")
    for name, value in extra.items():
        lines.append(f"{name}: {value}")
    for name, value in figures.items():
        lines.append(f"figure {name} {value:.6g}")
    (folder / "report.txt").write_text("\n".join(lines) + "\n")


def run(corner, sweep_temps=(), sweep_jobs=1):
    core_table = core_records(corner)
    core, residuals = fit_core(corner, core_table)
    results = oscillator_records(corner, core_table)
    oscillator = fit_oscillator(corner, results)
    converter = eq.Converter(core, oscillator)
    estimate = noise_estimate(corner, converter, core_table)

    generator = np.random.default_rng([PHASE_SEED, corner.phase_seed])
    grid, errors = eq.sampled_errors(converter, corner.vdd, corner.vref, generator)
    point = estimate["point_c"]
    figures = {"inaccuracy_c": eq.inaccuracy(errors, grid, point),
               "systematic_c": np.max(np.abs(errors)),
               "calibration_c_rms": point,
               "calibration_0c_c": 3 * eq.frozen_error(point, 0.0),
               "calibration_70c_c": 3 * eq.frozen_error(point, 70.0),
               "noise_estimate_c_rms": estimate["total_c"]}
    per_degree, per_mv, per_volt, per_clock = eq.sensitivities(converter, corner.vdd, corner.vref)
    figures["counts_per_c"] = per_degree
    figures["vref_c_per_mv"] = per_mv
    figures["clk_ref_c_per_pct"] = per_clock
    extra = {
        "noise estimate": (f"one conversion: core and mirror {estimate['core_c']:.5f} C rms ({estimate['relative_ppm']:.3f} ppm of I_osc), "
                           f"of which pnp flicker {estimate['pnp_c']:.5f} C rms; comparator {estimate['comparator_c']:.6f} C rms "
                           f"from {estimate['decision_uv']:.1f} uV and {estimate['decision_ps']:.2f} ps a decision, "
                           f"{estimate['jitter_ps']:.1f} ps at the window's end; band {NOISE_LOW_HZ:g} Hz up"),
        "calibration point": ", ".join(f"{count} conversions {value:.5f}" for count, value in estimate["choices"].items())
                             + f" C rms; {eq.CALIBRATION_COUNTS} are averaged",
    }
    if corner.nominal:
        figures["vdd_c_per_v"] = per_volt
        figures["supply_change_pct"] = 100 * eq.supply_change(converter, corner.temp, corner.vref, *SUPPLY_RANGE)
        model_period = converter.period(corner.temp, corner.vdd, corner.vref)
        transistor = transistor_period(corner, model_period)
        figures["period_model_ns"] = 1e9 * model_period
        figures["period_transistor_ns"] = 1e9 * transistor
        figures["period_error_pct"] = 100 * abs(model_period / transistor - 1)
        supply_curve(converter, corner, corner.folder)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise RecordError(f"the model's {name} is not finite")

    curve(converter, corner, corner.folder)
    write_errors(corner.folder, grid, errors, point)
    extra["cpu"] = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in CPU_SECONDS.items())
    extra["cpu"] += f", {child_cpu():.1f} s in all"
    write_report(corner.folder, corner, core, residuals, oscillator, results, figures, extra)
    if len(sweep_temps):
        failures = sweep(converter, corner, sweep_temps, sweep_jobs)
        if failures:
            raise RecordError(f"{failures} points of the transistor sweep failed, listed in {corner.folder / 'sweep.txt'}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", choices=["trim", "wide"], default="wide",
                        help="temperatures of the oscillator blocks: 0 to 70 C for whole curves, or 30 to 45 C")
    parser.add_argument("--sweep", type=float, nargs=3, metavar=("FROM", "TO", "STEP"),
                        help="also run the macro on transistors over these temperatures, C")
    parser.add_argument("--sweep-jobs", type=int, default=1,
                        help="transistor runs of the sweep side by side, one ngspice each")
    args = parser.parse_args(argv)
    try:
        temps = () if args.sweep is None else sweep_temperatures(*args.sweep)
        corner = Corner(os.environ, args.span)
        figures = run(corner, temps, args.sweep_jobs)
    except (RecordError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("the noise and calibration figures below are estimates from .noise spectra at the operating point, not from a transient")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: the block simulations took {child_cpu():.1f} s of cpu", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
