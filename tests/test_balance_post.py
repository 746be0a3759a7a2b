# ============================================================================
# test_balance_post.py   Known-answer tests of the balance figures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import balance_post  # noqa: E402

TCLK = balance_post.CLOCK_PERIOD


def synthetic(levels, width_a, width_b, repeat=3, step=TCLK / 64):
    """Every N in A and B at each vc level, pulse A centred, B split; widths
    are shares of the period per level."""
    plan = [(level, n, side) for level in range(levels) for _ in range(repeat)
            for n in (15, 16, 17, 18) for side in ("a", "b")]
    plan = [(0, 16, "a")] + plan + [(levels - 1, 16, "a")]
    edges = 2 * TCLK + np.concatenate([[0.0], np.cumsum([n for _, n, _ in plan]) * TCLK])
    time = np.arange(0.0, edges[-1] + 2 * TCLK, step)
    up = np.full_like(time, 1.2)
    chop = np.zeros_like(time)
    pwm = np.zeros_like(time)
    ramp = np.zeros_like(time)
    vc = np.zeros_like(time)
    for (level, n, side), begin, end in zip(plan, edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        phase = (time[inside] - begin) / (end - begin)
        up[inside] = np.where(phase >= 0.5, 1.2, 0.0)
        chop[inside] = 1.2 if side == "b" else 0.0
        ramp[inside] = 1.5 + np.abs(phase - 0.5)
        vc[inside] = 1.0 + 0.1 * level
        if side == "a":
            pwm[inside] = np.where(np.abs(phase - 0.5) < width_a[level] / 2, 3.3, 0.0)
        else:
            pwm[inside] = np.where(np.abs(phase - 0.5) > 0.5 - width_b[level] / 2, 3.3, 0.0)
    vc[time >= edges[-1]] = vc[time < edges[-1]][-1]
    return time, up, chop, pwm, ramp, vc


def run(levels, width_a, width_b, judge=None):
    judged = balance_post.cycles(*synthetic(levels, width_a, width_b), 1.2, 3.3, judge)
    return balance_post.figures(judged)


def test_known_difference_and_amplitude():
    result = run(1, [0.40], [0.38])
    assert result["ab_pct"] == pytest.approx(2.0, abs=0.05)
    assert result["ab_signed_pct"] > 0
    assert result["ab_n16_pct"] == pytest.approx(2.0, abs=0.05)
    assert result["vpp16_mv"] == pytest.approx(500.0, abs=5)


@pytest.mark.parametrize("order", [(0.01, -0.03), (-0.03, 0.01)])
def test_worst_level_in_both_orders(order):
    width_b = [0.40 - order[0], 0.40 - order[1]]
    result = run(2, [0.40, 0.40], width_b)
    assert result["ab_pct"] == pytest.approx(3.0, abs=0.05)
    assert result["ab_signed_pct"] == pytest.approx(-3.0, abs=0.05)


def test_per_period_at_the_middle_level():
    result = run(3, [0.30, 0.60, 0.70], [0.29, 0.58, 0.70])
    assert result["duty_pct"] == pytest.approx(60.0, abs=0.1)
    assert result["ab_n15_pct"] == pytest.approx(2.0, abs=0.1)
    assert result["ab_pct"] == pytest.approx(2.0, abs=0.1)


def test_cycles_before_the_judge_marker_are_left_out():
    time, *columns = synthetic(2, [0.40, 0.40], [0.30, 0.40])
    judge = np.where(time > time[-1] / 2, 1.0, 0.0)
    judged = balance_post.cycles(time, *columns, 1.2, 3.3, judge)
    assert {entry["level"] for entry in judged} == {1.1}
    assert balance_post.figures(judged)["ab_pct"] == pytest.approx(0.0, abs=0.05)


def test_missing_class_fails():
    time, up, chop, pwm, ramp, vc = synthetic(1, [0.4], [0.4], repeat=1)
    with pytest.raises(ValueError):
        balance_post.figures(balance_post.cycles(time, up, chop, pwm, ramp, vc, 1.2, 3.3))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "balance_wave.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(SystemExit):
        balance_post.read(str(path), 1.2, 3.3)
