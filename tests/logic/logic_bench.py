#!/usr/bin/env python3
"""Runs the tfc_ctrl testbenches in Icarus and prints failures, checks and reset_unknowns."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = [ROOT / "rtl" / "tfc_ctrl.sv"]

# prefix of the bench's own lines, its source, and the figures it must print
BENCHES = {
    "logic_tb": (ROOT / "tests" / "logic" / "tfc_ctrl_tb.sv", ("checks", "failures")),
    "logic_reset": (ROOT / "tests" / "logic" / "tfc_ctrl_reset_tb.sv", ("points", "unknowns", "wrong_values")),
}

FIGURE = re.compile(r"([a-z_]+) = ([0-9]+)")


class BenchError(Exception):
    pass


def parse(text, prefix, names):
    """Figures that a bench printed as 'PREFIX name = integer', ended by 'PREFIX done'."""
    figures = {}
    done = False
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        body = line[len(prefix) + 1:].strip()
        if done:
            raise BenchError(f"{prefix}: line after the end: {line!r}")
        if body == "done":
            done = True
            continue
        match = FIGURE.fullmatch(body)
        if not match:
            raise BenchError(f"{prefix}: unreadable line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{prefix}: {name} printed twice")
        figures[name] = int(value)
    if not done:
        raise BenchError(f"{prefix}: the simulation did not reach its end")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{prefix}: missing {', '.join(missing)}")
    return figures


def combine(bench, reset):
    """The three figures of the logic bench from the two testbenches."""
    return {
        "failures": bench["failures"] + reset["wrong_values"],
        "checks": bench["checks"],
        "reset_unknowns": reset["unknowns"],
    }


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, log {log}:\n{tail}")
    return text


def simulate(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    for prefix, (source, names) in BENCHES.items():
        image = work / f"{prefix}.vvp"
        if image.exists():
            image.unlink()
        run(["iverilog", "-g2012", "-o", str(image), *map(str, DESIGN), str(source)], work / f"{prefix}_compile.log")
        text = run(["vvp", "-n", str(image)], work / f"{prefix}.log")
        figures[prefix] = parse(text, prefix, names)
    return combine(figures["logic_tb"], figures["logic_reset"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic" / "bench"),
                        help="folder for the compiled images and logs")
    parser.add_argument("--parse", nargs=2, metavar=("BENCH_LOG", "RESET_LOG"),
                        help="read two finished logs instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.parse:
            bench = parse(Path(args.parse[0]).read_text(), "logic_tb", BENCHES["logic_tb"][1])
            reset = parse(Path(args.parse[1]).read_text(), "logic_reset", BENCHES["logic_reset"][1])
            figures = combine(bench, reset)
        else:
            figures = simulate(Path(args.work))
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
