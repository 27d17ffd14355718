"""Table of the transistor clock against temperature at each corner, beside the model's curve,
with the reading error that each leaves after the two-point fit."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import equations as eq
from .records import RecordError, last_words

# systematic error after the fit over 0 to 70 C that the design aims at with curv low
SWEEP_LIMIT_C = 0.3


def corner_sweep(run, corner, bench="model_span"):
    """{temperature: (transistor MHz or None, model MHz, reason)} of one corner's run, or the reason that there is none."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run folder")
    candidates = sorted(folder.glob(corner)) + sorted(folder.glob(f"{corner}_temp_*"))
    if not candidates:
        return None, "no run"
    path = candidates[0] / "sweep.txt"
    if not path.exists():
        return None, last_words(candidates[0] / "command.log")
    points = {}
    for number, line in enumerate(open(path).read().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        text, _, reason = line.partition("#")
        fields = text.split()
        try:
            if len(fields) != 3:
                raise ValueError
            temp, model = float(fields[0]), float(fields[2])
            transistor = None if fields[1] == "failed" else float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled line {line!r}") from None
        points[temp] = (transistor, model, reason.strip())
    return points, ""


def errors_after_fit(temps, mhz, calibration=eq.CALIBRATION_C):
    """Reading minus true temperature at each point of one record, after the two-point fit
    through its own points at the calibration temperatures."""
    temps = np.asarray(temps, dtype=float)
    mhz = np.asarray(mhz, dtype=float)
    if temps.shape != mhz.shape or temps.size == 0:
        raise RecordError("a record needs one clock for each temperature")
    if not np.all(np.isfinite(temps)) or not np.all(np.isfinite(mhz)) or np.any(mhz <= 0):
        raise RecordError("a clock of the record is missing, not finite or not positive")
    points = []
    for temp in calibration:
        chosen = np.nonzero(np.abs(temps - temp) < 1e-9)[0]
        if len(chosen) != 1:
            raise RecordError(f"the record has {len(chosen)} points at {temp:g} C, where the fit needs one")
        points.append(mhz[chosen[0]])
    try:
        offset, slope = eq.two_point_fit(*points, temps=calibration)
    except ValueError as error:
        raise RecordError(str(error)) from None
    return offset + slope * mhz - temps


def corner_errors(points, temps):
    """Errors after the fit of the transistors and of the model at each temperature of one corner,
    None where a column cannot be fitted, with the reason."""
    result = {}
    for column, name in ((0, "transistors"), (1, "model")):
        known = [temp for temp in temps if float(temp) in points and points[float(temp)][column] is not None]
        values = [points[float(temp)][column] for temp in known]
        try:
            errors = errors_after_fit(known, values)
            result[name] = (dict(zip((float(temp) for temp in known), errors)), "")
        except RecordError as error:
            result[name] = (None, f"{name}: {error}")
    return result


def table(run, corners, temps):
    """Lines of the table, the summary lines of the error after the fit, and the number of failed
    points and missed corners."""
    lines = [f"{'corner':<15} {'temp_c':>6} {'transistor_mhz':>14} {'model_mhz':>10} {'model_minus_transistor_pct':>27}"
             f" {'transistor_error_c':>18} {'model_error_c':>13}"]
    summary = [f"# error after the fit at {eq.CALIBRATION_C[0]:g} and {eq.CALIBRATION_C[1]:g} C over "
               f"{min(temps):g} to {max(temps):g} C, aim {SWEEP_LIMIT_C:g} C at every corner",
               f"{'corner':<15} {'source':<12} {'worst_c':>8} {'at_c':>5} {'at_0_c':>7} {'at_70_c':>8}  verdict"]
    failures = 0
    for corner in corners:
        points, reason = corner_sweep(run, corner)
        errors = corner_errors(points, temps) if points is not None else {
            "transistors": (None, reason), "model": (None, reason)}
        for temp in temps:
            if points is None:
                transistor, model, why = None, None, reason
            elif float(temp) not in points:
                transistor, model, why = None, None, "not in the sweep"
            else:
                transistor, model, why = points[float(temp)]
            if transistor is None:
                failures += 1
            transistor_text = "failed" if transistor is None else f"{transistor:.5f}"
            model_text = "failed" if model is None else f"{model:.5f}"
            difference = "-" if transistor is None or model is None else f"{100 * (model / transistor - 1):.3f}"
            error_texts = []
            for name in ("transistors", "model"):
                values = errors[name][0]
                error_texts.append("-" if values is None or float(temp) not in values else f"{values[float(temp)]:.3f}")
            line = (f"{corner:<15} {temp:>6g} {transistor_text:>14} {model_text:>10} {difference:>27}"
                    f" {error_texts[0]:>18} {error_texts[1]:>13}")
            if why:
                line += f"  # {why}"
            lines.append(line)
        for name in ("transistors", "model"):
            values, why = errors[name]
            if values is None:
                failures += 1
                summary.append(f"{corner:<15} {name:<12} {'-':>8} {'-':>5} {'-':>7} {'-':>8}  failed: {why}")
                continue
            at = max(values, key=lambda temp: abs(values[temp]))
            ends = [f"{values[temp]:.3f}" if temp in values else "-" for temp in (0.0, 70.0)]
            verdict = "met" if abs(values[at]) <= SWEEP_LIMIT_C else "missed"
            if verdict == "missed" or "-" in ends:
                failures += 1
            if "-" in ends:
                verdict += ", an end of the range is missing"
            summary.append(f"{corner:<15} {name:<12} {values[at]:>8.3f} {at:>5g} {ends[0]:>7} {ends[1]:>8}  {verdict}")
    return lines, summary, failures


def read_table(path):
    """{corner: (temperatures, transistor MHz, model MHz)} of a recorded table; failed points are left out."""
    result = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    header = [number for number, line in enumerate(lines) if line.split()[:2] == ["corner", "temp_c"]]
    if len(header) != 1:
        raise RecordError(f"{path}: no table header")
    for line in lines[header[0] + 1:]:
        fields = line.split("#")[0].split()
        if not fields:
            if line.strip():
                continue
            break
        if len(fields) != 7:
            raise RecordError(f"{path}: garbled row {line!r}")
        try:
            temp, transistor, model = float(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            continue
        rows = result.setdefault(fields[0], ([], [], []))
        for column, value in zip(rows, (temp, transistor, model)):
            column.append(value)
    if not result:
        raise RecordError(f"{path}: no complete row")
    return {corner: tuple(np.array(column) for column in rows) for corner, rows in result.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of the model_span bench")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--temps", nargs="+", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        lines, summary, failures = table(args.run, args.corners, args.temps)
    except RecordError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print()
    print("\n".join(summary))
    if failures:
        print(f"sweep: {failures} points or corners failed or missed the aim", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
