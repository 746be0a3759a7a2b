# ============================================================================
# test_model.py         Known-answer tests of the cycle model
# ============================================================================

import numpy as np
import pytest

from model import converter, sequence


def test_four_frequency_draw_never_repeats():
    periods, chops = sequence.draws(5000, "four")
    assert set(periods) == {15, 16, 17, 18}
    assert np.all(periods[1:] != periods[:-1])
    assert 0.45 < chops.mean() < 0.55


def test_four_frequency_draw_is_uniform_within_a_sixteenth():
    periods, _ = sequence.draws(20000, "four")
    for current in (15, 16, 17, 18):
        following = periods[1:][periods[:-1] == current]
        for other in {15, 16, 17, 18} - {current}:
            share = np.mean(following == other)
            assert abs(share - 1 / 3) < 1 / 16 + 0.02


def test_two_and_one_frequency_modes():
    two, _ = sequence.draws(100, "two")
    assert set(two) == {15, 16} and np.all(two[1:] != two[:-1])
    single, _ = sequence.draws(100, "single")
    assert set(single) == {16}


def steady(mode, cycles=1500):
    periods, chops = sequence.draws(cycles, mode)
    if mode == "single":
        chops = np.zeros_like(chops)
    end = periods.sum() * converter.TCLK
    record = converter.simulate(converter.Plant(), converter.Network(), converter.Modulator(),
                                periods, chops, probe=(end - 3e-6, end, 0.5e-9))
    return record


def test_single_frequency_regulates_with_textbook_ripple():
    record = steady("single")
    vout = record.probe_vout
    assert np.mean(vout) == pytest.approx(1.5, abs=0.005)
    # Delta-I = (VIN - VOUT) D T / L, ripple = Delta-I / (8 f C) plus ESR
    duty = 1.5 / 3.3
    delta_i = (3.3 - 1.5) * duty / 16e6 / 470e-9
    expected = delta_i / (8 * 16e6 * 470e-9) + delta_i * 0.02
    ripple = np.ptp(vout)
    assert 0.6 * expected < ripple < 1.6 * expected


def test_duty_follows_input_voltage():
    periods, chops = sequence.draws(1500, "single")
    chops = np.zeros_like(chops)
    low = converter.simulate(converter.Plant(vin=2.7), converter.Network(), converter.Modulator(),
                             periods, chops)
    high = converter.simulate(converter.Plant(vin=3.6), converter.Network(), converter.Modulator(),
                              periods, chops)
    assert np.mean(low.duties[-200:]) > np.mean(high.duties[-200:]) * 1.2


def test_hopping_and_chop_raise_ripple():
    single = np.ptp(steady("single").probe_vout)
    hopping = np.ptp(steady("four").probe_vout)
    assert hopping > single


def test_output_response_has_the_lc_resonance():
    plant = converter.Plant()
    frequency = np.array([1e3, 338e3, 16e6])
    response = np.abs(converter.output_response(plant, frequency))
    assert response[0] == pytest.approx(1.0, abs=0.01)
    assert response[1] > 1.0
    # well above resonance: capacitor branch with its ESR over the inductor
    omega = 2 * np.pi * 16e6
    expected = abs(0.02 + 1 / (1j * omega * 470e-9)) / abs(1j * omega * 470e-9)
    assert response[2] == pytest.approx(expected, rel=0.05)
