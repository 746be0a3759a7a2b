#!/usr/bin/env python3
# ============================================================================
# balance_diff_post.py  A - B at pwm for the differential ramp
# ============================================================================
"""Reads the waveforms that balance_diff.sp writes and prints the A pulse
width minus the B pulse width at pwm for the same vc, as a share of the
period, per vc level and per N at the middle level, the differential ramp
amplitude of each N, the number of judged cycles of each side and N at each
level, and the run's cost from its log."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from balance_post import cycles, figures
from converter_post import CLOCK_PERIOD, PERIODS, read_wrdata

FILE_NAME = "balance_diff_wave.txt"
LOG_NAME  = "run.log"
COLUMNS   = ("upa", "chop", "pwm", "ramp_p", "ramp_n", "level", "judge")

# Cycles before the judge marker are dropped before the cycles are found, so
# that the flip-flops' start from rest cannot make a cycle of no valid N.
LEAD      = 40 * CLOCK_PERIOD

COST      = {"cpu_s": r"Transient analysis time\s*=\s*(\S+)",
             "points": r"Transient timepoints\s*=\s*(\S+)"}


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def waves(path):
    """Time and the named columns, finite, from the judge marker's lead on."""
    time, columns = read_wrdata(path, len(COLUMNS))
    signals = dict(zip(COLUMNS, columns))
    if not all(np.all(np.isfinite(value)) for value in columns):
        raise ValueError(f"{path}: values that are not finite")
    marked = time[signals["judge"] > 0.5]
    if len(marked) == 0:
        raise ValueError(f"{path}: the judge marker never rises")
    keep = time >= marked[0] - LEAD
    return time[keep], {name: value[keep] for name, value in signals.items()}, time[-1]


def cost(path):
    """CPU seconds and points of the transient from an ngspice log."""
    text = Path(path).read_text()
    found = {}
    for name, pattern in COST.items():
        match = re.findall(pattern, text)
        if not match:
            raise ValueError(f"{path}: no {name} in the log")
        found[name] = float(match[-1])
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def counts(judged):
    """Judged cycles per vc level, side and N."""
    out = {}
    for level in sorted({entry["level"] for entry in judged}):
        for side in "ab":
            for n in PERIODS:
                out[f"count_l{level:g}_{side}{n}"] = sum(
                    1 for entry in judged
                    if entry["level"] == level and entry["side"] == side and entry["n"] == n)
    return out


def read(path, logic_high, analog_high):
    """Figures of a balance_diff run."""
    time, signals, end = waves(path)
    r = signals["ramp_p"] - signals["ramp_n"]
    judged = cycles(time, signals["upa"], signals["chop"], signals["pwm"], r,
                    signals["level"], logic_high, analog_high, signals["judge"])
    result = figures(judged)
    result.update(counts(judged))
    result["judged"] = len(judged)
    result["sim_us"] = end * 1e6
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic_high = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
    analog_high = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    try:
        result = read(folder / FILE_NAME, logic_high, analog_high)
        if (folder / LOG_NAME).exists():
            result.update(cost(folder / LOG_NAME))
            result["cpu_s_per_us"] = result["cpu_s"] / result["sim_us"]
            result["points_per_us"] = result["points"] / result["sim_us"]
    except ValueError as error:
        raise SystemExit(f"balance_diff_post: {error}")
    for name, value in result.items():
        if isinstance(value, (int, np.integer)) or name == "points":
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
