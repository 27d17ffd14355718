"""Parts of the clock's error after the two-point fit, from the model's block records of one
corner: I_tot's own curvature, then the temperature law of each oscillator block added in turn.
Also the error that other laws and values of R1 would leave, with the oscillator kept."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import equations as eq
from .records import RecordError, read_rows
from .sweep import SWEEP_LIMIT_C, corner_sweep, errors_after_fit

RAMP_FIELDS = ("temp", "vdd", "i_tot_ua", "c_charge_pf", "c_discharge_pf", "ratio_charge", "ratio_discharge",
               "v_h", "v_l", "delay_high_ns", "delay_low_ns", "decision_rise_ns", "decision_fall_ns", "period_ns")
CORE_FIELDS = ("temp", "vdd", "vbe1", "delta_vbe", "offset1", "vr1", "vr2", "offset2", "i_p", "i_c",
               "i_tot", "i_comp", "i_kick")

GRID_C = np.arange(0.0, 70.5, 1.0)
ENDS_C = (0.0, 70.0)

# blocks whose laws are added one at a time, in this order, each with the figures it owns
STEPS = (
    ("i_tot", "I_tot alone", ()),
    ("delay_fixed", "loop delays at their 37 C values", ()),
    ("delay_law", "loop delays' own temperature law", ("delay_high", "delay_low")),
    ("mirror", "charge and discharge ratios of the mirror", ("charge_ratio", "discharge_ratio")),
    ("capacitor", "C_T on each ramp", ("charge_capacitance", "discharge_capacitance")),
    ("ladder", "ladder span V_H - V_L", ("ladder_ratio",)),
)

# laws of R1 that the what-if table tries: the present law, R1 of 21 short units as signed off,
# and R1 with no temperature coefficient
R1_LAWS = (("present", None, None), ("short units", 320e-6, 0.73e-6), ("no coefficient", 0.0, 0.0))
R1_SCALES = (0.96, 1.0, 1.04)


def read_report(path):
    """vdd, vref and the ramp figures at the corner's vdd, in rising temperature."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise RecordError(f"{path}: empty")
    words = lines[0].replace(",", " ").split()
    try:
        vdd = float(words[words.index("vdd") + 1])
        vref = float(words[words.index("vref") + 1])
    except (ValueError, IndexError):
        raise RecordError(f"{path}: the first line names no vdd and vref") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("ramp: ") or line.startswith("ramp: temp"):
            continue
        fields = line.split()[1:]
        try:
            if len(fields) != len(RAMP_FIELDS):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled ramp line {line!r}") from None
    data = np.array(rows) if rows else np.empty((0, len(RAMP_FIELDS)))
    data = data[np.abs(data[:, 1] - vdd) < 1e-6] if len(data) else data
    if len(data) < 4 or len(np.unique(data[:, 0])) != len(data):
        raise RecordError(f"{path}: needs four or more ramp temperatures at {vdd:g} V, each once")
    data = data[np.argsort(data[:, 0])]
    ramps = {name: data[:, column] for column, name in enumerate(RAMP_FIELDS)}
    if not np.all(np.isfinite(data)) or np.any(data[:, 2:9] <= 0) or np.any(ramps["v_h"] <= ramps["v_l"]):
        raise RecordError(f"{path}: a ramp current, capacitance, ratio or threshold is not positive")
    return vdd, vref, ramps


def read_core(path, vdd):
    """The core's operating points at the corner's vdd, in rising temperature."""
    data = read_rows(path, len(CORE_FIELDS))
    data = data[np.abs(data[:, 1] - vdd) < 1e-6]
    if len(data) < 4 or len(np.unique(data[:, 0])) != len(data):
        raise RecordError(f"{path}: needs four or more temperatures at {vdd:g} V, each once")
    data = data[np.argsort(data[:, 0])]
    core = {name: data[:, column] for column, name in enumerate(CORE_FIELDS)}
    if np.any(core["i_p"] <= 0) or np.any(core["i_c"] <= 0) or np.any(core["i_tot"] <= 0):
        raise RecordError(f"{path}: a core current is not positive")
    return core


