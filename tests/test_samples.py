import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(*argv):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "samples.py"), *map(str, argv)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def sample_folder(run_folder, bench, where, number, text, log="post.log"):
    folder = run_folder / "spec" / bench / f"{where}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def rows(output, label):
    return [line.split() for line in output.splitlines() if line.split()[:1] == [label]]


def test_known_samples_give_their_least_greatest_and_spread(tmp_path):
    values = {1: 2.0, 2: 1.5, 3: 2.5, 4: 2.0}
    for number, value in values.items():
        sample_folder(tmp_path, "oscillator", "tt_temp_37", number, f"freq_mhz = {value}\nother = 7\n")
    sample_folder(tmp_path, "oscillator", "tt_temp_37", 0, "freq_mhz = 99\n").rename(
        tmp_path / "spec" / "oscillator" / "tt_temp_37")
    code, output, error = run(tmp_path, "oscillator", "freq_mhz")
    assert code == 0, error
    assert "4 samples" in output
    assert float(rows(output, "least")[0][1]) == 1.5
    assert float(rows(output, "greatest")[0][1]) == 2.5
    assert float(rows(output, "mean")[0][1]) == pytest.approx(2.0)
    assert float(rows(output, "std")[0][1]) == pytest.approx(np.std(list(values.values()), ddof=1), rel=1e-5)


def test_samples_are_listed_by_number_and_figures_read_from_the_deck_log(tmp_path):
    for number, value in ((10, -1.25), (2, 0.5)):
        sample_folder(tmp_path, "offsets", "tt", number, f"noise line\nota1_offset_mv = {value}\n", log="run.log")
    code, output, error = run(tmp_path, "offsets", "ota1_offset_mv")
    assert code == 0, error
    listed = [line.split() for line in output.splitlines() if line.split()[:1] in (["2"], ["10"])]
    assert [int(row[0]) for row in listed] == [2, 10]
    assert [float(row[1]) for row in listed] == [0.5, -1.25]


@pytest.mark.parametrize("case", ["missing_run", "missing_figure", "garbled", "no_samples"])
def test_missing_or_garbled_input_fails(case, tmp_path):
    if case == "missing_figure":
        sample_folder(tmp_path, "wakeup", "tt", 1, "settle_us = 3\n")
    elif case == "garbled":
        sample_folder(tmp_path, "wakeup", "tt", 1, (CASES / "garbled_figures.txt").read_text())
    elif case == "no_samples":
        (tmp_path / "spec" / "wakeup" / "tt").mkdir(parents=True)
    run_folder = tmp_path / "nowhere" if case == "missing_run" else tmp_path
    code, output, error = run(run_folder, "wakeup", "settle_us", "settled_period1_ns")
    assert code == 1 and not output and error.startswith("samples:")
