# ============================================================================
# spectrum.py           Swept-analyser spectrum of a sampled record
# ============================================================================
"""Power spectrum as a swept analyser shows it: a Hann window whose noise
bandwidth equals the resolution bandwidth, averaged over half-overlapping
segments, and scaled so that a sine of amplitude A reads A**2/2 at its peak."""

import numpy as np

HANN_ENBW_BINS = 1.5
ZERO_PAD = 4


def analyser(samples, rate, rbw, record):
    """Frequencies and power in each resolution bandwidth of a record.

    The record must hold at least `record` seconds, so a truncated run
    fails instead of giving a coarser spectrum."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("spectrum: the record must be one finite vector")
    duration = len(samples) / rate
    if duration < record * (1 - 1e-9):
        raise ValueError(f"spectrum: record of {duration:.4g} s is shorter than {record:.4g} s")

    length = int(round(HANN_ENBW_BINS * rate / rbw))
    if length < 16 or length > len(samples):
        raise ValueError(f"spectrum: {rbw:g} Hz resolution needs {length} samples")

    window = np.hanning(length)
    gain = np.sum(window)
    step = length // 2
    starts = range(0, len(samples) - length + 1, step)
    size = ZERO_PAD * length

    power = np.zeros(size // 2 + 1)
    count = 0
    for start in starts:
        segment = samples[start:start + length]
        segment = segment - np.mean(segment)
        spectrum = np.fft.rfft(segment * window, size)
        power += np.abs(spectrum) ** 2
        count += 1
    power *= 2.0 / (gain ** 2 * count)
    frequency = np.fft.rfftfreq(size, 1.0 / rate)
    return frequency, power


def largest(frequency, power, low, high):
    """Frequency and power of the largest reading between low and high."""
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise ValueError(f"spectrum: no bin between {low:g} and {high:g} Hz")
    index = np.argmax(np.where(band, power, -np.inf))
    return frequency[index], power[index]


def band_mean(frequency, power, low, high):
    """Mean power density reading between low and high."""
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise ValueError(f"spectrum: no bin between {low:g} and {high:g} Hz")
    return float(np.mean(power[band]))


def box_samples(edges, levels, rate, duration):
    """Uniform samples of a piecewise-constant waveform, each the exact mean
    over its sample period, from the times where each level starts."""
    edges = np.asarray(edges, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(edges) != len(levels) or len(edges) == 0 or np.any(np.diff(edges) < 0):
        raise ValueError("spectrum: edges must be sorted and match the levels")
    ends = np.append(edges[1:], max(duration, edges[-1]))
    area = np.concatenate([[0.0], np.cumsum(levels * (ends - edges))])
    knots = np.append(edges, ends[-1])
    grid = np.arange(int(np.floor(duration * rate)) + 1) / rate
    integral = np.interp(grid, knots, area)
    return np.diff(integral) * rate


def box_droop(frequency, rate):
    """Power response of the sample-period mean, to be divided out."""
    return np.sinc(frequency / rate) ** 2
