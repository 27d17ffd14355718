#!/usr/bin/env python3
"""Runs OpenROAD-flow-scripts on tfc_ctrl and prints its worst slacks and routing violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"slack (\w+) (setup|hold) (-?[0-9.]+(?:e[-+]?[0-9]+)?)")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def parse_slacks(text):
    """Worst setup and hold slack over both corners, from the lines of slack.tcl."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        corner, check, value = match.groups()
        value = float(value)
        # OpenSTA reports an unconstrained check as about 1e30
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} slack at {corner} is {value:g}, so nothing was timed")
        if (corner, check) in found:
            raise FlowError(f"{check} slack at {corner} printed twice")
        found[(corner, check)] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return (min(found[(corner, "setup")] for corner in CORNERS),
            min(found[(corner, "hold")] for corner in CORNERS))


def route_violations(metrics):
    """Detailed-routing DRC errors plus nets that break the antenna rule."""
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics lack a count for {key}")
        total += value
    return total


def run(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, env=environment)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-8:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log}:\n{tail}")
    return Path(log).read_text()


def flow(work, cores):
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable) or not Path(os.environ[variable]).is_dir():
            raise FlowError(f"{variable} is not set to a folder")

    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"TFC_ROOT={ROOT}",
            f"WORK_HOME={orfs}", f"NUM_CORES={cores}"]

    libraries = {}
    for corner in CORNERS:
        name = f"{corner.upper()}_LIB_FILES"
        text = run([*make, "-s", f"print-{name}"], work / f"print_{corner}.log")
        match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
        files = match.group(1).split() if match else []
        if not files or not all(Path(path).is_file() for path in files):
            raise FlowError(f"{name} names no Liberty file that exists")
        libraries[name] = " ".join(files)

    started = time.monotonic()
    run([*make, "finish"], work / "flow.log")
    minutes = (time.monotonic() - started) / 60

    results = orfs / "results" / "sky130hd" / "tfc_ctrl" / "base"
    route_log = orfs / "logs" / "sky130hd" / "tfc_ctrl" / "base" / "5_2_route.json"
    for path in (results / "6_final.odb", results / "6_final.spef", route_log):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    checks = work / "check_setup.txt"
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "tfc_ctrl.sdc"),
                       FLOW_CHECKS=str(checks), **libraries)
    text = run(["openroad", "-no_init", "-exit", "-threads", str(cores), str(FLOW / "slack.tcl")],
               work / "slack.log", environment)
    if not checks.is_file():
        raise FlowError("check_setup wrote no report")
    if checks.read_text().strip():
        raise FlowError(f"the constraints leave paths untimed, see {checks}")

    setup, hold = parse_slacks(text)
    violations = route_violations(json.loads(route_log.read_text()))
    print(f"flow run took {minutes:.1f} minutes", file=sys.stderr)
    return setup, hold, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic" / "flow"),
                        help="run folder, outside the sources")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        setup, hold, violations = flow(Path(args.work).resolve(), args.cores)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
