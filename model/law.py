"""Temperature laws of R1 and R2 and the curvature of I_tot, from operating points of the core."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import equations as eq
from .records import RecordError, read_rows
from .sweep import errors_after_fit

COLUMNS = ("temp", "r1", "r2", "i_p", "i_c", "i_tot", "offset1")


def read_law(path):
    data = read_rows(path, len(COLUMNS))
    if len(np.unique(data[:, 0])) != len(data) or len(data) < 3:
        raise RecordError(f"{path}: needs three or more distinct temperatures")
    if np.any(data[:, 1:6] <= 0):
        raise RecordError(f"{path}: a resistance or a core current is not positive")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def corner_law(law):
    """R1 and R2 (ohm, tc1, tc2 at 37 C), K, and I_tot at 37 C with its relative slope, relative
    curvature and error after the two-point fit at 0 and 70 C, as if the clock were I_tot alone."""
    temps = law["temp"]
    r1 = eq.fit_resistor(temps, law["r1"])
    r2 = eq.fit_resistor(temps, law["r2"])
    value, slope, curvature = eq.fit_quadratic(temps, law["i_tot"])
    errors = dict(zip(temps, errors_after_fit(temps, law["i_tot"])))
    ends = [errors.get(temp, np.nan) for temp in (0.0, 70.0)]
    return {"r1": r1, "r2": r2, "k": 1 + r2[0] / r1[0], "i_tot": value, "slope": slope / value,
            "curvature": curvature / value, "error_0": ends[0], "error_70": ends[1]}


def table(run, corners, bench="resistor_law"):
    lines = [f"{'corner':<15} {'r1_kohm':>8} {'r1_tc1_ppm':>10} {'r1_tc2_ppm':>10} {'r2_kohm':>8} {'r2_tc1_ppm':>10} "
             f"{'r2_tc2_ppm':>10} {'k':>6} {'i_tot_ua':>8} {'i_tot_pct_per_c':>15} {'i_tot_curv_ppm':>14} "
             f"{'i_tot_error_0c':>14} {'i_tot_error_70c':>15}"]
    failures = 0
    for corner in corners:
        path = Path(run) / "spec" / bench / corner / "law.txt"
        try:
            law = corner_law(read_law(path))
        except RecordError as error:
            failures += 1
            lines.append(f"{corner:<15} failed: {error}")
            continue
        r1, r2 = law["r1"], law["r2"]
        lines.append(f"{corner:<15} {r1[0] / 1e3:>8.3f} {r1[1] * 1e6:>10.1f} {r1[2] * 1e6:>10.3f} {r2[0] / 1e3:>8.2f} "
                     f"{r2[1] * 1e6:>10.1f} {r2[2] * 1e6:>10.3f} {law['k']:>6.2f} {law['i_tot'] * 1e6:>8.4f} "
                     f"{law['slope'] * 100:>15.4f} {law['curvature'] * 1e6:>14.3f} {law['error_0']:>14.3f} "
                     f"{law['error_70']:>15.3f}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of the resistor_law bench")
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    lines, failures = table(args.run, args.corners)
    print("\n".join(lines))
    if failures:
        print(f"law: {failures} corners failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
