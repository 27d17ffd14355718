"""Table of the figures of every mismatch sample of a signoff sim run, with least, greatest and spread."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<where>.+)_sample_(?P<number>\d+)$")


class SampleError(Exception):
    pass


def figures_of(folder):
    """Every 'name = number' line that the deck or its post script printed in one run folder."""
    found = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).exists()]
    if not logs:
        raise SampleError(f"{folder}: no run.log or post.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SampleError(f"{log}: not a number: {line.strip()!r}") from None
    return found


def collect(run, bench, figures):
    """Figures of each sample of a bench, as {where: {sample number: {figure: value}}}."""
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise SampleError(f"{bench_folder}: no such run folder")
    table = {}
    for folder in sorted(bench_folder.iterdir()):
        match = SAMPLE.match(folder.name)
        if not match:
            continue
        values = figures_of(folder)
        missing = [name for name in figures if name not in values]
        if missing:
            raise SampleError(f"{folder}: no figure {', '.join(missing)}")
        table.setdefault(match["where"], {})[int(match["number"])] = {name: values[name] for name in figures}
    if not table:
        raise SampleError(f"{bench_folder}: no mismatch samples")
    return table


def summary(values):
    values = np.asarray(values, dtype=float)
    return values.min(), values.max(), values.mean(), values.std(ddof=1) if len(values) > 1 else 0.0


def report(run, bench, figures):
    lines = []
    for where, samples in collect(run, bench, figures).items():
        numbers = sorted(samples)
        lines.append(f"{bench} {where}, {len(numbers)} samples")
        lines.append("sample " + " ".join(f"{name:>16}" for name in figures))
        for number in numbers:
            lines.append(f"{number:6d} " + " ".join(f"{samples[number][name]:16.6g}" for name in figures))
        for label, column in zip(("least", "greatest", "mean", "std"), range(4)):
            row = [summary([samples[n][name] for n in numbers])[column] for name in figures]
            lines.append(f"{label:>6} " + " ".join(f"{value:16.6g}" for value in row))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of a signoff sim run with --samples")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    args = parser.parse_args(argv)
    try:
        print(report(args.run, args.bench, args.figures))
    except SampleError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
