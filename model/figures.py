# ============================================================================
# figures.py            Spur, noise-floor and ripple figures of the model
# ============================================================================

import numpy as np

from model import converter, sequence, spectrum

RATE = 1024e6
RBW = 30e3
RECORD = 2e-3
SETTLE = 20e-6
SPUR_LOW = 2 * RBW
SPUR_HIGH = 100e6


def output_spectrum(plant, record, start, rbw=RBW, duration=RECORD):
    """Analyser reading of the output over `duration` seconds from `start`."""
    edges = record.edges - start
    keep = edges >= 0
    first = np.searchsorted(edges, 0.0, side="right") - 1
    if first < 0:
        raise ValueError("figures: the record starts after the window")
    times = np.concatenate([[0.0], edges[keep]])
    levels = np.concatenate([[record.levels[first]], record.levels[keep]])
    samples = spectrum.box_samples(times, levels, RATE, duration)
    frequency, power = spectrum.analyser(samples, RATE, rbw, duration)
    response = np.abs(converter.output_response(plant, frequency)) ** 2
    return frequency, power * response / spectrum.box_droop(frequency, RATE)


def cycles_for(duration, mean_period=16.5):
    return int(np.ceil(duration / (mean_period * converter.TCLK))) + 8


def run_mode(plant, network, modulator, mode, seed=sequence.SEED, duration=SETTLE + RECORD):
    periods, chops = sequence.draws(cycles_for(duration, 15.0), mode, seed)
    if mode == "single":
        chops = np.zeros_like(chops)
    record = converter.simulate(plant, network, modulator, periods, chops)
    if record.edges[-1] < duration:
        raise ValueError("figures: the run ended before the record was full")
    return record


def spur_suppression(plant, network, modulator):
    """Largest output spur of the hopping converter below the fundamental of
    single-frequency PWM, in dB, with both spectra."""
    single = run_mode(plant, network, modulator, "single")
    hopping = run_mode(plant, network, modulator, "four")
    return spur_of(plant, single, hopping)


def spur_of(plant, single, hopping):
    """Spur suppression in dB and its frequency from two records, with both
    spectra."""
    f_single, p_single = output_spectrum(plant, single, SETTLE)
    f_hop, p_hop = output_spectrum(plant, hopping, SETTLE)
    _, fundamental = spectrum.largest(f_single, p_single, 15.5e6, 16.5e6)
    spur_frequency, spur = spectrum.largest(f_hop, p_hop, SPUR_LOW, SPUR_HIGH)
    return 10 * np.log10(fundamental / spur), spur_frequency, (f_single, p_single), (f_hop, p_hop)