class Blocks:
    """I_tot from the core's operating points and the oscillator's figures from the ramps, each
    smooth over temperature as in the model."""

    def __init__(self, vdd, vref, ramps, core):
        self.vdd, self.vref, self.core = vdd, vref, core
        temps = ramps["temp"]
        self.figures = {
            "charge_ratio": ramps["ratio_charge"], "discharge_ratio": ramps["ratio_discharge"],
            "charge_capacitance": ramps["c_charge_pf"] * 1e-12, "discharge_capacitance": ramps["c_discharge_pf"] * 1e-12,
            "ladder_ratio": (ramps["v_h"] - ramps["v_l"]) / vref,
            "delay_high": ramps["delay_high_ns"] * 1e-9, "delay_low": ramps["delay_low_ns"] * 1e-9,
        }
        self.curves = {name: eq.TemperatureCurve(temps, values) for name, values in self.figures.items()}
        # the copies as the model fits them
        columns = np.column_stack([core["i_p"], -core["i_c"]])
        self.copies, *_ = np.linalg.lstsq(columns, core["i_tot"], rcond=None)
        self.r1 = eq.fit_resistor(core["temp"], core["vr1"] / core["i_p"])

    def i_tot(self, temps, r1_scale=1.0, r1_law=None):
        """I_tot at temps, or with R1 scaled and given its own tc1 and tc2 around 37 C. Q1 then
        runs at I_P's new value, so V_BE and with it I_C shift by V_T ln of R1's change."""
        core = self.core
        change = np.full(len(core["temp"]), float(r1_scale))
        if r1_law is not None:
            r1 = core["vr1"] / core["i_p"]
            change = change * eq.resistor_of((self.r1[0], *r1_law), core["temp"]) / r1
        i_p = core["i_p"] / change
        i_c = core["i_c"] - eq.thermal_voltage(core["temp"]) * np.log(change) / (core["vr2"] / core["i_c"])
        currents = self.copies[0] * i_p - self.copies[1] * i_c
        if np.any(currents <= 0):
            raise RecordError("I_tot is not positive with this R1")
        return eq.TemperatureCurve(core["temp"], currents)(temps)

    def oscillator(self, live):
        """The oscillator with the laws of the figures named in live, the others held at 37 C;
        without delay_fixed in live the loop delays are zero."""
        curves = {}
        for name, curve in self.curves.items():
            if name in live:
                curves[name] = curve
            elif name.startswith("delay") and "delay_fixed" not in live:
                curves[name] = eq.TemperatureCurve([eq.REFERENCE_C], [0.0])
            else:
                curves[name] = eq.TemperatureCurve([eq.REFERENCE_C], [float(curve(eq.REFERENCE_C))])
        return eq.Oscillator(curves=curves, vdd=self.vdd)

    def frequency(self, temps, live, **r1):
        temps = np.asarray(temps, dtype=float)
        oscillator = self.oscillator(live)
        return np.array([1 / oscillator.period(current, temp, self.vdd, self.vref)
                         for temp, current in zip(temps, self.i_tot(temps, **r1))])


def errors(temps, mhz):
    return dict(zip(np.asarray(temps, dtype=float).tolist(), errors_after_fit(temps, mhz)))


def decompose(blocks, grid=GRID_C):
    """[(key, label, part's error at each grid temperature)] with the laws added in the order of
    STEPS, and the error of all of them together. The parts add up to the whole exactly."""
    live, before, parts = {"i_tot"}, None, []
    for key, label, figures in STEPS:
        live |= {key, *figures}
        now = errors_after_fit(grid, blocks.frequency(grid, live))
        parts.append((key, label, now if before is None else now - before))
        before = now
    return parts, before


def what_if(blocks, grid=GRID_C):
    """Error after the fit at 0 and 70 C, its worst over the grid, and the clock and its
    sensitivity at 37 C relative to the present R1, for each law and scale of R1."""
    live = {key for key, _, figures in STEPS} | {name for _, _, figures in STEPS for name in figures}
    reference = blocks.frequency([36.5, 37.0, 37.5], live)
    rows = []
    for name, tc1, tc2 in R1_LAWS:
        for scale in R1_SCALES:
            law = None if tc1 is None else (tc1, tc2)
            values = errors_after_fit(grid, blocks.frequency(grid, live, r1_scale=scale, r1_law=law))
            clock = blocks.frequency([36.5, 37.0, 37.5], live, r1_scale=scale, r1_law=law)
            at = dict(zip(grid.tolist(), values))
            rows.append({"law": name, "scale": scale, "error_0": at[ENDS_C[0]], "error_70": at[ENDS_C[1]],
                         "worst": eq.worst(values), "clock": clock[1] / reference[1] - 1,
                         "sensitivity": (clock[2] - clock[0]) / clock[1], "reference_sensitivity":
                         (reference[2] - reference[0]) / reference[1]})
    return rows


def best_tc1(blocks, grid=GRID_C, tc1s=np.arange(-3000e-6, 1001e-6, 10e-6)):
    """The tc1 of R1, with no tc2, that leaves the smallest worst error over the grid with the
    oscillator kept, that error, and the span of tc1 that meets SWEEP_LIMIT_C (None if none does)."""
    live = {key for key, _, figures in STEPS} | {name for _, _, figures in STEPS for name in figures}
    worst = [abs(eq.worst(errors_after_fit(grid, blocks.frequency(grid, live, r1_law=(tc1, 0.0))))) for tc1 in tc1s]
    best = int(np.argmin(worst))
    if best in (0, len(tc1s) - 1):
        raise RecordError("the best tc1 of R1 lies at an end of the range tried")
    meeting = tc1s[np.array(worst) <= SWEEP_LIMIT_C]
    if len(meeting) and (meeting.min() == tc1s[0] or meeting.max() == tc1s[-1]):
        raise RecordError("the tc1 of R1 that meets the aim reaches an end of the range tried")
    return tc1s[best], worst[best], (meeting.min(), meeting.max()) if len(meeting) else None


