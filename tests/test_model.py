import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

import modulator_dc
from model import figures, linear, tustin
from model.__main__ import main as model_main
from model.loop import simulate
from model.parameters import typical_fast, typical_slow
from model.sizing import chain_delay_for, slots_alone
from model.studies import loop_slowdown, slow_cold_estimate

OMEGA = np.logspace(-2, 1, 301)
CLOSED_G = ([0.34, 0.67], [1.0, 0.67])
CLOSED_F = ([0.67, 0.0], [1.0, 0.67])
PLANNED_N = range(9, 14)


def relay(t_d, ratio=100.0, omega_a=None):
    """NSQ reduced to the A node, one direct G branch and a fixed delay, sampled finely with no latency."""
    omega_a = omega_a or math.pi / (2 * t_d) / ratio
    return replace(typical_fast(), r_x=1e12, r_f=1e12, c_f=1e-15, r_g_tee=1e12, r_eld=1e12, r_g_direct=50e3,
                   g_sink=0.0, c_a=1 / (50e3 * omega_a), comparator_rise=0.0, comparator_fall=0.0,
                   slope_exponent=0.0, chain_delay=t_d, latency_rise=0.0, latency_fall=0.0, f_q=160e9)


def duty_over_cycles(bits):
    rising = np.flatnonzero((bits[1:] > 0) & (bits[:-1] < 0)) + 1
    assert len(rising) >= 10, "fewer than ten limit cycles"
    return float(np.mean(bits[rising[0]:rising[-1]] > 0))


def relative_error(values, reference):
    return np.max(np.abs(np.abs(values) / np.abs(reference) - 1)), np.max(np.abs(np.angle(values) / np.angle(reference) - 1))


# TUSTIN NETWORKS

def test_normalized_f_matches_closed_form():
    _, f = tustin.noise_shaping_networks()
    magnitude, phase = relative_error(tustin.response(f, OMEGA), tustin.response(CLOSED_F, OMEGA))
    assert magnitude < 0.01 and phase < 0.01


@pytest.mark.xfail(strict=True, reason="Tustin's method gives G(s) = (s/3 + 2/3)/(s + 2/3), whose high-frequency "
                   "gain of 1/3 the closed form rounds to 0.34: |G| reads 1.9% low at 10 rad/s and more than 1% low "
                   "above 1.6 rad/s, its phase 2.5% off (0.52 deg)")
def test_normalized_g_matches_closed_form():
    g, _ = tustin.noise_shaping_networks()
    magnitude, phase = relative_error(tustin.response(g, OMEGA), tustin.response(CLOSED_G, OMEGA))
    assert magnitude < 0.01 and phase < 0.01


def test_tustin_image_maps_back_with_scipy():
    numerator, denominator = tustin.tustin_to_continuous(*tustin.LOW_PASS_FIRST_ORDER, period=2.5)
    back_numerator, back_denominator = signal.bilinear(numerator, denominator, fs=1 / 2.5)
    scale = back_denominator[0]
    assert np.allclose(back_numerator / scale, [1.0, 0.0], atol=1e-12)
    assert np.allclose(back_denominator / scale, [1.0, -1.0], atol=1e-12)


def test_g_and_f_sum_to_one():
    g, f = tustin.noise_shaping_networks()
    assert np.allclose(tustin.response(g, OMEGA) + tustin.response(f, OMEGA), 1.0, atol=1e-12)


def test_denormalized_networks_have_the_netlist_time_constant():
    blocks = typical_fast()
    period = tustin.network_period(blocks.network_tau)
    for transfer, tau in zip(tustin.noise_shaping_networks(), (blocks.network_tau, blocks.r_f * blocks.c_f)):
        poles = np.roots(tustin.denormalize(transfer, period)[1])
        assert len(poles) == 1 and abs(-1 / poles[0].real / tau - 1) < 0.01
    assert abs(blocks.network_tau - 6e-9) < 0.01 * 6e-9


# LINEARIZED NSQ

def test_omega_c_formula_near_pi_over_2td():
    t_d = 1.5e-9
    omega_a = math.pi / (2 * t_d) / 100
    assert abs(linear.omega_c(t_d, omega_a) / linear.omega_c_large_ratio(t_d) - 1) < 0.01
    assert abs(linear.phase_condition(linear.omega_c(t_d, omega_a), omega_a, t_d)) < 1e-9
    assert linear.k_app(3.0, 4.0) == pytest.approx(1.25)
    assert abs(linear.delay_tustin(1j * 1e9, t_d)) == pytest.approx(1.0)


