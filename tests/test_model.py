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


# ----------------------------------------------------------------------------
# Balanced driver
# ----------------------------------------------------------------------------

def per_cycle(record, periods, kind):
    starts = np.concatenate([[0.0], np.cumsum(periods) * converter.TCLK])
    edges = np.append(record.edges, starts[-1])
    durations = np.diff(edges)
    modes = np.array(record.modes)
    cycle = np.searchsorted(starts, record.edges, side="right") - 1
    if kind == "diode":
        weights = durations * np.char.startswith(modes, "diode")
    else:
        weights = durations * (modes == kind)
    return np.bincount(cycle, weights=weights, minlength=len(periods))


def chopped_run(cycles=1200, **settings):
    periods, chops = sequence.draws(cycles, "four")
    modulator = converter.Modulator(**settings)
    record = converter.simulate(converter.Plant(), converter.Network(), modulator, periods, chops)
    return periods, chops, record


def test_notch_gives_every_cycle_two_diode_intervals():
    d, td = 0.5e-9, 0.4e-9
    periods, chops, record = chopped_run(d=d, td=td)
    diode = per_cycle(record, periods, "diode")[200:-1]
    # a B run's last td falls into the next cycle, so sums over runs balance
    assert np.mean(diode) == pytest.approx(2 * (d + td), rel=0.01)
    assert np.abs(np.cumsum(diode - 2 * (d + td))).max() < 1.01 * td


def test_without_notch_every_b_run_adds_one_pulse_of_diode_time():
    d, td = 0.5e-9, 0.4e-9
    periods, chops, record = chopped_run(d=d, td=td, notch=False)
    diode = per_cycle(record, periods, "diode")[200:-1]
    runs = np.sum((chops[201:-1] == 1) & (chops[200:-2] == 0))
    expected = (len(diode) + runs) * (d + td)
    assert np.sum(diode) == pytest.approx(expected, rel=0.01)


def test_high_side_conducts_for_the_pwm_pulse():
    periods, chops, record = chopped_run(cycles=600, d=0.6e-9, td=0.3e-9)
    high = per_cycle(record, periods, "high")[100:-1]
    # the duty of a cycle is its pwm pulse; the high-side time must follow it
    # to within the edges carried across cycle boundaries
    assert np.sum(high) == pytest.approx(np.sum(record.duties[100:-1] * periods[100:-1])
                                         * converter.TCLK, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_transition_error_moves_the_chop_edges_in_its_sign(sign):
    error = sign * 2e-9
    periods, chops, base = chopped_run(cycles=400)
    _, _, moved = chopped_run(cycles=400, vs_error_ab=error, vs_error_ba=0.0)
    first = np.nonzero((chops[1:] == 1) & (chops[:-1] == 0))[0][0] + 1
    start = np.sum(periods[:first]) * converter.TCLK
    on_base = base.edges[np.searchsorted(base.edges, start)]
    on_moved = moved.edges[np.searchsorted(moved.edges, start - 1.5e-9)]
    assert on_base - on_moved == pytest.approx(error / converter.Plant().vin, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_b_offset_moves_the_tail_pulse_of_b_cycles(sign):
    offset = sign * 3e-9
    periods, chops, base = chopped_run(cycles=300)
    _, _, moved = chopped_run(cycles=300, b_offset=offset)
    first_b = int(np.nonzero(chops)[0][0])
    start = np.sum(periods[:first_b]) * converter.TCLK
    turn = start + periods[first_b] * converter.TCLK / 2

    def tail_start(record):
        index = np.searchsorted(record.edges, turn)
        modes = record.modes[index:]
        return record.edges[index + modes.index("high")]

    # same record up to the first B cycle's turn, then a tail pulse that
    # starts offset / VIN earlier for a positive offset
    assert np.allclose(base.edges[base.edges < turn], moved.edges[moved.edges < turn],
                       rtol=0, atol=1e-14)
    assert tail_start(base) - tail_start(moved) == pytest.approx(offset / 3.3, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_ab_width_shortens_b_pulses_of_its_period_only(sign):
    width = sign * 0.6e-9
    periods, chops, base = chopped_run(cycles=300)
    first_b = int(np.nonzero(chops)[0][0])
    n = int(periods[first_b])
    _, _, moved = chopped_run(cycles=300, ab_width={m: width if m == n else 0.0 for m in (15, 16, 17, 18)})

    # A cycles before it keep their duty, the B cycle loses width over its
    # period; vc answers the earlier fall within the cycle by about a tenth
    assert np.array_equal(base.duties[:first_b], moved.duties[:first_b])
    lost = base.duties[first_b] - moved.duties[first_b]
    assert lost == pytest.approx(width / (n * converter.TCLK), rel=0.15)
