# ============================================================================
# test_balance_diff_post.py   Known-answer tests of the differential balance
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import balance_diff_post  # noqa: E402

TCLK = balance_diff_post.CLOCK_PERIOD
STEP = TCLK / 128
LOGIC = 1.2
ANALOG = 3.3
LEAD_CYCLES = 3
FILL = 2


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def plan(levels, repeat):
    """(level, N, side) per cycle: unjudged lead cycles, then at each level
    two cycles that the level step spoils and repeat cycles of every N and
    side, B first so that the chop is seen at once."""
    cycles = [(0, 16, "a")] * LEAD_CYCLES
    for level in range(levels):
        cycles += [(level, 16, "a")] * FILL
        cycles += [(level, n, side) for _ in range(repeat) for n in (15, 16, 17, 18) for side in "ba"]
    return cycles + [(levels - 1, 16, "a")]


def synthetic(levels=3, width=lambda level, n, side: 0.4, amplitude=lambda n: 0.5, repeat=2):
    """Columns of a balance_diff wrdata file, the judge marker at the end of
    the lead cycles. width is the pulse width as a share of the period."""
    cycles = plan(levels, repeat)
    edges = 2 * TCLK + np.concatenate([[0.0], np.cumsum([n for _, n, _ in cycles]) * TCLK])
    time = np.arange(0.0, edges[-1] + 2 * TCLK, STEP)
    upa = np.full_like(time, LOGIC)
    chop = np.zeros_like(time)
    pwm = np.zeros_like(time)
    r = np.zeros_like(time)
    for (level, n, side), begin, end in zip(cycles, edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        phase = (time[inside] - begin) / (end - begin)
        upa[inside] = np.where(phase >= 0.5, LOGIC, 0.0)
        chop[inside] = LOGIC if side == "b" else 0.0
        r[inside] = amplitude(n) * np.where(phase < 0.5, 1 - 4 * phase, 4 * phase - 3)
        share = width(level, n, side)
        if side == "a":
            pwm[inside] = np.where(np.abs(phase - 0.5) < share / 2, ANALOG, 0.0)
        else:
            pwm[inside] = np.where(np.abs(phase - 0.5) > 0.5 - share / 2, ANALOG, 0.0)
    # vc steps 20 ns into the first cycle of a level, as the deck places it
    index = np.searchsorted(edges, time - 20e-9, side="right") - 1
    level_mark = np.array([cycles[k][0] for k in np.clip(index, 0, len(cycles) - 1)], dtype=float)
    judge = np.where(time >= edges[LEAD_CYCLES] - 2e-9, 1.0, 0.0)
    return time, [upa, chop, pwm, 1.65 + r / 2, 1.65 - r / 2, level_mark, judge]


def write(path, time, columns):
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table, fmt="%.9e")
    return path


def result(tmp_path, **kwargs):
    path = write(tmp_path / balance_diff_post.FILE_NAME, *synthetic(**kwargs))
    return balance_diff_post.read(path, LOGIC, ANALOG)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_difference_amplitude_and_counts(tmp_path):
    out = result(tmp_path, width=lambda level, n, side: 0.40 if side == "a" else 0.38,
                 amplitude=lambda n: 0.51 if n == 18 else 0.5)
    assert out["ab_pct"] == pytest.approx(2.0, abs=0.06)
    assert out["ab_signed_pct"] > 0
    assert out["ab_n_pct"] == pytest.approx(2.0, abs=0.06)
    assert out["duty_pct"] == pytest.approx(40.0, abs=0.06)
    assert out["vpp15_mv"] == pytest.approx(1000.0, abs=2)
    assert out["vpp18_mv"] == pytest.approx(1020.0, abs=2)
    assert out["levels"] == 3
    assert out["count_l1_a15"] == 2 and out["count_l2_b18"] == 2
    assert out["judged"] == 3 * 16


def test_no_difference(tmp_path):
    out = result(tmp_path)
    assert out["ab_pct"] < 0.05
    assert out["ab_n_pct"] < 0.05


@pytest.mark.parametrize("low, high", [(0, 2), (2, 0)])
def test_worst_level_in_both_orders(tmp_path, low, high):
    shift = {low: 0.01, high: -0.03}

    def width(level, n, side):
        return 0.40 + (shift.get(level, 0.0) if side == "a" else 0.0)

    out = result(tmp_path, width=width)
    assert out["ab_pct"] == pytest.approx(3.0, abs=0.06)
    assert out["ab_signed_pct"] == pytest.approx(-3.0, abs=0.06)
    assert out["ab_n_pct"] < 0.06


@pytest.mark.parametrize("small, large", [(15, 18), (18, 15)])
def test_worst_period_in_both_orders(tmp_path, small, large):
    shift = {small: 0.01, large: -0.03}

    def width(level, n, side):
        return 0.40 - (shift.get(n, 0.0) if side == "b" and level == 1 else 0.0)

    out = result(tmp_path, width=width)
    assert out["ab_n_pct"] == pytest.approx(3.0, abs=0.06)
    assert out["ab_n_signed_pct"] == pytest.approx(-3.0, abs=0.06)
    assert out[f"ab_n{small}_pct"] == pytest.approx(1.0, abs=0.06)
    assert out["ab_pct"] == pytest.approx(0.5, abs=0.06)


def test_cycles_before_the_judge_marker_are_left_out(tmp_path):
    time, columns = synthetic(width=lambda level, n, side: 0.40 if level else 0.30)
    columns[-1] = np.where(time > time[-1] / 2, 1.0, 0.0)
    out = balance_diff_post.read(write(tmp_path / "w.txt", time, columns), LOGIC, ANALOG)
    assert out["levels"] == 2
    assert "count_l0_a15" not in out


def test_cost_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 9\nTransient timepoints = 51234\n"
                   "Transient analysis time = 412.5\n")
    assert balance_diff_post.cost(log) == {"cpu_s": 412.5, "points": 51234.0}


def test_command_line(tmp_path, monkeypatch, capsys):
    write(tmp_path / balance_diff_post.FILE_NAME, *synthetic())
    (tmp_path / "run.log").write_text("Transient timepoints = 1000\nTransient analysis time = 20\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDIG", str(LOGIC))
    monkeypatch.setenv("SIGNOFF_VDD", str(ANALOG))
    balance_diff_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ab_pct"]) < 0.05
    assert printed["points"] == "1000"
    assert float(printed["cpu_s_per_us"]) == pytest.approx(20 / float(printed["sim_us"]), rel=1e-3)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        balance_diff_post.read(tmp_path / "absent.txt", LOGIC, ANALOG)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(SystemExit):
        balance_diff_post.read(path, LOGIC, ANALOG)


def test_nan_fails(tmp_path):
    time, columns = synthetic()
    columns[2][len(time) // 2] = np.nan
    with pytest.raises(ValueError):
        balance_diff_post.read(write(tmp_path / "w.txt", time, columns), LOGIC, ANALOG)


def test_missing_class_fails(tmp_path):
    with pytest.raises(ValueError):
        result(tmp_path, repeat=1)


def test_log_without_cost_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 1000\n")
    with pytest.raises(ValueError):
        balance_diff_post.cost(log)
