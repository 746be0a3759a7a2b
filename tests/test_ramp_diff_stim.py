# ==============================================================================
# test_ramp_diff_stim.py   differential ramp DAC lines
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))

import ramp_diff_stim as stim  # noqa: E402
from test_ramp_stim import edges, source  # noqa: E402

STARTS = [100.0, 200.0, 300.0, 400.0]


def levels_at(lines, time):
    """Each DAC line's level (1 or 0) just after time."""
    out = {}
    for name in [f"unit{k}" for k in range(stim.UNITS)] + [f"lsb{k}" for k in range(4)]:
        level = "0"
        for at, value in edges(source(lines, name)):
            if at <= time + 0.1:
                level = value
        out[name] = int(level != "0")
    return out


def code_of(levels):
    return (stim.BASE + 16 * sum(levels[f"unit{k}"] for k in range(stim.UNITS))
            + sum(levels[f"lsb{k}"] << k for k in range(4)))


# ------------------------------------------------------------------------------
# Code table
# ------------------------------------------------------------------------------

def test_codes_make_every_amplitude_equal():
    assert {n * code for n, code in stim.CODES.items()} == {12240}


@pytest.mark.parametrize("periods", [[15, 16, 17, 18], [18, 17, 16, 15]])
def test_lines_give_each_cycle_its_code(periods):
    lines = stim.dac_lines(STARTS, periods)
    for start, n in zip(STARTS, periods):
        assert code_of(levels_at(lines, start)) == stim.CODES[n]


def test_thermometer_and_binary_split():
    lines = stim.dac_lines(STARTS, [16, 18, 15, 17])
    levels = levels_at(lines, STARTS[0])
    assert [levels[f"unit{k}"] for k in range(stim.UNITS)] == [1] * 5 + [0] * 4
    assert [levels[f"lsb{k}"] for k in range(4)] == [1, 0, 1, 1]
    levels = levels_at(lines, STARTS[1])
    assert sum(levels[f"unit{k}"] for k in range(stim.UNITS)) == 0
    assert [levels[f"lsb{k}"] for k in range(4)] == [0, 0, 0, 1]


def test_unknown_period_fails():
    with pytest.raises(KeyError):
        stim.dac_lines(STARTS, [15, 16, 14, 17])
