import math
from dataclasses import dataclass

import numba
import numpy as np
from scipy.linalg import expm

SUBSTEPS = 32
QUEUE = 64

# INPUTS OF THE STATE-SPACE MODEL
INPUT, FEEDBACK_SAMPLED, FEEDBACK_PULSE = range(3)


@dataclass
class Record:
    bits: np.ndarray                       # p at each sampling instant, +-1
    rises: np.ndarray                      # rising edges of p, s
    output_min: float                      # differential integrator output over the record
    output_max: float
    t_q: float
    comparator_delays: tuple               # mean delay to a falling and a rising p, chain included
    crossing_slopes: tuple                 # mean A-node slope at those crossings, V/s

    @property
    def slots_per_cycle(self):
        if len(self.rises) < 3:
            return math.inf
        return (self.rises[-1] - self.rises[0]) / (len(self.rises) - 1) / self.t_q

    @property
    def f_c(self):
        return 1 / (self.slots_per_cycle * self.t_q)

    @property
    def cycles(self):
        return max(len(self.rises) - 1, 0)


# STATE SPACE

def state_space(blocks, integrator=True):
    """Continuous-time A and B of the differential loop.

    States are the integrator output w (= outn - outp, the A node's input), the virtual-ground
    difference e, the A node, the G tee's middle node and the voltage across C_F. Without the
    integrator, w is the input itself, as in the nsq_osc bench. Drivers swing between 0 and
    their level on each side, so a +-1 feedback signal y gives -level * y differentially.
    """
    b = blocks
    g_x, g_t, g_f = 1 / b.r_x, 1 / b.r_g_tee, 1 / b.r_f
    g_direct = 1 / b.r_g_direct + 1 / b.r_eld
    drive = b.drive_level

    names = (["w", "e"] if integrator else []) + ["a", "g", "f"]
    index = {name: position for position, name in enumerate(names)}
    size = len(names)
    a_matrix = np.zeros((size, size))
    b_matrix = np.zeros((size, 3))
    a, g, f = index["a"], index["g"], index["f"]

    # INTEGRATOR
    if integrator:
        w, e = index["w"], index["e"]
        r_in = b.r_in + b.r_source
        g_sum = 1 / r_in + 1 / b.r_dac + 1 / b.r_shunt
        omega_pole = 2 * math.pi * b.ota_bandwidth / b.ota_gain
        a_matrix[w, w] = -omega_pole
        a_matrix[w, e] = omega_pole * b.ota_gain
        c_total = b.c_int + b.c_ground
        a_matrix[e, :] = -b.c_int * a_matrix[w, :] / c_total
        a_matrix[e, e] -= g_sum / c_total
        b_matrix[e, INPUT] = 1 / r_in / c_total
        b_matrix[e, FEEDBACK_SAMPLED] = -b.dac_level / b.r_dac / c_total
        a_matrix[a, w] = g_x / b.c_a
    else:
        b_matrix[a, INPUT] = g_x / b.c_a

    # A NODE
    a_matrix[a, a] = -(g_x + g_direct + g_t + g_f + b.g_sink) / b.c_a
    a_matrix[a, g] = g_t / b.c_a
    a_matrix[a, f] = -g_f / b.c_a
    b_matrix[a, FEEDBACK_SAMPLED] = -drive * g_direct / b.c_a
    b_matrix[a, FEEDBACK_PULSE] = -drive * g_f / b.c_a

    # G TEE AND F CAPACITOR
    a_matrix[g, g] = -2 * g_t / b.c_g
    a_matrix[g, a] = g_t / b.c_g
    b_matrix[g, FEEDBACK_SAMPLED] = -drive * g_t / b.c_g
    a_matrix[f, f] = -g_f / b.c_f
    a_matrix[f, a] = -g_f / b.c_f
    b_matrix[f, FEEDBACK_PULSE] = -drive * g_f / b.c_f
    return a_matrix, b_matrix, index


def discretize(a_matrix, b_matrix, step):
    """Zero-order-hold transition and input matrices over one step."""
    size, inputs = b_matrix.shape
    augmented = np.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = a_matrix
    augmented[:size, size:] = b_matrix
    exponential = expm(augmented * step)
    return exponential[:size, :size].copy(), exponential[:size, size:].copy()


# TIME-DOMAIN LOOP

@numba.njit
def _advance(times, levels, head, count, level, t0, t1):
    """Mean of a +-1 signal over (t0, t1] as its queued edges apply, the new queue state and
    the time of a rising edge in the step (-1 if none)."""
    total = 0.0
    t = t0
    rise = -1.0
    while count > 0 and times[head] <= t1:
        edge = max(times[head], t)
        total += level * (edge - t)
        t = edge
        if levels[head] > level:
            rise = edge
        level = levels[head]
        head = (head + 1) % times.size
        count -= 1
    total += level * (t1 - t)
    return total / (t1 - t0), level, head, count, rise


@numba.njit
def _level_at(times, levels, head, count, level, t):
    for k in range(count):
        slot = (head + k) % times.size
        if times[slot] > t:
            break
        level = levels[slot]
    return level