def corner_blocks(run, corner, bench="model_span"):
    folder = Path(run) / "spec" / bench / corner
    vdd, vref, ramps = read_report(folder / "report.txt")
    return Blocks(vdd, vref, ramps, read_core(folder / "core" / "core.txt", vdd))


def ends_of(values, grid=GRID_C):
    at = dict(zip(grid.tolist(), values))
    return [at[temp] for temp in ENDS_C]


def corner_lines(run, corner):
    blocks = corner_blocks(run, corner)
    parts, whole = decompose(blocks)
    lines = [f"{corner}: error after the fit at {eq.CALIBRATION_C[0]:g} and {eq.CALIBRATION_C[1]:g} C, C",
             f"  {'part':<46} {'at_0_c':>7} {'at_70_c':>8}"]
    for _, label, values in parts:
        lines.append(f"  {label:<46} {ends_of(values)[0]:>7.3f} {ends_of(values)[1]:>8.3f}")
    lines.append(f"  {'model blocks together':<46} {ends_of(whole)[0]:>7.3f} {ends_of(whole)[1]:>8.3f}")

    points, reason = corner_sweep(run, corner)
    if points is None:
        raise RecordError(f"{corner}: no transistor sweep: {reason}")
    known = sorted(temp for temp, (transistor, _, _) in points.items() if transistor is not None)
    transistor = errors(known, [points[temp][0] for temp in known])
    model = errors(sorted(points), [points[temp][1] for temp in sorted(points)])
    missing = [temp for temp in ENDS_C if temp not in transistor or temp not in model]
    if missing:
        raise RecordError(f"{corner}: the sweep has no clock at {', '.join(f'{temp:g}' for temp in missing)} C")
    for label, values in (("model's own curve", model), ("transistors", transistor)):
        lines.append(f"  {label:<46} {values[ENDS_C[0]]:>7.3f} {values[ENDS_C[1]]:>8.3f}")
    lines.append(f"  {'transistors beyond the model blocks':<46} {transistor[ENDS_C[0]] - ends_of(whole)[0]:>7.3f}"
                 f" {transistor[ENDS_C[1]] - ends_of(whole)[1]:>8.3f}")

    period = {temp: 1 / blocks.frequency([temp], {"i_tot", "delay_fixed", "delay_law", "delay_high", "delay_low"})[0]
              for temp in (*ENDS_C[:1], eq.REFERENCE_C, ENDS_C[1])}
    ramp_only = {temp: 1 / blocks.frequency([temp], {"i_tot"})[0] for temp in period}
    lines.append("  share of the period in the loop delays at 0, 37 and 70 C: " + ", ".join(
        f"{100 * (1 - ramp_only[temp] / period[temp]):.2f} %" for temp in period))
    lines.append("  " + "; ".join(
        f"{name} " + " ".join(f"{float(blocks.curves[name](temp)) * scale:.4g}" for temp in (0.0, 37.0, 70.0))
        for name, scale in (("charge_ratio", 1), ("discharge_ratio", 1), ("charge_capacitance", 1e12),
                            ("ladder_ratio", 1), ("delay_high", 1e9), ("delay_low", 1e9)))
        + " at 0, 37 and 70 C (pF, ns)")

    lines.append(f"  R1 what-if, oscillator kept: {'law':<14} {'scale':>5} {'at_0_c':>7} {'at_70_c':>8} {'worst_c':>8}"
                 f" {'clock_pct':>9} {'pct_per_c':>9}")
    for row in what_if(blocks):
        lines.append(f"  {'':<28} {row['law']:<14} {row['scale']:>5.2f} {row['error_0']:>7.3f} {row['error_70']:>8.3f}"
                     f" {row['worst']:>8.3f} {100 * row['clock']:>9.2f} {100 * row['sensitivity']:>9.4f}")
    tc1, worst, span = best_tc1(blocks)
    lines.append(f"  R1 with no tc2 leaves the least error with tc1 {tc1 * 1e6:.0f} ppm/K, worst {worst:.3f} C; "
                 + ("no tc1 meets" if span is None else f"tc1 from {span[0] * 1e6:.0f} to {span[1] * 1e6:.0f} ppm/K meets")
                 + f" {SWEEP_LIMIT_C:g} C")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of the model_span bench")
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    failures = 0
    for corner in args.corners:
        try:
            print("\n".join(corner_lines(args.run, corner)))
        except RecordError as error:
            failures += 1
            print(f"{corner}: failed: {error}")
        print()
    if failures:
        print(f"parts: {failures} corners failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
