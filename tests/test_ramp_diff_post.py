# ============================================================================
# test_ramp_diff_post.py   Known-answer tests of the differential ramp figures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ramp_diff_post  # noqa: E402

TCLK = ramp_diff_post.CLOCK_PERIOD
RUN = 0.2e-6
FIRST = 0.25e-6
AMPLITUDE = 0.5
EDGE = 80e-12
SEQUENCE = [15, 16, 17, 18, 16, 15, 18, 17] * 12


# ----------------------------------------------------------------------------
# Synthetic ramp
# ----------------------------------------------------------------------------

def write(path, offset=lambda n: 0.0, amplitude=lambda n: AMPLITUDE, rows=None):
    """A centred-pulse triangle per cycle, falling in the first half, with a
    centre offset and an amplitude per N; upa is low in the falling half."""
    times, r, upa = [0.0], [0.0], [1.2]
    start = FIRST
    times.append(start - 1e-12)
    r.append(0.0)
    upa.append(1.2)
    for n in SEQUENCE:
        turn, end = start + n * TCLK / 2, start + n * TCLK
        a, m = amplitude(n), offset(n)
        grid = np.arange(start, end, 0.25e-9)
        grid = grid[grid < end - 1e-13]
        for t in grid:
            phase = (t - start) / (n * TCLK)
            shape = 1 - 4 * phase if phase < 0.5 else 4 * phase - 3
            times.append(t)
            r.append(m + a * shape)
            upa.append(0.0 if start + EDGE <= t < turn else 1.2)
        times += [turn, turn + EDGE]
        r += [m - a, m - a + 4 * a * EDGE / (n * TCLK)]
        upa += [0.0, 1.2]
        start = end
    order = np.argsort(times, kind="stable")
    time = np.array(times)[order]
    ramp = np.array(r)[order]
    level = np.array(upa)[order]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, ramp, level = time[keep], ramp[keep], level[keep]
    run = np.where(time >= RUN, 3.3, 0.0)
    vcm = np.full_like(time, 1.25)
    p, n_side = vcm + ramp / 2, vcm - ramp / 2
    columns = []
    for value in (p, n_side, level, run, vcm):
        columns += [time, value]
    table = np.column_stack(columns)
    lines = [" ".join(f"{x:.12e}" for x in row) for row in table]
    if rows:
        lines = rows(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    return ramp_diff_post.figures(*ramp_diff_post.read(path))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_centred_ramp(tmp_path):
    out = figures(write(tmp_path / "w.txt"))
    for n in (15, 16, 17, 18):
        assert out[f"vpp{n}_mv"] == pytest.approx(1000, abs=1)
    assert abs(out["ab_pct"]) < 0.005
    assert abs(out["ab_n_pct"]) < 0.005
    assert abs(out["mean_mv"]) < 0.05


@pytest.mark.parametrize("sign", [1, -1])
def test_centre_offset(tmp_path, sign):
    # A shift m of a triangle with peak a gives A - B = -m/a of the period.
    offset = sign * 2e-3
    out = figures(write(tmp_path / "w.txt", offset=lambda n: offset))
    assert out["ab_pct"] == pytest.approx(-offset / AMPLITUDE * 100, abs=0.01)
    assert out["ab_n_pct"] == pytest.approx(-offset / AMPLITUDE * 100, abs=0.01)
    assert out["mean_mv"] == pytest.approx(offset * 1e3, abs=0.05)


@pytest.mark.parametrize("low, high", [(15, 18), (18, 15)])
def test_worst_period(tmp_path, low, high):
    shifts = {low: 1e-3, high: -3e-3}
    out = figures(write(tmp_path / "w.txt", offset=lambda n: shifts.get(n, 0.0)))
    assert out["ab_n_pct"] == pytest.approx(0.6, abs=0.01)
    assert out["ab_pct"] == pytest.approx(0.1, abs=0.01)
    assert out["mean_mv"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("large", [15, 18])
def test_amplitude_match(tmp_path, large):
    out = figures(write(tmp_path / "w.txt", amplitude=lambda n: AMPLITUDE * (1.002 if n == large else 1)))
    assert out["match_pct"] == pytest.approx(0.15, abs=0.005)
    assert out[f"vpp{large}_mv"] == pytest.approx(1002, abs=1)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures(tmp_path / "absent.txt")


def test_garbled_value(tmp_path):
    path = write(tmp_path / "w.txt", rows=lambda lines: lines[:500] + ["0.1 nan-ish"] + lines[500:])
    with pytest.raises(ValueError):
        figures(path)


def test_garbled_number(tmp_path):
    def spoil(lines):
        words = lines[700].split()
        words[3] = "1.2.3"
        return lines[:700] + [" ".join(words)] + lines[701:]
    with pytest.raises(ValueError):
        figures(write(tmp_path / "w.txt", rows=spoil))


def test_truncated_run(tmp_path):
    with pytest.raises(ValueError):
        figures(write(tmp_path / "w.txt", rows=lambda lines: lines[: len(lines) // 8]))


def test_command_line_needs_a_file(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        ramp_diff_post.main(["ramp_diff_post.py"])
