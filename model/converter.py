# ============================================================================
# converter.py          Cycle-by-cycle model of the Jaspur buck
# ============================================================================
"""Switching-node model of the converter. Between switching events the power
stage, filter and type-III network are linear, so the state advances exactly
by a matrix exponential. The comparator crossings of each cycle are found on
the ramp of that cycle's period, with its own amplitude, and each crossing
reaches the switching node after the comparator and driver delays."""

from dataclasses import dataclass, field

import numpy as np

from model import sequence

TCLK = 1.0 / sequence.CLOCK


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Plant:
    vin: float = 3.3
    inductance: float = 470e-9
    r_dcr: float = 0.15
    r_q: float = 1417.0
    capacitance: float = 470e-9
    r_esr: float = 0.02
    r_high: float = 0.5
    r_low: float = 0.4
    v_diode: float = 0.7
    i_load: float = 0.15


@dataclass
class Network:
    """Type-III network around an ideal amplifier: Z1 = R1 || (R3 + C3) from
    fb to the summing node, Z2 = (R2 + C1) || C2 from there to vc."""
    r1: float = 400e3
    r_bottom: float = 400e3
    r2: float = 178e3
    r3: float = 9.36e3
    c1: float = 5.6e-12
    c2: float = 0.128e-12
    c3: float = 2.43e-12
    vref: float = 0.75
    gain: float = 3162.0          # amplifier DC gain, 70 dB


@dataclass
class Modulator:
    vpp: dict = field(default_factory=lambda: {15: 1.0, 16: 1.0, 17: 1.0, 18: 1.0})
    top: float = 1.6
    slope_ratio: float = 1.0      # up slope over down slope
    delay_rise: float = 4e-9      # pwm rise to switching-node rise, crossing made
    delay_fall: float = 4e-9
    chop_delay: float = 4e-9      # pwm edge made by a chop edge
    duty_error: float = 0.0       # rms per-cycle duty error, as a share of T
    vref_noise: float = 0.0       # reference and amplifier noise, V/sqrt(Hz)
    chop_lead: float = 0.0        # A-to-B chop edge this much ahead of chop_delay, not before the cycle start
    driver: str = "balanced"      # "balanced" or "plain" (symmetric non-overlap)
    dead_time: float = 1e-9       # plain driver: both dead times
    d: float = 0.5e-9             # balanced driver: low side off to high side on
    td: float = 0.5e-9            # balanced driver: high side off to low side on
    notch: bool = True            # balanced driver: low-side notch of d + td
    notch_a: float = 2 * TCLK     # notch command after the start of an A cycle
    notch_delay: float = 1e-9     # notch command to the low side turning off
    vs_error_ab: float = 0.0      # residual volt-seconds at sw per A-to-B transition, V s
    vs_error_ba: float = 0.0      # the same per B-to-A transition
    b_offset: float = 0.0         # volt-seconds of a B cycle over an A cycle at one duty, V s
    ab_width: dict = field(default_factory=lambda: {15: 0.0, 16: 0.0, 17: 0.0, 18: 0.0})
                                  # A pulse minus B pulse at pwm for the same vc, per N, s


# ----------------------------------------------------------------------------
# Linear segments
# ----------------------------------------------------------------------------

# state: inductor current, capacitor voltage, C1, C3, vc, and the reference
# deviation, which holds still within a segment and steps between cycles
STATES = 6
SOURCES = {"high": ("vin", "r_high"), "low": ("zero", "r_low"),
           "diode_low": ("minus_diode", "r_low"), "diode_high": ("plus_diode", "r_high")}


def _source(plant, kind):
    return {"vin": plant.vin, "zero": 0.0, "minus_diode": -plant.v_diode,
            "plus_diode": plant.vin + plant.v_diode}[kind]


def _nodes(plant, state, v_source, r_source):
    """Switching node, inductor tap and output from the inductor current and
    capacitor voltage (Kirchhoff at sw, lx and out)."""
    i_l, v_cap = state[0], state[1]
    g_s, g_q, g_d, g_e = 1 / r_source, 1 / plant.r_q, 1 / plant.r_dcr, 1 / plant.r_esr
    matrix = np.array([[g_s + g_q, -g_q, 0.0],
                       [-g_q, g_q + g_d, -g_d],
                       [0.0, -g_d, g_d + g_e]])
    rhs = np.array([g_s * v_source - i_l, i_l, g_e * v_cap - plant.i_load])
    return np.linalg.solve(matrix, rhs)


def _derivative(plant, network, state, v_source, r_source):
    sw, lx, out = _nodes(plant, state, v_source, r_source)
    _, v_cap, v_c1, v_c3, vc, v_noise = state
    n = network
    v_sum = n.vref + v_noise - vc / n.gain
    i_r1 = (out - v_sum) / n.r1
    i_3 = (out - v_sum - v_c3) / n.r3
    i_total = i_r1 + i_3 - v_sum / n.r_bottom
    i_a = (v_sum - vc - v_c1) / n.r2
    i_c2 = i_total - i_a
    return np.array([(sw - lx) / plant.inductance,
                     (out - v_cap) / (plant.r_esr * plant.capacitance),
                     i_a / n.c1,
                     i_3 / n.c3,
                     -i_c2 / (n.c2 * (1 + 1 / n.gain)),
                     0.0])


