#!/usr/bin/env python3
# ============================================================================
# converter_post.py     Cycle counts and A/B duty from a converter run
# ============================================================================
"""Reads the waveforms that converter.sp writes and prints, as figures, how
many cycles of each period N and of each chop position the run held, and the
mean duty of A cycles minus that of B cycles in the last 3 us, the
window of the ripple figure."""

import os
import sys

import numpy as np

CLOCK_PERIOD = 1.0 / 256e6
PERIODS = (15, 16, 17, 18)
COLUMNS = ("vout", "sw", "up", "chop", "pwm")


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file: time and value pairs, one per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"converter_post: cannot read {path}: {error}")
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        raise SystemExit(f"converter_post: {path} has {data.shape[1]} columns and "
                         f"{data.shape[0]} rows, expected {2 * count} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SystemExit(f"converter_post: time in {path} is not monotonic")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def crossings(time, value, threshold, rising):
    """Interpolated times where value crosses threshold in one direction."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_stats(time, up, chop, pwm, logic_high, analog_high, window_start):
    """Per-period and per-position cycle counts and the A/B duty difference.

    A cycle starts where up falls. Its period N is its length in clock
    periods, its position is chop sampled mid-cycle (B when high), and its
    duty is the time pwm spends high within it over its length. A B pulse
    straddles the cycle start, and the comparator's delay moves it across
    that start, so only cycles between two of the same position count
    towards the duty difference."""
    starts = crossings(time, up, logic_high / 2, rising=False)
    if len(starts) < 3:
        raise SystemExit("converter_post: fewer than three cycles in the record")

    counts = {n: 0 for n in PERIODS}
    position = {"a": 0, "b": 0}
    duty = {"a": [], "b": []}
    pwm_high = pwm > analog_high / 2

    sides = []
    for begin, end in zip(starts[:-1], starts[1:]):
        n = int(round((end - begin) / CLOCK_PERIOD))
        if n not in counts:
            raise SystemExit(f"converter_post: cycle at {begin:.4g} s lasts {n} clock periods")
        counts[n] += 1

        middle = 0.5 * (begin + end)
        side = "b" if np.interp(middle, time, chop) > logic_high / 2 else "a"
        position[side] += 1
        sides.append(side)

    # inner cycles of runs of one position
    for k in range(1, len(sides) - 1):
        begin, end = starts[k], starts[k + 1]
        if begin < window_start or not sides[k - 1] == sides[k] == sides[k + 1]:
            continue
        inside = (time >= begin) & (time < end)
        steps = np.diff(time[inside], append=end)
        duty[sides[k]].append(np.sum(steps * pwm_high[inside]) / (end - begin))

    if duty["a"] and duty["b"]:
        difference = 100.0 * (np.mean(duty["a"]) - np.mean(duty["b"]))
    else:
        difference = float("nan")
    return counts, position, difference


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    logic_high = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
    analog_high = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    time, (vout, sw, up, chop, pwm) = read_wrdata(os.path.join(folder, "converter_wave.txt"),
                                                 len(COLUMNS))
    counts, position, difference = cycle_stats(time, up, chop, pwm, logic_high, analog_high,
                                               time[-1] - 3e-6)
    for n in PERIODS:
        print(f"cycles_n{n} = {counts[n]}")
    print(f"cycles_a = {position['a']}")
    print(f"cycles_b = {position['b']}")
    if np.isnan(difference):
        print("converter_post: no A or no B cycle between two of its kind in the last 3 us, "
              "so no A/B duty difference",
              file=sys.stderr)
        sys.exit(1)
    print(f"ab_duty_diff_pct = {difference:.4f}")


if __name__ == "__main__":
    main()
