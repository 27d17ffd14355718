"""Table of figures against each trim code, from the log of a signoff sim run that swept the bits of one trim."""

import argparse
import re
import sys

BIT = re.compile(r"^r(?P<trim>[12])_bit(?P<bit>[0-3])$")
FIGURES = re.compile(r"^\w+=\S+(, \w+=\S+)*$")


class TableError(Exception):
    pass


def parse(lines, benches):
    """{(bench, trim, code): figures or the failure} for the log lines of the named benches."""
    results = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in benches:
            continue
        head, colon, result = line.partition(": ")
        conditions = head.split()[2:]
        if not colon or not conditions:
            raise TableError(f"line {number}: no conditions and result in {line!r}")
        bits, trims = {}, set()
        for condition in conditions:
            name, equals, value = condition.partition("=")
            match = BIT.match(name)
            if not equals:
                raise TableError(f"line {number}: {condition!r} is not NAME=VALUE")
            if not match:
                continue
            if value not in ("0", "1", "0.0", "1.0"):
                raise TableError(f"line {number}: {condition!r} is not a bit")
            trims.add(match["trim"])
            bits[int(match["bit"])] = int(float(value))
        if len(trims) != 1 or sorted(bits) != [0, 1, 2, 3]:
            raise TableError(f"line {number}: the four bits of one trim are not all set in {head!r}")
        code = sum(value << bit for bit, value in bits.items())
        key = (words[0], f"trim_r{trims.pop()}", code)
        if key in results:
            raise TableError(f"line {number}: {key[1]} code {code} of {words[0]} appears twice")
        if FIGURES.match(result):
            results[key] = dict(pair.split("=") for pair in result.split(", "))
        else:
            results[key] = result.strip()
    return results


def table(results, columns):
    """Lines of the table, one a code for each trim found, and whether every cell holds a figure."""
    benches = [column.split(".")[0] for column in columns]
    complete, lines = True, []
    for trim in sorted({trim for _, trim, _ in results}):
        other = "trim_r2" if trim == "trim_r1" else "trim_r1"
        lines += [f"{trim}, {other} = 8", "code " + " ".join(f"{column:>24}" for column in columns)]
        misses = []
        for code in range(16):
            cells = []
            for bench, column in zip(benches, columns):
                found = results.get((bench, trim, code))
                figure = column.split(".", 1)[1]
                if isinstance(found, dict) and re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?", found.get(figure, "")):
                    cells.append(found[figure])
                else:
                    complete = False
                    cells.append("failed" if found else "missing")
                    misses.append(f"  {trim} = {code}, {bench}: {found or 'not run'}")
            lines.append(f"{code:4d} " + " ".join(f"{cell:>24}" for cell in cells))
        lines += misses + [""]
    return lines, complete


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="+", help="output of signoff sim with --at over the four bits of a trim")
    parser.add_argument("--column", action="append", required=True, metavar="BENCH.FIGURE")
    args = parser.parse_args(argv)
    if any("." not in column for column in args.column):
        parser.error("a column is BENCH.FIGURE")
    try:
        lines = []
        for path in args.log:
            try:
                with open(path) as handle:
                    lines += handle.read().splitlines()
            except OSError as error:
                raise TableError(f"cannot read {path}: {error.strerror}") from None
        results = parse(lines, {column.split(".")[0] for column in args.column})
        if not results:
            raise TableError("no run of those benches in the log")
    except TableError as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1
    rows, complete = table(results, args.column)
    print("\n".join(rows))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