class Segments:
    """Exact propagators of each switch state, cached by duration."""

    def __init__(self, plant, network):
        self.plant = plant
        self.network = network
        self.augmented = {}
        self.output = {}
        self.eigen = {}
        self.node_map = {}
        for mode, (kind, resistor) in SOURCES.items():
            v_source = _source(plant, kind)
            r_source = getattr(plant, resistor)
            offset = _derivative(plant, network, np.zeros(STATES), v_source, r_source)
            matrix = np.zeros((STATES + 1, STATES + 1))
            for k in range(STATES):
                unit = np.zeros(STATES)
                unit[k] = 1.0
                matrix[:STATES, k] = _derivative(plant, network, unit, v_source, r_source) - offset
            matrix[:STATES, STATES] = offset
            self.augmented[mode] = matrix
            self.output[mode] = (v_source, r_source)
            base = _nodes(plant, np.zeros(STATES), v_source, r_source)
            columns = [_nodes(plant, np.eye(STATES)[k], v_source, r_source) - base
                       for k in range(STATES)]
            self.node_map[mode] = (np.array(columns).T, base)
            values, vectors = np.linalg.eig(matrix)
            if np.linalg.cond(vectors) > 1e8:
                raise ValueError(f"converter: the {mode} segment is not diagonalisable")
            self.eigen[mode] = (values, vectors, np.linalg.inv(vectors))

    def advance(self, mode, state, duration):
        """State after `duration` seconds in one switch state, by the
        eigenvalues of the augmented matrix [[A, b], [0, 0]]."""
        if duration <= 0:
            return state
        values, vectors, inverse = self.eigen[mode]
        weights = inverse[:, :STATES] @ state + inverse[:, STATES]
        return (vectors[:STATES] @ (np.exp(values * duration) * weights)).real

    def slope(self, mode, state):
        matrix = self.augmented[mode]
        return matrix[:STATES, :STATES] @ state + matrix[:STATES, STATES]

    def nodes(self, mode, state):
        matrix, base = self.node_map[mode]
        return matrix @ state + base


def _clip(value, low, high):
    return low if value < low else high if value > high else value


# ----------------------------------------------------------------------------
# Cycle loop
# ----------------------------------------------------------------------------

@dataclass
class Record:
    edges: np.ndarray          # start time of each switch state
    modes: list                # switch state from each edge on
    levels: np.ndarray         # switching-node voltage at the start of each state
    periods: np.ndarray
    chops: np.ndarray
    duties: np.ndarray
    probe_time: np.ndarray     # output samples in the probe window
    probe_vout: np.ndarray


def steady_state(plant, network, duty):
    """Inductor current, capacitor voltage and network states near balance."""
    vout = network.vref * (1 + network.r1 / network.r_bottom)
    return np.array([plant.i_load, vout, 0.0, vout - network.vref, 0.0, 0.0])


