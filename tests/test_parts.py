import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import parts  # noqa: E402
from model.records import RecordError  # noqa: E402
from model.sweep import errors_after_fit  # noqa: E402

CORE_TEMPS = (0, 10, 20, 30, 32, 35, 37, 40, 42, 45, 50, 55, 60, 70)
RAMP_TEMPS = (0, 10, 20, 30, 37, 45, 55, 70)
VREF = 1.2


def linear_core(temp):
    temp = np.asarray(temp, dtype=float)
    i_p = 4e-6 * (temp + 273.15) / 310.15
    i_c = 2.5e-6 * (1 - 0.004 * (temp - 37))
    return i_p, i_c


def write_core(folder, r1_tc1=0.0):
    rows = []
    for vdd in (1.8, 1.62):
        for temp in CORE_TEMPS:
            i_p, i_c = linear_core(temp)
            r1 = 14e3 * (1 + r1_tc1 * (temp - 37))
            rows.append([temp, vdd, 0.7, 0.05, 0.0, i_p * r1, i_c * 288e3, 0.0, i_p, i_c, i_p - i_c, 2e-6, 0.0])
    (folder / "core").mkdir(parents=True)
    np.savetxt(folder / "core" / "core.txt", rows, fmt="%.9g")


def write_report(folder, delay_ns=0.0, ratio_curvature=0.0, ramp_temps=RAMP_TEMPS):
    lines = ["model of corner tt, seed none, vdd 1.8 V, vref 1.2 V, compared at 37 C, supplies 1.8 1.62 V",
             "core: something else",
             "ramp: temp vdd i_tot_ua c_charge_pf c_discharge_pf ratio_charge ratio_discharge v_h v_l "
             "delay_high_ns delay_low_ns decision_rise_ns decision_fall_ns period_ns"]
    for vdd in (1.8, 1.62):
        for temp in ramp_temps:
            ratio = 2.0 * (1 + ratio_curvature * (temp - 37) ** 2)
            # a foreign supply gets other figures, so a reader that mixes them is caught
            capacitance = 2.2 if vdd == 1.8 else 3.0
            lines.append(f"ramp: {temp} {vdd} 1.8 {capacitance} {capacitance} {ratio} {ratio} 1.0 0.6 "
                         f"{delay_ns} {delay_ns} 5 5 500")
    (folder / "report.txt").write_text("\n".join(lines) + "\n")


def blocks_of(folder):
    vdd, vref, ramps = parts.read_report(folder / "report.txt")
    return parts.Blocks(vdd, vref, ramps, parts.read_core(folder / "core" / "core.txt", vdd))


def test_linear_current_and_flat_blocks_leave_no_error(tmp_path):
    write_core(tmp_path)
    write_report(tmp_path)
    found, whole = parts.decompose(blocks_of(tmp_path))
    assert [key for key, _, _ in found] == [key for key, _, _ in parts.STEPS]
    assert np.max(np.abs(whole)) < 1e-5
    for _, _, values in found:
        assert np.max(np.abs(values)) < 1e-5


def test_fixed_loop_delay_gives_the_known_concave_error(tmp_path):
    write_core(tmp_path)
    write_report(tmp_path, delay_ns=20.0)
    found, whole = parts.decompose(blocks_of(tmp_path))
    grid = parts.GRID_C
    i_p, i_c = linear_core(grid)
    # equal ramps: T = 2 C (V_H - V_L) / (ratio I_tot) + 4 t_d
    period = 2 * 2.2e-12 * 0.4 / (2.0 * (i_p - i_c)) + 4 * 20e-9
    expected = errors_after_fit(grid, 1 / period)
    delay = dict((key, values) for key, _, values in found)["delay_fixed"]
    assert delay == pytest.approx(expected, abs=1e-5)
    assert delay[0] < -0.05 and delay[-1] < -0.05
    assert whole == pytest.approx(expected, abs=1e-5)


def test_mirror_law_is_its_own_part_and_the_parts_add_up(tmp_path):
    write_core(tmp_path)
    write_report(tmp_path, delay_ns=10.0, ratio_curvature=-5e-6)
    found, whole = parts.decompose(blocks_of(tmp_path))
    by_key = dict((key, values) for key, _, values in found)
    # a falling ratio at both ends bends the clock down, so it reads low there
    assert by_key["mirror"][0] < -0.2 and by_key["mirror"][-1] < -0.2
    assert np.max(np.abs(by_key["capacitor"])) < 1e-5
    assert sum(values for _, _, values in found) == pytest.approx(whole, abs=1e-9)


def test_higher_tc1_of_r1_bends_the_clock_down(tmp_path):
    write_core(tmp_path)
    write_report(tmp_path)
    blocks = blocks_of(tmp_path)
    live = {"i_tot"}
    grid = parts.GRID_C
    present = errors_after_fit(grid, blocks.frequency(grid, live))
    same = errors_after_fit(grid, blocks.frequency(grid, live, r1_law=(0.0, 0.0)))
    higher = errors_after_fit(grid, blocks.frequency(grid, live, r1_law=(500e-6, 0.0)))
    assert same == pytest.approx(present, abs=1e-5)
    assert higher[0] < -0.1 and higher[-1] < -0.1


def test_a_larger_r1_lowers_the_clock(tmp_path):
    write_core(tmp_path)
    write_report(tmp_path)
    rows = {(row["law"], row["scale"]): row for row in parts.what_if(blocks_of(tmp_path))}
    assert rows[("present", 1.0)]["clock"] == pytest.approx(0.0, abs=1e-12)
    assert rows[("present", 1.04)]["clock"] < -0.04
    assert rows[("present", 0.96)]["clock"] > 0.04


def test_garbled_or_missing_records_fail(tmp_path):
    with pytest.raises(RecordError):
        parts.read_report(tmp_path / "report.txt")
    write_report(tmp_path)
    text = (tmp_path / "report.txt").read_text().replace("ramp: 45 1.8 1.8", "ramp: 45 1.8 x")
    (tmp_path / "report.txt").write_text(text)
    with pytest.raises(RecordError, match="garbled"):
        parts.read_report(tmp_path / "report.txt")
    write_report(tmp_path, ramp_temps=(30, 37, 45))
    with pytest.raises(RecordError, match="four or more"):
        parts.read_report(tmp_path / "report.txt")
    (tmp_path / "report.txt").write_text("no supply here\n")
    with pytest.raises(RecordError, match="vdd and vref"):
        parts.read_report(tmp_path / "report.txt")
    with pytest.raises(RecordError):
        parts.read_core(tmp_path / "core" / "core.txt", 1.8)


def test_a_corner_without_its_sweep_fails(tmp_path):
    folder = tmp_path / "spec" / "model_span" / "tt"
    folder.mkdir(parents=True)
    write_core(folder)
    write_report(folder)
    assert parts.main([str(tmp_path), "--corners", "tt"]) == 1


def test_the_best_tc1_of_r1_cancels_a_known_delay_curvature(tmp_path):
    write_core(tmp_path)
    write_report(tmp_path, delay_ns=5.0)
    blocks = blocks_of(tmp_path)
    tc1, worst, span = parts.best_tc1(blocks)
    # a fixed delay bends the clock down, so R1 must fall with temperature to bend I_tot up
    assert tc1 < -100e-6 and worst < 0.05
    assert span[0] <= tc1 <= span[1]
    grid = parts.GRID_C
    live = {"i_tot", "delay_fixed"}
    assert abs(errors_after_fit(grid, blocks.frequency(grid, live, r1_law=(tc1, 0.0)))).max() < 0.05
