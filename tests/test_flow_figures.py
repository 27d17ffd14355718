import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def slacks(name):
    return run_flow.parse_slacks((CASES / name).read_text())


def test_worst_slacks():
    assert slacks("flow_slack_good.txt") == pytest.approx((274.38273585384314, 0.09893020016544544))


def test_worst_slacks_other_order():
    assert slacks("flow_slack_swapped.txt") == pytest.approx((281.25, -0.012))


@pytest.mark.parametrize("name", ["flow_slack_missing.txt", "flow_slack_garbled.txt",
                                  "flow_slack_unconstrained.txt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(run_flow.FlowError):
        slacks(name)


def test_route_violations_add_up():
    assert run_flow.route_violations(json.loads((CASES / "flow_route_good.json").read_text())) == 5


def test_route_metrics_without_count_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(json.loads((CASES / "flow_route_missing.json").read_text()))
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations({"detailedroute__route__drc_errors": "0",
                                   "detailedroute__antenna__violating__nets": 0})


def script(tmp_path, tools):
    """Runs the flow script with only the given stand-in tools on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, body in tools.items():
        (folder / name).write_text("#!/bin/sh\n" + body)
        (folder / name).chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}:/usr/bin:/bin", FLOW_HOME=str(tmp_path),
                       PDK_ROOT=str(tmp_path))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout, result.stderr


def test_missing_openroad_fails(tmp_path):
    status, stdout, stderr = script(tmp_path, {"make": "exit 0\n", "yosys": "exit 0\n"})
    assert status != 0 and stdout == ""
    assert "openroad is not installed" in stderr


def test_failed_step_fails(tmp_path):
    library = tmp_path / "cells.lib"
    library.write_text("library (cells) { }\n")
    make = ("case \"$*\" in\n"
            f"  *print-SLOW*) echo 'SLOW_LIB_FILES: {library}' ;;\n"
            f"  *print-FAST*) echo 'FAST_LIB_FILES: {library}' ;;\n"
            "  *finish*) echo 'detail route failed'; exit 2 ;;\n"
            "esac\n")
    status, stdout, stderr = script(tmp_path, {"make": make, "yosys": "exit 0\n", "openroad": "exit 0\n"})
    assert status != 0 and stdout == ""
    assert "make exited with 2" in stderr


def test_missing_report_fails(tmp_path):
    library = tmp_path / "cells.lib"
    library.write_text("library (cells) { }\n")
    make = ("case \"$*\" in\n"
            f"  *print-SLOW*) echo 'SLOW_LIB_FILES: {library}' ;;\n"
            f"  *print-FAST*) echo 'FAST_LIB_FILES: {library}' ;;\n"
            "esac\n")
    status, stdout, stderr = script(tmp_path, {"make": make, "yosys": "exit 0\n", "openroad": "exit 0\n"})
    assert status != 0 and stdout == ""
    assert "the flow left no" in stderr
