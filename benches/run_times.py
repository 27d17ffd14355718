"""Wall time of every run of a signoff run folder, deck or command: from the birth of its log, which
the run creates when it starts, to the log's last change. A run's command line is written when the
whole run is laid out, so the time from it to the log's birth is time spent waiting for a core."""

import argparse
import os
import subprocess
import sys
from collections import defaultdict


class RunTimeError(Exception):
    pass


def birth_time(path):
    """When path was created, from the file system (GNU stat %W); an unknown birth fails."""
    try:
        result = subprocess.run(["stat", "-c", "%.3W", str(path)], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunTimeError(f"{path}: stat could not read its birth time: {error}") from None
    text = result.stdout.strip()
    try:
        value = float(text)
    except ValueError:
        raise RunTimeError(f"{path}: stat gave {text!r} for its birth time") from None
    if value <= 0:
        raise RunTimeError(f"{path}: the file system records no birth time, so the run's start is unknown")
    return value


def runs(folder):
    """(bench, run, laid_out, started, ended) for every run under folder/spec, in seconds since the epoch."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise RunTimeError(f"{folder}: no spec folder, so no run is recorded there")
    found = []
    for bench in sorted(os.listdir(spec)):
        bench_path = os.path.join(spec, bench)
        if not os.path.isdir(bench_path):
            continue
        for run in sorted(os.listdir(bench_path)):
            run_folder = os.path.join(bench_path, run)
            kind = next((name for name in ("run", "command")
                         if os.path.isfile(os.path.join(run_folder, f"{name}.log.cmd"))), None)
            if kind is None:
                continue
            log = os.path.join(run_folder, f"{kind}.log")
            if not os.path.isfile(log):
                raise RunTimeError(f"{bench}/{run}: the {kind} has no log, so it did not finish")
            laid_out = os.path.getmtime(log + ".cmd")
            started = birth_time(log)
            ended = os.path.getmtime(log)
            if ended < started:
                raise RunTimeError(f"{bench}/{run}: the log changed last before it was created")
            if started < laid_out - 1.0:
                raise RunTimeError(f"{bench}/{run}: the log was created before its command line was written")
            found.append((bench, run, laid_out, started, ended))
    if not found:
        raise RunTimeError(f"{folder}: no finished simulation")
    return found


def run_times(folder):
    """(bench, run, seconds) for every run under folder/spec whose simulation finished."""
    return [(bench, run, ended - started) for bench, run, _, started, ended in runs(folder)]


def schedule(found):
    """One line per run in the order that they started: start and end after the first start, and seconds."""
    origin = min(started for _, _, _, started, _ in found)
    lines = [f"{'bench':<14} {'run':<28} {'start s':>8} {'end s':>8} {'seconds':>8}"]
    for bench, run, _, started, ended in sorted(found, key=lambda item: item[3]):
        lines.append(f"{bench:<14} {run:<28} {started - origin:>8.0f} {ended - origin:>8.0f} {ended - started:>8.0f}")
    return "\n".join(lines)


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
    parser.add_argument("--schedule", action="store_true", help="also list every run in the order that they started")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
        print(table([(bench, run, ended - started) for bench, run, _, started, ended in found]))
        if args.schedule:
            print()
            print(schedule(found))
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
