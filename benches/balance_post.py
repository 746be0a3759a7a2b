#!/usr/bin/env python3
# ============================================================================
# balance_post.py       A - B pulse width and ramp amplitude per N
# ============================================================================
"""Reads the waveforms that balance.sp writes and prints the A pulse width
minus the B pulse width at pwm for the same vc, as a share of the period,
for each vc level and period N, and the ramp amplitude of each N."""

import os
import sys

import numpy as np

from converter_post import CLOCK_PERIOD, PERIODS, crossings, read_wrdata

COLUMNS = ("up", "chop", "pwm", "ramp", "level", "judge")
MINIMUM_CYCLES = 2


def cycles(time, up, chop, pwm, ramp, level_mark, logic_high, analog_high, judge=None):
    """One entry per judged cycle: period N, position, vc level, pulse width
    as a share of the period, and the ramp's top and valley.

    A cycle starts where up falls. Only ramp-made pwm edges are timed, so the
    chop-made edges at a change of position drop out: an A pulse runs from
    the last rise in the cycle to the fall after it, and a B cycle's pulse is
    the period less the gap from its first fall to its last rise. A cycle is
    judged once the chop has made its first B cycle and the deck's judge
    marker (when given) is high at its start, when the deck's vc level mark
    is the same at its start, its end and the start of the cycle before."""
    starts = crossings(time, up, logic_high / 2, rising=False)
    rises = crossings(time, pwm, analog_high / 2, rising=True)
    falls = crossings(time, pwm, analog_high / 2, rising=False)
    if len(starts) < 3:
        raise ValueError("fewer than three cycles in the record")

    judged = []
    chop_seen = False
    for k, (begin, end) in enumerate(zip(starts[:-1], starts[1:])):
        length = end - begin
        n = int(round(length / CLOCK_PERIOD))
        if n not in PERIODS:
            raise ValueError(f"cycle at {begin:.4g} s lasts {n} clock periods")
        side = "b" if np.interp(0.5 * (begin + end), time, chop) > logic_high / 2 else "a"
        chop_seen = chop_seen or side == "b"
        level = np.interp(begin, time, level_mark)
        steady = (k > 0 and np.interp(starts[k - 1], time, level_mark) == level
                  == np.interp(end, time, level_mark))
        settled = judge is None or np.interp(begin, time, judge) > 0.5
        if not (chop_seen and steady and settled):
            continue

        inside_rises = rises[(rises >= begin) & (rises < end)]
        inside_falls = falls[(falls >= begin) & (falls < end)]
        if side == "a":
            if len(inside_rises) == 0:
                continue
            later = falls[falls > inside_rises[-1]]
            if len(later) == 0 or later[0] > end:
                continue
            width = later[0] - inside_rises[-1]
        else:
            if len(inside_rises) == 0 or len(inside_falls) == 0 or inside_falls[0] > inside_rises[-1]:
                continue
            width = length - (inside_rises[-1] - inside_falls[0])

        span = (time >= begin) & (time <= end)
        judged.append({"n": n, "side": side, "level": level, "width_pct": 100.0 * width / length,
                       "top": np.max(ramp[span]), "valley": np.min(ramp[span])})
    return judged


def widths(judged, side, level, n=None):
    return [entry["width_pct"] for entry in judged
            if entry["side"] == side and entry["level"] == level and n in (None, entry["n"])]


def mean_of(values, what):
    if len(values) < MINIMUM_CYCLES:
        raise ValueError(f"{len(values)} {what}, fewer than {MINIMUM_CYCLES}")
    return np.mean(values)


def figures(judged):
    """A - B per vc level, per N at the middle level, and the amplitude per N.

    ab_pct is the worst over the vc levels of the mean A width less the mean
    B width, and ab_n_pct the worst single N at the middle level, which the
    deck places at the converter's own duty, both as magnitudes, with their
    signed values."""
    levels = sorted({entry["level"] for entry in judged})
    if not levels:
        raise ValueError("no cycle judged after the chop started")

    per_level = {}
    for level in levels:
        a = mean_of(widths(judged, "a", level), f"A cycles at vc level {level:g}")
        b = mean_of(widths(judged, "b", level), f"B cycles at vc level {level:g}")
        per_level[level] = (a, a - b)
    middle = levels[len(levels) // 2]

    difference = {}
    for n in PERIODS:
        a = mean_of(widths(judged, "a", middle, n), f"A cycles of N = {n} at vc level {middle:g}")
        b = mean_of(widths(judged, "b", middle, n), f"B cycles of N = {n} at vc level {middle:g}")
        difference[n] = a - b

    worst_level = max((ab for _, ab in per_level.values()), key=abs)
    worst_n = max(difference.values(), key=abs)
    result = {"ab_pct": abs(worst_level), "ab_signed_pct": worst_level,
              "ab_n_pct": abs(worst_n), "ab_n_signed_pct": worst_n, "levels": len(levels),
              "duty_pct": per_level[middle][0]}
    for n in PERIODS:
        result[f"ab_n{n}_pct"] = difference[n]
        tops = [entry["top"] for entry in judged if entry["n"] == n]
        valleys = [entry["valley"] for entry in judged if entry["n"] == n]
        result[f"vpp{n}_mv"] = 1000.0 * (np.mean(tops) - np.mean(valleys))
    result["top_v"] = np.mean([entry["top"] for entry in judged])
    return result


def read(path, logic_high, analog_high):
    """Figures of a balance run."""
    time, (up, chop, pwm, ramp, level_mark, judge) = read_wrdata(path, len(COLUMNS))
    judged = cycles(time, up, chop, pwm, ramp, level_mark, logic_high, analog_high, judge)
    return figures(judged)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    logic_high = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
    analog_high = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    try:
        result = read(os.path.join(folder, "balance_wave.txt"), logic_high, analog_high)
    except ValueError as error:
        raise SystemExit(f"balance_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if name != "levels" else f"{name} = {value}")


if __name__ == "__main__":
    main()
