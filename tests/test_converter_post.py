# ============================================================================
# test_converter_post.py   Known-answer tests of the converter figures
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import converter_post  # noqa: E402

TCLK = converter_post.CLOCK_PERIOD


def synthetic(periods, positions, duty_a, duty_b, step=TCLK / 64, delay=0.0):
    """up, chop and pwm for a list of cycles, pulse A centred, B split, pwm
    late by delay."""
    edges = 2 * TCLK + np.concatenate([[0.0], np.cumsum(np.array(periods) * TCLK)])
    time = np.arange(0.0, edges[-1] + 4 * TCLK, step)
    up = np.where(time < edges[0], 1.2, 0.0)
    chop = np.zeros_like(time)
    pwm = np.zeros_like(time)
    for begin, end, side in zip(edges[:-1], edges[1:], positions):
        length = end - begin
        inside = (time >= begin) & (time < end)
        phase = (time[inside] - begin) / length
        up[inside] = np.where(phase >= 0.5, 1.2, 0.0)
        chop[inside] = 1.2 if side == "b" else 0.0
        if side == "a":
            pwm[inside] = np.where(np.abs(phase - 0.5) < duty_a / 2, 3.3, 0.0)
        else:
            pwm[inside] = np.where(np.abs(phase - 0.5) > 0.5 - duty_b / 2, 3.3, 0.0)
    tail = time >= edges[-1]
    up[tail] = 0.0
    up[time >= edges[-1] + 2 * TCLK] = 1.2
    if delay:
        pwm = np.interp(time - delay, time, pwm, left=0.0)
    return time, up, chop, pwm


def test_counts_and_duty_difference():
    periods = [15, 16, 17, 18, 16, 15, 18, 17, 16, 18, 15, 16]
    positions = ["a", "a", "a", "a", "b", "b", "b", "a", "b", "b", "b", "b"]
    time, up, chop, pwm = synthetic(periods, positions, 0.46, 0.44)
    counts, position, difference = converter_post.cycle_stats(time, up, chop, pwm, 1.2, 3.3, 0.0)
    assert counts == {15: 3, 16: 4, 17: 2, 18: 3}
    assert position == {"a": 5, "b": 7}
    assert difference == pytest.approx(2.0, abs=0.05)


def test_duty_difference_sign_follows_position():
    periods = [16, 17, 15, 18, 16, 17, 15, 18]
    positions = ["a", "a", "a", "b", "b", "b", "b", "a"]
    time, up, chop, pwm = synthetic(periods, positions, 0.40, 0.45)
    _, _, difference = converter_post.cycle_stats(time, up, chop, pwm, 1.2, 3.3, 0.0)
    assert difference == pytest.approx(-5.0, abs=0.05)


def test_comparator_delay_leaves_difference():
    # 2.3 ns of pwm delay moves a tenth of a B pulse into the next cycle
    periods = [16, 17, 15, 18, 16, 17, 15, 18, 16, 17, 16, 15, 18, 17]
    positions = ["a", "b", "a", "a", "a", "b", "b", "b", "a", "b", "a", "b", "b", "a"]
    time, up, chop, pwm = synthetic(periods, positions, 0.45, 0.45, delay=2.3e-9)
    _, _, difference = converter_post.cycle_stats(time, up, chop, pwm, 1.2, 3.3, 0.0)
    assert difference == pytest.approx(0.0, abs=0.2)


def test_no_inner_cycle_gives_no_difference():
    periods = [16, 17, 15, 18, 16, 17]
    positions = ["a", "b", "a", "b", "a", "b"]
    time, up, chop, pwm = synthetic(periods, positions, 0.45, 0.45)
    _, _, difference = converter_post.cycle_stats(time, up, chop, pwm, 1.2, 3.3, 0.0)
    assert np.isnan(difference)


def test_window_excludes_early_cycles():
    periods = [16] * 10
    positions = ["a", "a", "a", "b", "b", "b", "a", "a", "a", "b"]
    time, up, chop, pwm = synthetic(periods, positions, 0.5, 0.3)
    start = 2 * TCLK + 4 * 16 * TCLK - TCLK / 2
    counts, _, difference = converter_post.cycle_stats(time, up, chop, pwm, 1.2, 3.3, start)
    assert counts[16] == 10
    assert difference == pytest.approx(20.0, abs=0.1)


def test_foreign_period_fails():
    time, up, chop, pwm = synthetic([16, 20, 16, 16], ["a"] * 4, 0.5, 0.5)
    with pytest.raises(SystemExit):
        converter_post.cycle_stats(time, up, chop, pwm, 1.2, 3.3, 0.0)


def write_wave(path, time, columns):
    rows = np.column_stack([np.column_stack([time, c]) for c in columns])
    np.savetxt(path, rows)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "converter_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    periods = [15, 16, 17, 18] * 4
    positions = ["a", "a", "a", "b", "b", "b", "a", "b"] * 2
    time, up, chop, pwm = synthetic(periods, positions, 0.45, 0.45)
    write_wave(tmp_path / "converter_wave.txt", time, [up * 0 + 1.5, pwm, up, chop, pwm])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cycles_n15 = 4" in result.stdout
    assert "cycles_b = 8" in result.stdout
    assert "ab_duty_diff_pct = " in result.stdout


def test_missing_record_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_record_fails(tmp_path):
    (tmp_path / "converter_wave.txt").write_text("0 1 2\nnot a number\n")
    assert run_post(tmp_path).returncode != 0


def test_truncated_columns_fail(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    np.savetxt(tmp_path / "converter_wave.txt", np.column_stack([time, time]))
    assert run_post(tmp_path).returncode != 0
