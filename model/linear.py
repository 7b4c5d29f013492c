import math
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from . import tustin

# LINEARIZED NSQ
# Equations of the time-based modulator paper (Tamaddon and Yavari), Sections 2.3 to 2.5 and 3.2.


def a_filter(s, omega_a):
    """A(s) = omega_a / (s + omega_a), the leaky A node."""
    return omega_a / (s + omega_a)


def delay_tustin(s, t_d):
    """E(s) = (2 - s T_d) / (2 + s T_d), Table 1."""
    return (2 - s * t_d) / (2 + s * t_d)


def delay_exact(s, t_d):
    return np.exp(-s * t_d)


def k_app(omega_c, omega_a):
    """Comparator gain set by the limit cycle, equation (5)."""
    return math.sqrt(1 + (omega_c / omega_a) ** 2)


def phase_condition(omega_c, omega_a, t_d):
    """Equation (2): -atan(omega_c/omega_a) - omega_c T_d - pi + 2 pi, zero at the limit cycle."""
    return -math.atan(omega_c / omega_a) - omega_c * t_d - math.pi + 2 * math.pi


def omega_c(t_d, omega_a):
    """Limit-cycle frequency of the asynchronous VTC, equation (3), solved without approximation."""
    return brentq(lambda omega: phase_condition(omega, omega_a, t_d), math.pi / (2 * t_d), math.pi / t_d)


def omega_c_large_ratio(t_d):
    """Equation (3) for omega_c >> omega_a."""
    return math.pi / (2 * t_d)


def ntf_nsq(s, k, a, e, g):
    """NTF of the NSQ alone, equation (6)."""
    return 1 / (1 + (a * e * k * g) / (1 + a * e * k * (1 - g)))


def loop_denominator(k, a, e, f, g, h, k_eld, sampled):
    return 1 + k * a * e * (f + sampled * (g + k_eld + h))


def ntf_loop(k, a, e, f, g, h, k_eld=0.0, sampled=1.0):
    """NTF of the whole loop with L_NS = 1, in the form of Table 5.

    The outer filter h and the feedback g + k_eld take p_q through the sampler's response
    `sampled`, and f takes p. Table 5 has k_eld = 0, sampled = 1 and F + G = 1.
    """
    return (1 + k * a * e * f) / loop_denominator(k, a, e, f, g, h, k_eld, sampled)


def stf_loop(k, a, e, f, g, h, k_eld=0.0, sampled=1.0):
    """STF of the whole loop. The input reaches the A node only through the integrator, so the
    1 + H of Table 5, which carries a feed-forward path, is H here."""
    return sampled * k * a * e * h / loop_denominator(k, a, e, f, g, h, k_eld, sampled)


def snr_equation_9(amplitude, l_eff, f_q, f_c, f_bw):
    """SNR of equation (9), as a power ratio; amplitude is U_p relative to full scale."""
    ocr = f_c / (2 * f_bw)
    return (3 / 8 * amplitude ** 2 * (l_eff - 0.5) ** 2 * (2 * l_eff + 1) / math.pi ** (2 * l_eff)
            * (f_q / f_c) ** 2 * ocr ** (2 * l_eff + 1))


# THE DILTAK LOOP IN THE PAPER'S TERMS

def sampler_response(s, blocks):
    """Latency and the half slot that a p edge waits, on average, for its sampling instant."""
    latency = (blocks.latency_rise + blocks.latency_fall) / 2
    return np.exp(-s * (latency + blocks.t_q / 2))


def outer_filter(s, blocks):
    """H(s): integrator from p_q to the A node, in units of the G driver's current.

    Finite OTA gain leaves a pole at g_sum / (A0 C_int); its bandwidth is left out here.
    """
    r_in = blocks.r_in + blocks.r_source
    g_sum = 1 / r_in + 1 / blocks.r_dac + 1 / blocks.r_shunt
    g_g = 1 / blocks.r_g_direct + 1 / (2 * blocks.r_g_tee)
    scale = (blocks.dac_level / blocks.r_dac) / (blocks.drive_level * g_g) / blocks.r_x
    return scale / (s * blocks.c_int * (1 + 1 / blocks.ota_gain) + g_sum / blocks.ota_gain)


