import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "logic" / "logic_bench.py"
CASES = ROOT / "tests" / "cases"


def run(*argv, path=None, work=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if path is not None:
        environment["PATH"] = path
    command = [sys.executable, str(SCRIPT), *map(str, argv)]
    if work is not None:
        command += ["--work", str(work)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def fake_tools(folder, iverilog_status=0, vvp_status=0, bench_text="", reset_text=""):
    """iverilog and vvp stand-ins that print the given logs for the two testbenches."""
    folder.mkdir()
    (folder / "bench.txt").write_text(bench_text)
    (folder / "reset.txt").write_text(reset_text)
    (folder / "iverilog").write_text(
        "#!/bin/sh\n"
        "while [ \"$1\" != -o ]; do shift; done\n"
        f"touch \"$2\"\nexit {iverilog_status}\n")
    (folder / "vvp").write_text(
        "#!/bin/sh\n"
        "case \"$2\" in\n"
        f"  *logic_tb.vvp) cat {folder}/bench.txt ;;\n"
        f"  *) cat {folder}/reset.txt ;;\n"
        "esac\n"
        f"exit {vvp_status}\n")
    for tool in ("iverilog", "vvp"):
        (folder / tool).chmod(0o755)
    return f"{folder}:/usr/bin:/bin"


def test_known_logs():
    status, stdout, _ = run("--parse", CASES / "logic_bench_good.txt", CASES / "logic_reset_good.txt")
    assert status == 0
    assert figures(stdout) == {"failures": 7, "checks": 1241, "reset_unknowns": 2}


def test_missing_line_fails():
    status, stdout, stderr = run("--parse", CASES / "logic_bench_missing.txt", CASES / "logic_reset_good.txt")
    assert status != 0 and stdout == ""
    assert "missing failures" in stderr


def test_garbled_line_fails():
    status, stdout, stderr = run("--parse", CASES / "logic_bench_garbled.txt", CASES / "logic_reset_good.txt")
    assert status != 0 and stdout == ""
    assert "unreadable" in stderr


def test_unfinished_run_fails():
    status, stdout, _ = run("--parse", CASES / "logic_bench_unfinished.txt", CASES / "logic_reset_good.txt")
    assert status != 0 and stdout == ""


def test_reset_log_without_end_fails(tmp_path):
    cut = tmp_path / "reset.txt"
    cut.write_text("".join(line for line in (CASES / "logic_reset_good.txt").read_text().splitlines(True)
                           if "done" not in line))
    status, stdout, _ = run("--parse", CASES / "logic_bench_good.txt", cut)
    assert status != 0 and stdout == ""


def test_missing_iverilog_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    status, stdout, stderr = run(path=str(empty), work=tmp_path / "work")
    assert status != 0 and stdout == ""
    assert "iverilog is not installed" in stderr


def test_compile_failure_fails(tmp_path):
    good = (CASES / "logic_bench_good.txt").read_text()
    path = fake_tools(tmp_path / "bin", iverilog_status=2, bench_text=good,
                      reset_text=(CASES / "logic_reset_good.txt").read_text())
    status, stdout, _ = run(path=path, work=tmp_path / "work")
    assert status != 0 and stdout == ""


def test_simulation_crash_fails(tmp_path):
    path = fake_tools(tmp_path / "bin", vvp_status=1, bench_text=(CASES / "logic_bench_good.txt").read_text(),
                      reset_text=(CASES / "logic_reset_good.txt").read_text())
    status, stdout, _ = run(path=path, work=tmp_path / "work")
    assert status != 0 and stdout == ""


def test_simulated_logs_are_read(tmp_path):
    path = fake_tools(tmp_path / "bin", bench_text=(CASES / "logic_bench_good.txt").read_text(),
                      reset_text=(CASES / "logic_reset_good.txt").read_text())
    status, stdout, _ = run(path=path, work=tmp_path / "work")
    assert status == 0
    assert figures(stdout) == {"failures": 7, "checks": 1241, "reset_unknowns": 2}


def test_garbled_simulation_fails(tmp_path):
    path = fake_tools(tmp_path / "bin", bench_text=(CASES / "logic_bench_garbled.txt").read_text(),
                      reset_text=(CASES / "logic_reset_good.txt").read_text())
    status, stdout, _ = run(path=path, work=tmp_path / "work")
    assert status != 0 and stdout == ""
