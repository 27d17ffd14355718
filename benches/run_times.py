"""Wall time of every run of a signoff run folder, deck or command, from its command line to the end of its log."""

import argparse
import os
import sys
from collections import defaultdict


class RunTimeError(Exception):
    pass


def run_times(folder):
    """(bench, run, seconds) for every run under folder/spec whose simulation finished."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise RunTimeError(f"{folder}: no spec folder, so no run is recorded there")
    found = []
    for bench in sorted(os.listdir(spec)):
        bench_path = os.path.join(spec, bench)
        if not os.path.isdir(bench_path):
            continue
        for run in sorted(os.listdir(bench_path)):
            folder = os.path.join(bench_path, run)
            kind = next((name for name in ("run", "command")
                         if os.path.isfile(os.path.join(folder, f"{name}.log.cmd"))), None)
            if kind is None:
                continue
            log = os.path.join(folder, f"{kind}.log")
            if not os.path.isfile(log):
                raise RunTimeError(f"{bench}/{run}: the {kind} has no log, so it did not finish")
            seconds = os.path.getmtime(log) - os.path.getmtime(log + ".cmd")
            if seconds < 0:
                raise RunTimeError(f"{bench}/{run}: the log is older than its command line")
            found.append((bench, run, seconds))
    if not found:
        raise RunTimeError(f"{folder}: no finished simulation")
    return found


def table(found):
    """One line per bench: runs, total and longest seconds, longest first."""
    benches = defaultdict(list)
    for bench, _, seconds in found:
        benches[bench].append(seconds)
    rows = sorted(benches.items(), key=lambda item: -max(item[1]))
    lines = [f"{'bench':<14} {'runs':>5} {'total s':>9} {'longest s':>10}"]
    for bench, times in rows:
        lines.append(f"{bench:<14} {len(times):>5} {sum(times):>9.0f} {max(times):>10.0f}")
    lines.append(f"{'all':<14} {len(found):>5} {sum(t for _, _, t in found):>9.0f} "
                 f"{max(t for _, _, t in found):>10.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run folder, for example build/signoff/tfc")
    args = parser.parse_args(argv)
    try:
        print(table(run_times(args.folder)))
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
