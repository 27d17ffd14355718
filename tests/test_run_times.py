import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import run_times  # noqa: E402

# a run's command line is written at 1000 s; its log is born when the run starts
LAID_OUT = 1000


@pytest.fixture
def births(monkeypatch):
    """Birth times set by the test, as the file system would give them."""
    table = {}
    monkeypatch.setattr(run_times, "birth_time", lambda path: table[str(path)])
    return table


def make_run(root, births, bench, run, seconds, waited=0, log=True, kind="run"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    command = folder / f"{kind}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (LAID_OUT, LAID_OUT))
    if log:
        record = folder / f"{kind}.log"
        record.write_text("log\n")
        births[str(record)] = LAID_OUT + waited
        os.utime(record, (LAID_OUT + waited + seconds, LAID_OUT + waited + seconds))


def test_known_times(tmp_path, births):
    make_run(tmp_path, births, "system", "tt", 300)
    make_run(tmp_path, births, "system", "slow_cold", 420)
    make_run(tmp_path, births, "oscillator", "tt", 60, kind="command")
    found = run_times.run_times(tmp_path)
    assert sorted(found) == [("oscillator", "tt", 60), ("system", "slow_cold", 420), ("system", "tt", 300)]
    lines = run_times.table(found).splitlines()
    assert lines[1].split() == ["system", "2", "720", "420"]
    assert lines[2].split() == ["oscillator", "1", "60", "60"]
    assert lines[-1].split() == ["all", "3", "780", "420"]


def test_time_waiting_for_a_core_is_left_out(tmp_path, births):
    # laid out at 1000 s, started at 1500 s, ended at 1600 s: a run of 100 s, not 600 s
    make_run(tmp_path, births, "startup", "tt", 100, waited=500)
    assert run_times.run_times(tmp_path) == [("startup", "tt", 100)]


def test_schedule_in_order_of_start(tmp_path, births):
    make_run(tmp_path, births, "model", "tt", 50, waited=200)
    make_run(tmp_path, births, "startup", "tt", 300, waited=0)
    lines = run_times.schedule(run_times.runs(tmp_path)).splitlines()
    assert lines[1].split() == ["startup", "tt", "0", "300", "300"]
    assert lines[2].split() == ["model", "tt", "200", "250", "50"]


@pytest.mark.parametrize("first, second", [(100, 900), (900, 100)])
def test_longest_in_either_order(tmp_path, births, first, second):
    make_run(tmp_path, births, "wakeup", "a", first)
    make_run(tmp_path, births, "wakeup", "b", second)
    assert run_times.table(run_times.run_times(tmp_path)).splitlines()[1].split()[3] == "900"


def test_real_file_birth(tmp_path):
    folder = tmp_path / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    time.sleep(0.6)
    log = folder / "run.log"
    log.write_text("start\n")
    time.sleep(0.4)
    with open(log, "a") as handle:
        handle.write("end\n")
    (_, _, seconds), = run_times.run_times(tmp_path)
    assert 0.3 < seconds < 0.55


@pytest.mark.parametrize("printed", ["0\n", "?\n", "\n"])
def test_unknown_or_garbled_birth_fails(tmp_path, monkeypatch, printed):
    class Result:
        stdout = printed
    monkeypatch.setattr(run_times.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(run_times.RunTimeError):
        run_times.birth_time(tmp_path)


def test_unfinished_run_fails(tmp_path, births):
    make_run(tmp_path, births, "startup", "tt", 10, log=False)
    with pytest.raises(run_times.RunTimeError):
        run_times.run_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert run_times.main([str(tmp_path / "nothing")]) == 1


def test_log_ending_before_its_birth_fails(tmp_path, births):
    make_run(tmp_path, births, "model", "tt", -5, kind="command")
    with pytest.raises(run_times.RunTimeError):
        run_times.run_times(tmp_path)