def networks(s, blocks):
    """G(s) and F(s) of the first-order NSQ in real time, from Tustin's method."""
    period = tustin.network_period(blocks.network_tau)
    g, f = (tustin.denormalize(transfer, period) for transfer in tustin.noise_shaping_networks())
    evaluate = lambda transfer: np.polyval(transfer[0], s) / np.polyval(transfer[1], s)
    return evaluate(g), evaluate(f)


def loop_terms(s, blocks, integrator=True):
    g, f = networks(s, blocks)
    h = outer_filter(s, blocks) if integrator else 0.0 * s
    return dict(a=a_filter(s, blocks.omega_a), e=delay_exact(s, blocks.loop_delay), f=f, g=g, h=h,
                k_eld=blocks.k_eld, sampled=sampler_response(s, blocks))


def open_loop(omega, blocks, integrator=True):
    """A E (F + S (G + k_ELD + H)) at j omega; the limit cycle sits where its phase is -pi."""
    terms = loop_terms(1j * omega, blocks, integrator)
    return terms["a"] * terms["e"] * (terms["f"] + terms["sampled"] * (terms["g"] + terms["k_eld"] + terms["h"]))


def limit_cycle(blocks, integrator=True):
    """omega_c and k_app of the linearized loop from its phase condition, as in equations (1) and (4)."""
    def phase(omega):
        return np.angle(-open_loop(np.atleast_1d(omega), blocks, integrator))

    grid = np.linspace(0.05, 1.0, 400) * math.pi / blocks.loop_delay
    values = phase(grid)
    # a sign change away from +-pi, where the angle only wraps
    crossing = np.flatnonzero((np.sign(values[1:]) != np.sign(values[:-1])) & (np.abs(values[1:]) < 1)
                              & (np.abs(values[:-1]) < 1))
    if not len(crossing):
        raise ValueError("the linearized loop never reaches -pi")
    omega = brentq(lambda x: phase(x)[0], grid[crossing[0]], grid[crossing[0] + 1])
    return omega, 1 / abs(open_loop(np.array([omega]), blocks, integrator)[0])


def ntf_slope(blocks, omega_c_loop, points=41):
    """Slope of |NTF| in dB a decade over the upper decade of the band, k_app from equation (5)."""
    omega = 2 * math.pi * np.logspace(math.log10(blocks.band / 10), math.log10(blocks.band), points)
    terms = loop_terms(1j * omega, blocks)
    magnitude = 20 * np.log10(np.abs(ntf_loop(k_app(omega_c_loop, blocks.omega_a), **terms)))
    return float(np.polyfit(np.log10(omega), magnitude, 1)[0])


# INTEGRATOR SWING

def integrator_swing(blocks, level, f_c):
    """Peak of each OTA output from its common mode at a sine of `level` of full scale.

    The signal needs level times the NSQ full scale at the A node's input, and the carrier adds
    a triangle of I_dac/(2 C_int f_c) peak to peak. Near full scale the pulses narrow and the
    limit cycle slows by about 1 - x^2 alike, so the triangle keeps its zero-input size.
    """
    ripple = blocks.dac_level / blocks.r_dac / (2 * blocks.c_int * f_c)
    return (level * blocks.nsq_full_scale + ripple / 2) / 2


def one_over_k(peak_swing, allowed_swing):
    """Scaling factor k of the 1/k scaling paper (Section II): the swing over the allowed one."""
    return peak_swing / allowed_swing


def scaled_integrator(blocks, k):
    """The integrator's input scaled down by k (C_int times k) and its output scaled back up by k
    (R_x over k), which keeps the current into the A node and so the STF and NTF."""
    return replace(blocks, c_int=blocks.c_int * k, r_x=blocks.r_x / k)