def simulate(plant, network, modulator, periods, chops, probe=None, seed=1):
    """Runs the cycles and returns the switching-node record.

    probe = (start, stop, step) samples the output in that window."""
    segments = Segments(plant, network)
    generator = np.random.default_rng(seed)
    vout_target = network.vref * (1 + network.r1 / network.r_bottom)
    duty_guess = vout_target / plant.vin
    state = steady_state(plant, network, duty_guess)
    vpp16 = modulator.vpp[16]
    state[4] = modulator.top - vpp16 + duty_guess * vpp16
    state[2] = network.vref - state[4]

    edges, modes, levels = [], [], []
    duties = np.empty(len(periods))
    probe_time, probe_vout = [], []
    mode = "low"
    now = 0.0

    # Each level is the mean of the switching node over its interval, from its
    # values at both ends, because the switch drops follow the inductor current.
    def enter(new_mode, at):
        nonlocal mode
        if levels:
            levels[-1] = 0.5 * (levels[-1] + segments.nodes(mode, state)[0])
        mode = new_mode
        edges.append(at)
        modes.append(new_mode)
        levels.append(segments.nodes(new_mode, state)[0])

    def run_to(at):
        nonlocal state, now
        if probe is not None and at > probe[0] and now < probe[1]:
            grid = np.arange(max(now, probe[0]), min(at, probe[1]), probe[2])
            for sample_time in grid:
                sample = segments.advance(mode, state, sample_time - now)
                probe_time.append(sample_time)
                probe_vout.append(segments.nodes(mode, sample)[2])
        state = segments.advance(mode, state, at - now)
        now = at

    balanced = modulator.driver == "balanced"
    if balanced:
        before, after, hold = modulator.d, modulator.td, modulator.d
    else:
        before, after, hold = modulator.dead_time, modulator.dead_time, 0.0

    def diode():
        return "diode_low" if state[0] > 0 else "diode_high"

    # The balanced driver turns the low side off at the pwm rise and the high
    # side on d later, and keeps the high side on for d after the pwm fall,
    # so the high-side conduction equals the pwm pulse.
    def switch_on(at):
        run_to(max(at, now))
        enter(diode(), now)
        run_to(now + before)
        enter("high", now)

    def switch_off(at):
        run_to(max(at + hold, now))
        enter(diode(), now)
        run_to(now + after)
        enter("low", now)

    # A notch that arrives inside a dead time only stretches it.
    def low_notch(at):
        end = at + modulator.d + modulator.td
        if mode != "low" or end <= now:
            return
        run_to(max(at, now))
        enter(diode(), now)
        run_to(end)
        enter("low", now)

    # Each crossing is iterated to convergence on vc at the crossing, so its
    # error does not depend on how far ahead of it the state stands. It reads
    # the cycle's start, position and centre from the loop below.
    def crossing(place):
        at = now - start
        for _ in range(8):
            vc = segments.advance(mode, state, max(at - (now - start), 0.0))[4]
            threshold = vc if not b_cycle else 2 * centre - vc
            moved = place(threshold)
            if abs(moved - at) < 1e-13:
                return moved
            at = moved
        return at

    enter("low", 0.0)
    previous_b = False

    for index, (n, chop) in enumerate(zip(periods, chops)):
        start = now
        period = n * TCLK

        # white reference noise, held for the cycle
        if modulator.vref_noise > 0:
            state = state.copy()
            state[5] = modulator.vref_noise / np.sqrt(2 * period) * generator.standard_normal()

        half = period / 2
        vpp = modulator.vpp[n]
        top = modulator.top
        valley = top - vpp
        down = vpp / half
        up = down * modulator.slope_ratio
        centre = top - vpp / 2
        b_cycle = bool(chop)

        # cycle start: a change of position moves pwm at once, and the
        # residual volt-seconds of the transition move that edge
        if b_cycle != previous_b:
            if b_cycle:
                shift = modulator.vs_error_ab / plant.vin
                switch_on(start + modulator.chop_delay - modulator.chop_lead - shift)
            else:
                shift = modulator.vs_error_ba / plant.vin
                switch_off(start + modulator.chop_delay + shift)

        # low-side notch of a cycle that starts fewer than two pulses
        notch_b = b_cycle and previous_b
        if balanced and modulator.notch and not b_cycle:
            low_notch(start + modulator.notch_a + modulator.notch_delay)

        # crossing on the falling half, then on the rising half
        first = crossing(lambda threshold: _clip((top - threshold) / down, 0.0, half))

        jitter = modulator.duty_error * period * generator.standard_normal() / 2
        if b_cycle:
            # ramp and comparator: a B pulse shorter than A by ab_width, both edges
            first -= modulator.ab_width[n] / 2
        first = _clip(first - jitter, 0.0, half)
        on = mode == "high"
        if first == 0.0 and b_cycle == previous_b:
            # threshold beyond the top: the pulse state is set at the cycle start
            if not b_cycle and not on:
                switch_on(start + modulator.delay_rise)
            elif b_cycle and on:
                switch_off(start + modulator.delay_fall)
        elif 0.0 < first < half:
            if b_cycle:
                switch_off(start + first + modulator.delay_fall)
            else:
                switch_on(start + first + modulator.delay_rise)

        if balanced and modulator.notch and notch_b:
            low_notch(start + half + modulator.notch_delay)

        second = crossing(lambda threshold: half + _clip((threshold - valley) / up, 0.0, half))
        if b_cycle:
            second -= modulator.b_offset / plant.vin
            second += modulator.ab_width[n] / 2
        second = _clip(second + jitter, half, period)
        if half < second < period:
            if b_cycle:
                switch_on(start + second + modulator.delay_rise)
            else:
                switch_off(start + second + modulator.delay_fall)

        run_to(start + period)
        if b_cycle:
            duties[index] = (first + period - second) / period
        else:
            duties[index] = (second - first) / period
        previous_b = b_cycle

    return Record(np.array(edges), modes, np.array(levels), np.asarray(periods),
                  np.asarray(chops), duties, np.array(probe_time), np.array(probe_vout))


# ----------------------------------------------------------------------------
# Output filter
# ----------------------------------------------------------------------------

def output_response(plant, frequency):
    """Transfer from the switching node to the output, loaded by the filter."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    s = np.where(s == 0, 1e-12j, s)
    z_l = 1 / (1 / (s * plant.inductance) + 1 / plant.r_q) + plant.r_dcr
    z_c = plant.r_esr + 1 / (s * plant.capacitance)
    return z_c / (z_l + z_c)
