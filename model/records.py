"""Strict readers of the records that the model's block simulations write."""

import re

import numpy as np

FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|singular matrix|no convergence|"
                     r"too many iterations|simulation interrupted", re.IGNORECASE)


class RecordError(Exception):
    pass


def check_log(path):
    """A simulation log that names an error or an aborted analysis voids the run."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.search(line):
            raise RecordError(f"{path}:{number}: {line.strip()}")


def read_rows(path, width, rows=None):
    """A table of exactly width numbers a row, and of exactly rows rows when given. Lines that
    start with # are comments."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise RecordError(f"{path}: empty")
    table = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: expected {width} numbers, got {line!r}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line!r}") from None
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    if rows is not None and len(data) != rows:
        raise RecordError(f"{path}: {len(data)} rows, expected {rows}")
    return data


def read_named(path, names):
    """Lines of 'name value' for each of the names, every one present once."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in names or fields[0] in found:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise RecordError(f"{path}: a value is not finite")
    return found


def match_column(path, column, expected, tolerance=1e-6):
    """The record's rows must be the cases that were asked for, in order."""
    column = np.asarray(column, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if column.shape != expected.shape or np.any(np.abs(column - expected) > tolerance * np.maximum(1, np.abs(expected))):
        raise RecordError(f"{path}: its cases {column.tolist()} are not the ones asked for, {expected.tolist()}")


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every 'name = number' line of a bench's log."""
    try:
        lines = open(path, errors="replace").read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: not a number: {line.strip()!r}") from None
    return figures


def last_words(path, count=1):
    """The last lines of a log, to name a failure, or why there are none."""
    try:
        lines = [line.strip() for line in open(path, errors="replace").read().splitlines() if line.strip()]
    except OSError:
        return f"no {path.name}"
    return " / ".join(lines[-count:]) if lines else f"{path.name} is empty"
