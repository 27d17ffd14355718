import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def point(trim, code):
    return " ".join(f"r{trim}_bit{bit}={float(code >> bit & 1)}" for bit in range(4)) + " temp=37"


def sweep_log(path, trim=1, frequency=lambda code: 1.5 + 0.05 * code, failed=(), skipped=()):
    lines = []
    for code in range(16):
        if code in skipped:
            continue
        lines.append(f"sensitivity tt {point(trim, code)}: pct_per_c={0.9 + 0.01 * code:.5g}")
        if code in failed:
            lines.append(f"oscillator tt {point(trim, code)}: ngspice: Timestep too small; see run.log")
        else:
            lines.append(f"oscillator tt {point(trim, code)}: freq_mhz={frequency(code):.5g}")
    lines.append("row frequency, met on the schematic: 1.5 MHz (at least 1.2, at most 3) at tt")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(*argv):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_table.py"), *map(str, argv),
                             "--column", "oscillator.freq_mhz", "--column", "sensitivity.pct_per_c"],
                            capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            rows[int(words[0])] = words[1:]
    return result.returncode, rows, result.stdout, result.stderr


def test_codes_are_read_with_bit0_as_the_least_significant(tmp_path):
    code, rows, text, error = run(sweep_log(tmp_path / "r1.log"))
    assert code == 0, error
    assert text.startswith("trim_r1, trim_r2 = 8")
    assert sorted(rows) == list(range(16))
    assert rows[1] == ["1.55", "0.91"]
    assert rows[8] == ["1.9", "0.98"]
    assert rows[14] == ["2.2", "1.04"]


def test_both_trims_get_their_own_table(tmp_path):
    first = sweep_log(tmp_path / "r1.log", trim=1)
    second = sweep_log(tmp_path / "r2.log", trim=2, frequency=lambda code: 2.0 - 0.05 * code)
    code, _, text, error = run(first, second)
    assert code == 0, error
    r1, r2 = text.split("trim_r2, trim_r1 = 8")
    assert "   3 " in r1 and "1.65" in r1.splitlines()[5]
    assert "1.85" in r2.splitlines()[5]


def test_a_failed_or_missing_run_stays_in_the_table_as_a_miss(tmp_path):
    code, rows, text, _ = run(sweep_log(tmp_path / "r1.log", failed=(5,), skipped=(12,)))
    assert code == 1
    assert rows[5] == ["failed", "0.95"]
    assert rows[12] == ["missing", "missing"]
    assert "trim_r1 = 12, sensitivity: not run" in text
    assert "trim_r1 = 5, oscillator: ngspice: Timestep too small" in text


def test_a_missing_or_garbled_log_fails(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(f"oscillator tt {point(1, 3)}: freq_mhz=1.6\n"
                       f"oscillator tt r1_bit0=1.0 r1_bit1=0.5 r1_bit2=0.0 r1_bit3=0.0: freq_mhz=1.6\n")
    unrelated = tmp_path / "unrelated.log"
    unrelated.write_text("Not a sign-off.\n")
    for log in (CASES / "no_such_log.txt", garbled, unrelated):
        code, rows, text, error = run(log)
        assert code == 1 and not text and error
