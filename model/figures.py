import math

import numpy as np

from . import linear
from .loop import simulate
from .parameters import typical

# RECORDS
SETTLE_CLOCKS = 512
SINE_CLOCKS = 20480                        # 16384 and more, a whole number of decimated samples
SINE_CYCLES = 127
FILTER_HISTORY = 16                        # clocks ahead of the record that fill the sinc3
IDLE_CLOCKS = 2048
SWING_CLOCKS = 4096
SWING_CYCLES = 31
OSCILLATOR_CLOCKS = 1000
DECIMATION = 5
SEED = 1

LEVEL_SINE_DBFS = -6.0
LEVEL_SWING_DBFS = -2.0
ALLOWED_SWING = 0.3                        # each OTA output within 0.6 +- 0.3 V
L_EFF = 2
WINDOW = {"fast": 50e-9, "slow": 200e-9}
NOISE_LABEL = "estimate, 4kTR of Rin, Rdac and Rs at the input without the OTA, seeded"


class FigureError(Exception):
    pass


# SPECTRA

def hann(length):
    """Periodic Hann window, whose coherent tone fills exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def sndr(stream, signal_bin, band_bin):
    """SNDR in dB of a coherent record under an ideal band filter.

    The Hann window keeps the shaped noise far above the band out of it. The tone fills bins
    k - 1 to k + 1 and DC bins 0 and 1, so the noise a bin comes from the other in-band bins
    and is applied to the whole band.
    """
    stream = np.asarray(stream, dtype=float)
    if not 3 <= signal_bin <= band_bin - 2 or band_bin >= len(stream) // 2:
        raise FigureError("signal bin outside the band")
    power = np.abs(np.fft.rfft((stream - stream.mean()) * hann(len(stream)))) ** 2
    noise_bins = [index for index in range(2, band_bin + 1) if abs(index - signal_bin) > 1]
    signal = power[signal_bin - 1:signal_bin + 2].sum()
    noise = power[noise_bins].mean() * band_bin
    if signal <= 0 or noise <= 0:
        raise FigureError("signal or in-band noise is zero")
    return 10 * math.log10(signal / noise)


# DECIMATOR INPUTS

def count_word(bits):
    """Ones a clock, 0 to 8, from bits of +-1 in rows of eight instants."""
    return ((bits + 1) / 2).sum(axis=1)


def weighted_word(bits):
    """Bit k of this clock weighs 8 - k and bit k of the last clock weighs k, as rtl/decimator.sv."""
    ones = (bits + 1) / 2
    k = np.arange(8)
    previous = np.vstack([np.zeros(8), ones[:-1]])
    return ones @ (8 - k) + previous @ k


def sinc3(words, ratio=DECIMATION):
    """Sinc3 decimator: three running sums of `ratio` words, one output each `ratio` clocks,
    the last one taken on the last word."""
    kernel = np.ones(ratio)
    filtered = np.convolve(np.convolve(np.convolve(words, kernel), kernel), kernel)[:len(words)]
    return filtered[len(words) - 1::-ratio][::-1]


# RAISED-COSINE MEANS

def hann_weights(length):
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(1, length + 1) / (length + 1))
    return weights / weights.sum()


def hann_mean(stream, length):
    """Raised-cosine mean over the last `length` samples, the weighting of scripts/modulator_dc.py."""
    return np.convolve(stream, hann_weights(length), mode="valid")


def worst_wander(stream, window_samples):
    """Largest distance in % of full scale of the raised-cosine mean from the record's own weighted mean."""
    if len(stream) < 2 * window_samples:
        raise FigureError("record shorter than two windows")
    settled = float(np.sum(hann_weights(len(stream)) * stream))
    return float(np.max(np.abs(hann_mean(stream, window_samples) - settled))) * 100


# FIGURES OF ONE RANGE

def sine_frequency(blocks, clocks, cycles):
    return cycles * blocks.f_s / clocks