@pytest.mark.parametrize("t_d", [1.0e-9, 1.5e-9])
def test_time_domain_fc_near_pi_over_2td(t_d):
    blocks = relay(t_d)
    record = simulate(blocks, clocks=3000, settle_clocks=300, integrator=False, substeps=4)
    omega = 2 * math.pi * record.f_c
    assert record.cycles >= 15
    assert abs(omega / linear.omega_c_large_ratio(t_d) - 1) < 0.02
    assert abs(omega / linear.omega_c(t_d, blocks.omega_a) - 1) < 0.01


def test_time_domain_locks_to_f_q_over_n():
    blocks = replace(typical_fast(), comparator_rise=0.7e-9, comparator_fall=0.7e-9, slope_exponent=0.0,
                     latency_rise=0.52e-9, latency_fall=0.52e-9)
    delays = np.linspace(0.1e-9, 1.3e-9, 25)
    slots = np.array([slots_alone(blocks, delay) for delay in delays])
    locked = np.abs(slots - np.round(slots)) < 0.005 * slots
    assert np.count_nonzero(locked) >= 0.8 * len(slots)
    assert len(set(np.round(slots[locked]).astype(int))) >= 5
    assert np.all(np.diff(slots) > -0.02)


def test_dc_duty_gain_below_resistor_ratio_by_the_leak():
    t_d = 1.0e-9
    blocks = relay(t_d, omega_a=1e8)
    level = 0.25 * blocks.nsq_full_scale
    duties = [duty_over_cycles(simulate(blocks, clocks=3000, settle_clocks=300, integrator=False, substeps=4,
                                        dc=dc).bits) for dc in (level, -level)]
    gain = (duties[0] - duties[1]) / 0.25
    assert abs(gain - (1 - blocks.omega_a * t_d)) < 0.02


def test_typical_nsq_gain_below_resistor_ratio():
    blocks = typical_fast()
    level = 0.25 * blocks.nsq_full_scale
    duties = [duty_over_cycles(simulate(blocks, clocks=1000, settle_clocks=100, integrator=False, dc=dc).bits)
              for dc in (level, -level)]
    gain = (duties[0] - duties[1]) / 0.25
    assert 0.85 < gain < 0.99
    assert figures.duty_gain(blocks) == pytest.approx(gain, abs=0.01)


def test_ntf_of_the_nsq_alone():
    s = 1j * np.array([1e6, 1e7])
    assert np.allclose(linear.ntf_nsq(s, 10.0, 1.0, 1.0, 1.0), 1 / 11)
    assert np.allclose(linear.ntf_loop(10.0, 1.0, 1.0, 0.0, 1.0, 0.0), 1 / 11)


# WHOLE LOOP

def test_outer_loop_slows_the_limit_cycle():
    for blocks in (typical_fast(), typical_slow()):
        alone, looped = figures.limit_cycles(blocks)
        assert looped.slots_per_cycle > alone.slots_per_cycle


def test_loop_slowdown_at_slow_cold_against_transistors():
    transistors = {1: 26.8, 2: 20.8, 4: 18.7}
    rows = loop_slowdown(slow_cold_estimate(), clocks=3000, settle_clocks=400)
    for row in rows:
        assert abs(row["n_loop"] / transistors[row["cint_scale"]] - 1) < 0.08


@pytest.mark.xfail(strict=True, reason="the model's loop runs at 13.2 slots a cycle at typ against 16.8 in the "
                   "transistor loop at zero input (21% short), with the NSQ alone at 11.2 slots in both")
def test_loop_limit_cycle_at_typ_against_transistors():
    _, looped = figures.limit_cycles(typical_fast())
    assert abs(looped.slots_per_cycle / 16.8 - 1) < 0.08


def test_one_over_k_scaling_sets_the_swing_and_keeps_the_loop():
    blocks = typical_fast()
    swing = figures.swing_figures(blocks)
    scaled = linear.scaled_integrator(blocks, swing["one_over_k"])
    assert figures.swing_figures(scaled)["swing_v"] == pytest.approx(figures.ALLOWED_SWING, rel=0.03)
    before, after = (figures.limit_cycles(case)[1].slots_per_cycle for case in (blocks, scaled))
    assert after == pytest.approx(before, rel=0.02)


