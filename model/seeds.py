"""Table of the model over mismatch seeds: each seed's figures, the worst seed, and every seed's
trimmed error against temperature."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .records import RecordError, last_words, read_figures, read_rows

SAMPLE = re.compile(r"^(?P<where>.+)_sample_(?P<number>\d+)$")
FIGURES = ("inaccuracy_c", "systematic_c", "calibration_c_rms", "calibration_0c_c", "calibration_70c_c",
           "noise_estimate_c_rms", "counts_per_c", "vref_c_per_mv")
ERROR_STEP = 25


def samples(run, bench="model"):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run folder")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            found[int(match["number"])] = path
    if not found:
        raise RecordError(f"{folder}: no mismatch samples")
    return dict(sorted(found.items()))


def worst_seed(values):
    """The seed whose value is the greatest."""
    if not values:
        raise RecordError("no seed to choose from")
    return max(values, key=lambda seed: values[seed])


def report(run):
    """Lines of the table, and the number of failed seeds."""
    lines = ["seed " + " ".join(f"{name:>20}" for name in FIGURES)]
    figures, errors, failed = {}, {}, 0
    grid = None
    for seed, folder in samples(run).items():
        values = read_figures(folder / "command.log")
        missing = [name for name in FIGURES if name not in values]
        if missing:
            failed += 1
            lines.append(f"{seed:4d} failed: {last_words(folder / 'command.log')}")
            continue
        figures[seed] = values
        data = read_rows(folder / "trim_errors.txt", 3)
        if grid is None:
            grid = data[:, 0]
        elif data.shape[0] != len(grid) or np.any(data[:, 0] != grid):
            raise RecordError(f"{folder}: its error grid differs from the first seed's")
        errors[seed] = data[:, 1]
        lines.append(f"{seed:4d} " + " ".join(f"{values[name]:20.6g}" for name in FIGURES))
    if figures:
        for label, function in (("least", np.min), ("greatest", np.max), ("mean", np.mean), ("std", lambda values: np.std(values, ddof=1) if len(values) > 1 else 0.0)):
            row = [function([figures[seed][name] for seed in figures]) for name in FIGURES]
            lines.append(f"{label:>8} " + " ".join(f"{value:20.6g}" for value in row))
        seed = worst_seed({seed: figures[seed]["inaccuracy_c"] for seed in figures})
        lines.append(f"worst seed {seed}: inaccuracy_c {figures[seed]['inaccuracy_c']:.6g}")
        lines.append("")
        lines.append("## trimmed error in C against temperature, a column for each seed, every count at its own window phase;")
        lines.append("## inaccuracy_c adds to it the frozen calibration error at 3 sigma, which the model does not draw")
        seeds = list(errors)
        lines.append("temp_c " + " ".join(f"{seed:>9d}" for seed in seeds))
        for index in range(0, len(grid), ERROR_STEP):
            lines.append(f"{grid[index]:6.2f} " + " ".join(f"{errors[seed][index]:9.5f}" for seed in seeds))
    return lines, failed


def read_errors(path):
    """Temperatures and {seed: trimmed errors} from a recorded table."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    starts = [number for number, line in enumerate(lines) if line.startswith("temp_c ")]
    if len(starts) != 1:
        raise RecordError(f"{path}: no error table")
    try:
        seeds = [int(field) for field in lines[starts[0]].split()[1:]]
        rows = [[float(field) for field in line.split()] for line in lines[starts[0] + 1:] if line.strip()]
    except ValueError:
        raise RecordError(f"{path}: garbled error table") from None
    if not rows or any(len(row) != len(seeds) + 1 for row in rows):
        raise RecordError(f"{path}: garbled error table")
    data = np.array(rows)
    return data[:, 0], {seed: data[:, k + 1] for k, seed in enumerate(seeds)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of signoff sim ... model --samples N")
    args = parser.parse_args(argv)
    try:
        lines, failed = report(args.run)
    except RecordError as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if failed:
        print(f"seeds: {failed} seeds failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
