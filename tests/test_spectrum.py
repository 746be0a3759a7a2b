# ============================================================================
# test_spectrum.py      Known-answer tests of the analyser spectrum
# ============================================================================

import numpy as np
import pytest

from model import spectrum

RATE = 256e6
RBW = 30e3
RECORD = 2e-3


def two_tone(duration=RECORD):
    time = np.arange(int(duration * RATE)) / RATE
    return (1.0 * np.sin(2 * np.pi * 10.1e6 * time)
            + 0.1 * np.sin(2 * np.pi * 23.37e6 * time + 0.4) + 0.5)


def db(value):
    return 10 * np.log10(value)


def test_two_tone_levels_and_ratio():
    frequency, power = spectrum.analyser(two_tone(), RATE, RBW, RECORD)
    f1, p1 = spectrum.largest(frequency, power, 5e6, 15e6)
    f2, p2 = spectrum.largest(frequency, power, 20e6, 30e6)
    assert f1 == pytest.approx(10.1e6, abs=10e3)
    assert f2 == pytest.approx(23.37e6, abs=10e3)
    assert db(p1) == pytest.approx(db(0.5), abs=0.1)
    assert db(p1) - db(p2) == pytest.approx(20.0, abs=0.1)


def test_largest_picks_either_order():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    assert spectrum.largest(frequency, np.array([1.0, 5.0, 2.0, 0.5]), 0, 10)[0] == 2.0
    assert spectrum.largest(frequency, np.array([1.0, 2.0, 5.0, 0.5]), 0, 10)[0] == 3.0
    assert spectrum.largest(frequency, np.array([9.0, 2.0, 5.0, 0.5]), 2, 10)[0] == 3.0


def test_resolution_bandwidth_sets_noise_reading():
    generator = np.random.default_rng(7)
    noise = generator.normal(0.0, 1.0, int(RECORD * RATE))
    frequency, power = spectrum.analyser(noise, RATE, RBW, RECORD)
    # white noise of unit variance: density 2/RATE one-sided, times the RBW
    expected = 2.0 / RATE * RBW
    assert spectrum.band_mean(frequency, power, 1e6, 100e6) == pytest.approx(expected, rel=0.05)


def test_truncated_record_fails():
    with pytest.raises(ValueError):
        spectrum.analyser(two_tone(RECORD * 0.9), RATE, RBW, RECORD)


def test_garbled_record_fails():
    samples = two_tone()
    samples[1000] = np.nan
    with pytest.raises(ValueError):
        spectrum.analyser(samples, RATE, RBW, RECORD)


def test_box_samples_exact_mean():
    samples = spectrum.box_samples([0.0, 0.25, 0.75], [0.0, 1.0, 2.0], 2.0, 1.0)
    assert samples == pytest.approx([0.5, 1.5])


def test_box_samples_rejects_unsorted_edges():
    with pytest.raises(ValueError):
        spectrum.box_samples([0.0, 0.5, 0.25], [0.0, 1.0, 2.0], 2.0, 1.0)