def test_integrator_swing_estimate_against_the_loop():
    for blocks in (typical_fast(), typical_slow()):
        _, looped = figures.limit_cycles(blocks)
        estimate = linear.integrator_swing(blocks, 10 ** (figures.LEVEL_SWING_DBFS / 20), looped.f_c)
        assert estimate == pytest.approx(figures.swing_figures(blocks)["swing_v"], rel=0.25)
    assert linear.integrator_swing(typical_fast(), 0.0, 1e8) == pytest.approx(0.991 / 20e3 / (2 * 0.5e-12 * 1e8) / 4)


def test_raised_cosine_means_match_modulator_dc():
    stream = np.sign(np.random.default_rng(3).normal(size=500))
    assert np.allclose(figures.hann_mean(stream, 80), modulator_dc.hann_mean(stream, 80))


@pytest.mark.xfail(strict=True, reason="worst wander at zero input over 2048 clocks after 512, seed 1, chain delay "
                   "at the nearest lock of the NSQ alone: the fast 50 ns mean reads 1.66, 1.16, 1.16, 1.09 and 1.35% "
                   "at f_Q/9 to f_Q/13, the slow 200 ns mean 1.62, 1.98, 0.97, 1.06 and 2.06%")
def test_raised_cosine_means_within_one_percent_at_planned_n():
    wander = {}
    for blocks, window, delays in ((typical_fast(), 50e-9, np.linspace(0.2e-9, 1.6e-9, 29)),
                                   (typical_slow(), 200e-9, np.linspace(2.0e-9, 7.0e-9, 26))):
        for n in PLANNED_N:
            delay, _ = chain_delay_for(blocks, n, delays)
            record = simulate(replace(blocks, chain_delay=delay), clocks=2048, settle_clocks=512, noise_seed=1)
            assert record.cycles >= 500
            wander[blocks.name, n] = figures.worst_wander(record.bits, int(round(window / blocks.t_q)))
    assert max(wander.values()) <= 1.0, wander


def test_sndr_against_equation_9():
    blocks = typical_fast()
    _, looped = figures.limit_cycles(blocks)
    sndr = figures.sine_figures(blocks)["sndr_db"]
    predicted = 10 * math.log10(linear.snr_equation_9(0.5, 2, blocks.f_q, looped.f_c, blocks.band))
    assert abs(sndr - predicted) < 6.0


# FIGURES

def test_sndr_of_a_known_signal():
    length, signal_bin, band_bin = 8192, 41, 400
    noise = np.random.default_rng(5).normal(0.0, 1e-3, length)
    stream = 0.5 * np.sin(2 * np.pi * signal_bin * np.arange(length) / length) + noise
    expected = 10 * math.log10(0.125 / (1e-6 * band_bin / (length / 2)))
    assert figures.sndr(stream, signal_bin, band_bin) == pytest.approx(expected, abs=0.5)
    with pytest.raises(figures.FigureError):
        figures.sndr(stream, band_bin + 5, band_bin)


def test_decimator_words():
    bits = -np.ones((3, 8))
    bits[1, 2] = 1
    assert list(figures.count_word(bits)) == [0, 1, 0]
    assert list(figures.weighted_word(bits)) == [0, 6, 2]
    assert figures.weighted_word(np.ones((2, 8)))[1] == 64
    assert figures.sinc3(np.ones(40))[-1] == 125


def test_worst_wander_of_a_step():
    stream = np.r_[np.zeros(400), 0.02 * np.ones(400)]
    assert figures.worst_wander(stream, 80) == pytest.approx(1.0, abs=0.05)
    with pytest.raises(figures.FigureError):
        figures.worst_wander(stream[:100], 80)


def test_command_prints_both_ranges(capsys):
    assert model_main([]) == 0
    lines = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    for name in ("sndr_fast_db", "sndr_slow_db", "fc_loop_fast_mhz", "n_alone_slow", "equation_9_fast_db",
                 "sndr_count_fast_db", "sndr_weighted_slow_db", "mean_50ns_wander_fast_pct",
                 "mean_200ns_wander_slow_pct", "swing_fast_v", "ntf_slope_slow_db_decade"):
        assert math.isfinite(float(lines[name]))
    assert lines["thermal_noise"].startswith("estimate")
