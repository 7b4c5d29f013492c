import numpy as np
from numpy.polynomial import polynomial
from scipy import signal

# First-order NSQ: the discrete-time low-pass L(z) = 1 / (1 - z^-1), in powers of z^-1
LOW_PASS_FIRST_ORDER = ([1.0], [1.0, -1.0])

# G falls from 1 at DC to 1/3, with its pole at 2 / (3 T)
POLE_PERIODS = 1.5


def tustin_to_continuous(numerator, denominator, period=1.0):
    """Continuous-time H(s) from H(z) by z = (1 + s T/2) / (1 - s T/2), Tustin's method.

    Coefficients are in powers of z^-1, as scipy.signal writes a digital filter, and come back in
    descending powers of s. scipy.signal.bilinear is the inverse of this map.
    """
    order = max(len(numerator), len(denominator)) - 1
    ahead = np.array([1.0, period / 2])             # 1 + s T/2, ascending powers
    behind = np.array([1.0, -period / 2])            # 1 - s T/2

    def substitute(coefficients):
        total = np.zeros(1)
        for power, coefficient in enumerate(coefficients):
            term = polynomial.polymul(polynomial.polypow(behind, power), polynomial.polypow(ahead, order - power))
            total = polynomial.polyadd(total, coefficient * term)
        return total[::-1]

    return signal.normalize(substitute(numerator), substitute(denominator))


def noise_shaping_networks(low_pass=LOW_PASS_FIRST_ORDER, period=1.0):
    """G(s) = L/(1 + L) and F(s) = 1 - G(s) from the Tustin image L(s) of the low-pass L(z).

    This is equation (8) of the time-based modulator paper (Section 2.5), which drops the
    1 + 1/(A E k_app) factor of equation (7) for a large k_app.
    """
    numerator, denominator = tustin_to_continuous(*low_pass, period=period)
    size = max(len(numerator), len(denominator))
    numerator = np.pad(numerator, (size - len(numerator), 0))
    denominator = np.pad(denominator, (size - len(denominator), 0))
    total = numerator + denominator
    g = signal.normalize(numerator, total)
    f = signal.normalize(denominator, total)
    return g, f


def denormalize(transfer, period):
    """H(s) = H_n(s T): the normalized function in real time for a network period T."""
    numerator, denominator = transfer
    scale = lambda coefficients: np.asarray(coefficients) * period ** np.arange(len(coefficients) - 1, -1, -1)
    return signal.normalize(scale(numerator), scale(denominator))


def network_period(tau):
    """Network period T of a first-order G whose pole has the time constant tau."""
    return tau / POLE_PERIODS


def response(transfer, omega):
    _, values = signal.freqs(*transfer, worN=np.atleast_1d(omega))
    return values


# NETLIST NETWORKS

def netlist_g(blocks, omega):
    """G of cells/nsq.spice: direct branch and RC tee, over the DC conductance, at omega (rad/s)."""
    s = 1j * np.asarray(omega)
    direct = 1 / blocks.r_g_direct
    tee = 1 / (2 * blocks.r_g_tee) / (1 + s * blocks.network_tau)
    return (direct + tee) / (direct + 1 / (2 * blocks.r_g_tee))


def netlist_f(blocks, omega):
    """F of cells/nsq.spice: series R_F and C_F into the A node, over the same conductance."""
    s = 1j * np.asarray(omega)
    tau = blocks.r_f * blocks.c_f
    return (1 / blocks.r_f) * s * tau / (1 + s * tau) / (1 / blocks.r_g_direct + 1 / (2 * blocks.r_g_tee))
