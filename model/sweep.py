"""Table of the transistor clock against temperature at each corner, beside the model's curve."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .records import RecordError, last_words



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


def table(run, corners, temps):
    """Lines of the table and the number of failed points."""
    lines = [f"{'corner':<15} {'temp_c':>6} {'transistor_mhz':>14} {'model_mhz':>10} {'model_minus_transistor_pct':>27}"]
    failures = 0
    for corner in corners:
        points, reason = corner_sweep(run, corner)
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
            line = f"{corner:<15} {temp:>6g} {transistor_text:>14} {model_text:>10} {difference:>27}"
            if why:
                line += f"  # {why}"
            lines.append(line)
    return lines, failures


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
        if len(fields) != 5:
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
        lines, failures = table(args.run, args.corners, args.temps)
    except RecordError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if failures:
        print(f"sweep: {failures} points failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
