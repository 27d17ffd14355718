import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import run_times  # noqa: E402


def make_run(root, bench, run, seconds, log=True, kind="run"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    command = folder / f"{kind}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000, 1000))
    if log:
        record = folder / f"{kind}.log"
        record.write_text("log\n")
        os.utime(record, (1000 + seconds, 1000 + seconds))


def test_known_times(tmp_path):
    make_run(tmp_path, "system", "tt", 300)
    make_run(tmp_path, "system", "slow_cold", 420)
    make_run(tmp_path, "oscillator", "tt", 60, kind="command")
    found = run_times.run_times(tmp_path)
    assert sorted(found) == [("oscillator", "tt", 60), ("system", "slow_cold", 420), ("system", "tt", 300)]
    lines = run_times.table(found).splitlines()
    assert lines[1].split() == ["system", "2", "720", "420"]
    assert lines[2].split() == ["oscillator", "1", "60", "60"]
    assert lines[-1].split() == ["all", "3", "780", "420"]


@pytest.mark.parametrize("first, second", [(100, 900), (900, 100)])
def test_longest_in_either_order(tmp_path, first, second):
    make_run(tmp_path, "wakeup", "a", first)
    make_run(tmp_path, "wakeup", "b", second)
    assert run_times.table(run_times.run_times(tmp_path)).splitlines()[1].split()[3] == "900"


def test_unfinished_run_fails(tmp_path):
    make_run(tmp_path, "startup", "tt", 10, log=False)
    with pytest.raises(run_times.RunTimeError):
        run_times.run_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert run_times.main([str(tmp_path / "nothing")]) == 1


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "model", "tt", -5, kind="command")
    with pytest.raises(run_times.RunTimeError):
        run_times.run_times(tmp_path)