@numba.njit
def _simulate(phi, gamma, index_a, index_w, state, slots, substeps, t_q, offsets,
              dc, amplitude, omega_in, noise, threshold,
              rise_reference, fall_reference, reference_slope, exponent, chain_delay,
              latency_rise, latency_fall, first_slot):
    size = state.size
    step = t_q / substeps
    bits = np.empty(slots, np.int8)
    rises = np.empty(slots, np.float64)
    rise_count = 0
    output_min = np.inf
    output_max = -np.inf
    delay_total = np.zeros(2)              # falling, rising
    slope_total = np.zeros(2)
    decisions = np.zeros(2)

    # p and p_q start low, with their pending edges in ring buffers
    p_times = np.empty(QUEUE, np.float64)
    p_levels = np.empty(QUEUE, np.float64)
    p_head, p_count, p_level = 0, 0, -1.0
    q_times = np.empty(QUEUE, np.float64)
    q_levels = np.empty(QUEUE, np.float64)
    q_head, q_count, q_level = 0, 0, -1.0
    decided = -1.0
    sampled = -1.0
    instant = 0
    next_state = np.empty(size)
    a_old = state[index_a] - threshold

    for tick in range(slots * substeps):
        t0 = tick * step
        t1 = t0 + step

        # SAMPLER
        while instant < slots and instant * t_q + offsets[instant % 8] <= t1:
            t_instant = instant * t_q + offsets[instant % 8]
            level = _level_at(p_times, p_levels, p_head, p_count, p_level, t_instant)
            bits[instant] = 1 if level > 0 else -1
            if level != sampled:
                if q_count == q_times.size:
                    raise ValueError("the p_q edge queue is full")
                latency = latency_rise if level > 0 else latency_fall
                tail = (q_head + q_count) % q_times.size
                q_times[tail] = t_instant + latency
                q_levels[tail] = level
                q_count += 1
                sampled = level
            instant += 1

        # PULSE AND SAMPLED FEEDBACK OVER THE STEP
        p_mean, p_level, p_head, p_count, rise = _advance(p_times, p_levels, p_head, p_count, p_level, t0, t1)
        if rise >= 0.0 and tick >= first_slot * substeps:
            if rise_count == rises.size:
                raise ValueError("more rising edges of p than slots")
            rises[rise_count] = rise
            rise_count += 1
        q_mean, q_level, q_head, q_count, rise = _advance(q_times, q_levels, q_head, q_count, q_level, t0, t1)

        # STATE UPDATE
        u = dc + amplitude * math.sin(omega_in * (t0 + 0.5 * step)) + noise[tick // substeps]
        for row in range(size):
            total = gamma[row, 0] * u + gamma[row, 1] * q_mean + gamma[row, 2] * p_mean
            for column in range(size):
                total += phi[row, column] * state[column]
            next_state[row] = total
        for row in range(size):
            state[row] = next_state[row]
        if index_w >= 0 and tick >= first_slot * substeps:
            output_min = min(output_min, state[index_w])
            output_max = max(output_max, state[index_w])

        # COMPARATOR AND DELAY CHAIN
        a_new = state[index_a] - threshold
        level = 1.0 if a_new > 0.0 else -1.0
        if level != decided:
            crossing = t0
            if (a_old > 0.0) != (a_new > 0.0):
                crossing = t0 + step * a_old / (a_old - a_new)
            slope = max(abs(a_new - a_old) / step, 1e-3 * reference_slope)
            reference = rise_reference if level > 0 else fall_reference
            delay = reference * (reference_slope / slope) ** exponent + chain_delay
            edge = crossing + delay
            if tick >= first_slot * substeps:
                side = 1 if level > 0 else 0
                delay_total[side] += delay
                slope_total[side] += slope
                decisions[side] += 1
            last = (p_head + p_count - 1) % p_times.size
            # A crossing back before the last edge has left the chain swallows that pulse.
            if p_count > 0 and edge <= p_times[last]:
                p_count -= 1
            else:
                if p_count == p_times.size:
                    raise ValueError("the p edge queue is full")
                tail = (p_head + p_count) % p_times.size
                p_times[tail] = edge
                p_levels[tail] = level
                p_count += 1
            decided = level
        a_old = a_new

    return bits, rises[:rise_count], output_min, output_max, delay_total / np.maximum(decisions, 1), \
        slope_total / np.maximum(decisions, 1)


def simulate(blocks, clocks, settle_clocks=0, integrator=True, dc=0.0, amplitude=0.0, frequency=0.0,
             noise_seed=None, substeps=SUBSTEPS):
    """Runs settle_clocks and then clocks of the loop from rest; the record holds only the latter.

    dc and amplitude are the differential input (the integrator output when integrator is False).
    Every run starts from the same state and, for one seed, the same noise sequence.
    """
    a_matrix, b_matrix, index = state_space(blocks, integrator)
    step = blocks.t_q / substeps
    phi, gamma = discretize(a_matrix, b_matrix, step)
    slots = 8 * (clocks + settle_clocks)
    if blocks.chain_delay <= step:
        raise ValueError("the delay chain must be longer than one step of the loop")

    noise = np.zeros(slots)
    if noise_seed is not None and blocks.noise_density > 0:
        # white over the slot, with the one-sided density given below f_Q / 2
        sigma = blocks.noise_density * math.sqrt(blocks.f_q / 2)
        noise = np.random.default_rng(noise_seed).normal(0.0, sigma, slots)

    bits, rises, low, high, delays, slopes = _simulate(
        phi, gamma, index["a"], index.get("w", -1), np.zeros(len(index)), slots, substeps, blocks.t_q,
        np.asarray(blocks.slot_offsets, dtype=float), dc, amplitude, 2 * math.pi * frequency, noise,
        blocks.comparator_offset, blocks.comparator_rise, blocks.comparator_fall, blocks.reference_slope,
        blocks.slope_exponent, blocks.chain_delay, blocks.latency_rise, blocks.latency_fall,
        8 * settle_clocks)
    return Record(bits=bits[8 * settle_clocks:].astype(float), rises=rises, output_min=low, output_max=high,
                  t_q=blocks.t_q, comparator_delays=tuple(delays),
                  crossing_slopes=tuple(slopes))
