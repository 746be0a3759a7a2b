# ==============================================================================
# test_ramp_stim.py   ramp testbench stimulus generator
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "ramp_stim", Path(__file__).parents[1] / "benches" / "ramp_stim.py")
stim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stim)


def edges(line):
    """(time in ns rounded to 1 ps, level) pairs of a generated PWL line"""
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    return [(round(float(body[k][:-1]), 3), body[k + 1]) for k in range(0, len(body), 2)]


def padded(head):
    """head, then periods that reach the bench's measure window"""
    tail = [16, 17, 18, 15] * 20
    return head + tail[:60]


def source(lines, name):
    return next(line for line in lines if line.startswith(f"V{name} "))


# ------------------------------------------------------------------------------
# Period sequence
# ------------------------------------------------------------------------------

def test_sequence_never_repeats_and_uses_every_period():
    periods = stim.sequence(200, stim.SEED)
    assert all(a != b for a, b in zip(periods, periods[1:]))
    assert set(periods) == {15, 16, 17, 18}


def test_sequence_is_fixed_by_its_seed():
    assert stim.sequence(40, 3) == stim.sequence(40, 3)
    assert stim.sequence(40, 3) != stim.sequence(40, 4)


# ------------------------------------------------------------------------------
# Code lines and timing
# ------------------------------------------------------------------------------

def test_codes_decode_to_thermometer_units_and_binary_lsbs():
    lines = stim.lines(padded([15, 16, 18, 17, 15]))
    second = round(stim.START_NS + 15 * stim.CLOCK_NS, 3)
    # 163 then 153: unit9 falls, lsb3 rises, lsb1 falls at the second cycle start
    after = round(second + stim.EDGE_NS, 3)
    assert edges(source(lines, "unit9"))[:3] == [(0.0, "{vdig}"), (second, "{vdig}"), (after, "0")]
    assert edges(source(lines, "lsb3"))[2] == (after, "{vdig}")
    assert edges(source(lines, "lsb1"))[2] == (after, "0")
    # units 0 to 7 stay high and units 10 to 14 stay low for every code
    assert edges(source(lines, "unit7")) == [(0.0, "{vdig}")]
    assert edges(source(lines, "unit10")) == [(0.0, "0")]
    # 136: unit8 falls at the third cycle start
    third = round(stim.START_NS + 31 * stim.CLOCK_NS + stim.EDGE_NS, 3)
    assert (third, "0") in edges(source(lines, "unit8"))


def test_up_turns_after_half_of_each_period_on_odd_periods_too():
    lines = stim.lines(padded([15, 16, 17, 18]))
    up = edges(source(lines, "up"))
    falls = [t for (t, level), (_, nxt) in zip(up, up[1:]) if level == "{vdig}" and nxt == "0"]
    rises = [t for (t, level), (_, nxt) in zip(up, up[1:]) if level == "0" and nxt == "{vdig}"]
    assert falls[0] == pytest.approx(stim.START_NS, abs=1e-3)
    assert rises[0] - falls[0] == pytest.approx(7.5 * stim.CLOCK_NS, abs=1e-3)
    assert falls[1] - falls[0] == pytest.approx(15 * stim.CLOCK_NS, abs=1e-3)
    assert rises[2] - falls[2] == pytest.approx(8.5 * stim.CLOCK_NS, abs=1e-3)


def test_measured_cycles_start_after_the_measure_time():
    periods = stim.sequence(stim.CYCLES, stim.SEED)
    lines = stim.lines(periods)
    first = int(next(l for l in lines if l.startswith(".csparam first")).split("=")[1])
    last = int(next(l for l in lines if l.startswith(".csparam last")).split("=")[1])
    start = stim.START_NS + sum(periods[:first - 1]) * stim.CLOCK_NS
    before = stim.START_NS + sum(periods[:first - 2]) * stim.CLOCK_NS
    assert before <= stim.MEASURE_NS < start
    assert last == stim.CYCLES - 1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unknown_period_fails():
    with pytest.raises(KeyError):
        stim.lines(padded([15, 14, 16]))


def test_sequence_short_of_the_measure_window_fails():
    with pytest.raises(ValueError):
        stim.lines([15, 16, 17, 18])
    with pytest.raises(ValueError):
        stim.lines([])