def limit_cycles(blocks, seed=SEED):
    alone = simulate(blocks, clocks=OSCILLATOR_CLOCKS, settle_clocks=SETTLE_CLOCKS // 4, integrator=False)
    looped = simulate(blocks, clocks=IDLE_CLOCKS, settle_clocks=SETTLE_CLOCKS, noise_seed=seed)
    for name, record in (("NSQ alone", alone), ("loop", looped)):
        if record.cycles < 4:
            raise FigureError(f"{blocks.name}: {name} does not oscillate ({record.cycles} cycles)")
    return alone, looped


def duty_gain(blocks, level=0.25):
    """DC duty-cycle gain of the NSQ alone over the resistor ratio, from p_q over whole limit cycles
    at +-level of the NSQ full scale, as nsq_gain measures it."""
    duties = []
    for sign in (1, -1):
        bits = simulate(blocks, clocks=OSCILLATOR_CLOCKS, settle_clocks=SETTLE_CLOCKS // 4, integrator=False,
                        dc=sign * level * blocks.nsq_full_scale).bits
        rising = np.flatnonzero((bits[1:] > 0) & (bits[:-1] < 0)) + 1
        if len(rising) < 4:
            raise FigureError(f"{blocks.name}: NSQ alone does not oscillate at {sign * level:+} of its full scale")
        duties.append(float(np.mean(bits[rising[0]:rising[-1]] > 0)))
    return (duties[0] - duties[1]) / level


def sine_figures(blocks, seed=SEED):
    amplitude = blocks.full_scale * 10 ** (LEVEL_SINE_DBFS / 20)
    frequency = sine_frequency(blocks, SINE_CLOCKS, SINE_CYCLES)
    record = simulate(blocks, clocks=SINE_CLOCKS + FILTER_HISTORY, settle_clocks=SETTLE_CLOCKS,
                      amplitude=amplitude, frequency=frequency, noise_seed=seed)
    bits = record.bits.reshape(-1, 8)
    stream = bits[FILTER_HISTORY:].ravel()
    band_bin = int(math.floor(blocks.band * len(stream) / blocks.f_q + 1e-9))
    decimated = SINE_CLOCKS // DECIMATION
    decimated_band = int(math.floor(blocks.band * decimated / (blocks.f_s / DECIMATION) + 1e-9))
    return {
        "sndr_db": sndr(stream, SINE_CYCLES, band_bin),
        "sndr_count_db": sndr(sinc3(count_word(bits))[-decimated:], SINE_CYCLES, decimated_band),
        "sndr_weighted_db": sndr(sinc3(weighted_word(bits))[-decimated:], SINE_CYCLES, decimated_band),
        "fc_mhz": record.f_c / 1e6,
    }


def swing_figures(blocks, seed=SEED):
    """Peak of each OTA output from its common mode at -2 dBFS, and the 1/k factor it asks for."""
    amplitude = blocks.full_scale * 10 ** (LEVEL_SWING_DBFS / 20)
    frequency = sine_frequency(blocks, SWING_CLOCKS, SWING_CYCLES)
    record = simulate(blocks, clocks=SWING_CLOCKS, settle_clocks=SETTLE_CLOCKS, amplitude=amplitude,
                      frequency=frequency, noise_seed=seed)
    peak = max(record.output_max, -record.output_min) / 2
    return {"swing_v": peak, "one_over_k": linear.one_over_k(peak, ALLOWED_SWING)}


def range_figures(blocks, window, seed=SEED):
    """Figures of one range, each name holding {} where the range goes."""
    alone, looped = limit_cycles(blocks, seed)
    omega_loop = 2 * math.pi * looped.f_c
    sine = sine_figures(blocks, seed)
    swing = swing_figures(blocks, seed)
    return {
        "sndr_{}_db": sine["sndr_db"],
        "equation_9_{}_db": 10 * math.log10(linear.snr_equation_9(
            10 ** (LEVEL_SINE_DBFS / 20), L_EFF, blocks.f_q, looped.f_c, blocks.band)),
        "sndr_count_{}_db": sine["sndr_count_db"],
        "sndr_weighted_{}_db": sine["sndr_weighted_db"],
        "fc_alone_{}_mhz": alone.f_c / 1e6,
        "n_alone_{}": alone.slots_per_cycle,
        "fc_loop_{}_mhz": looped.f_c / 1e6,
        "n_loop_{}": looped.slots_per_cycle,
        "fc_loop_sine_{}_mhz": sine["fc_mhz"],
        "fc_formula_{}_mhz": linear.omega_c(blocks.loop_delay, blocks.omega_a) / (2 * math.pi) / 1e6,
        "fc_linear_alone_{}_mhz": linear.limit_cycle(blocks, integrator=False)[0] / (2 * math.pi) / 1e6,
        "fc_linear_loop_{}_mhz": linear.limit_cycle(blocks, integrator=True)[0] / (2 * math.pi) / 1e6,
        "k_app_{}": linear.k_app(omega_loop, blocks.omega_a),
        "duty_gain_{}": duty_gain(blocks),
        "duty_gain_leak_estimate_{}": 1 - blocks.omega_a * blocks.loop_delay,
        "ntf_slope_{}_db_decade": linear.ntf_slope(blocks, omega_loop),
        "swing_{}_v": swing["swing_v"],
        "swing_estimate_{}_v": linear.integrator_swing(blocks, 10 ** (LEVEL_SWING_DBFS / 20), looped.f_c),
        "one_over_k_{}": swing["one_over_k"],
        f"mean_{window * 1e9:.0f}ns_wander_{{}}_pct": worst_wander(looped.bits, int(round(window / blocks.t_q))),
        "noise_estimate_{}_nv_rthz": blocks.noise_density * 1e9,
    }


def run(blocks=None, seed=SEED):
    """Figures of both ranges as the model bench prints them."""
    blocks = blocks or typical()
    results = {}
    for range_name in ("fast", "slow"):
        for name, value in range_figures(blocks[range_name], WINDOW[range_name], seed).items():
            results[name.format(range_name)] = value
    results["thermal_noise"] = NOISE_LABEL
    return results
