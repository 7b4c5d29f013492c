import numpy as np
import pytest

import pq_timing

FS = 200e6
SLOT = 1 / (8 * FS)
CLOCK_START = 1.0e-9
LOG = dict(vdd=1.2, fs_hz=FS, record_start_ns=0.5)


def pulse_train(count=60, seed=3):
    """p edges at random times, alternating rise and fall, 1.3 to 3.1 ns apart."""
    generator = np.random.default_rng(seed)
    gaps = generator.uniform(1.3e-9, 3.1e-9, 2 * count)
    return 2e-9 + np.cumsum(gaps)


def rebuilt(p_edges, rise_latency, fall_latency, pushed=None, push=0.0):
    """p_q edges on the sampling grid after each p edge, with the given latencies."""
    taken = CLOCK_START + np.ceil((p_edges - CLOCK_START) / SLOT) * SLOT
    latency = np.where(np.arange(len(p_edges)) % 2 == 0, rise_latency, fall_latency)
    edges = taken + latency
    if pushed is not None:
        edges[pushed] += push
    return edges


def record(signals, p_edges, q_edges):
    stop = q_edges[-1] + 5e-9
    levels = np.arange(len(p_edges)) % 2 == 0
    period = 1 / FS
    clock_edges = CLOCK_START + period / 2 * np.arange(int(stop * 2 * FS))
    waves = {
        "v(clk0)": signals.logic(clock_edges, np.arange(len(clock_edges)) % 2 == 0, stop),
        "v(p)": signals.logic(p_edges, levels, stop),
        "v(pq)": signals.logic(q_edges, levels, stop),
    }
    return signals.grid(waves)


def test_latencies_slot_deviation_and_loop_frequency(run_folder, signals):
    p_edges = pulse_train()
    q_edges = rebuilt(p_edges, 500e-12, 512e-12, pushed=41, push=150e-12)
    run_folder.log(**LOG)
    run_folder.write("pq.txt", record(signals, p_edges, q_edges))
    result = run_folder.run(pq_timing.main)
    assert result.code == 0, result.error
    assert result.figures["pq_rise_latency_ps"] == pytest.approx(500, abs=0.5)
    assert result.figures["pq_fall_latency_ps"] == pytest.approx(512, abs=0.5)
    assert result.figures["pq_edge_deviation_ps"] == pytest.approx(150, abs=1)
    rises = p_edges[::2]
    expected = (len(rises) - 1) / (rises[-1] - rises[0]) * 1e-6
    assert result.figures["fc_loop_mhz"] == pytest.approx(expected, rel=1e-5)


def test_one_late_slot_shows_as_spread(run_folder, signals):
    p_edges = pulse_train(count=120)
    q_edges = rebuilt(p_edges, 450e-12, 450e-12)
    slots = np.round((q_edges - CLOCK_START - 450e-12) / SLOT).astype(int) % 8
    q_edges[slots == 5] += 7e-12
    run_folder.log(**LOG)
    run_folder.write("pq.txt", record(signals, p_edges, q_edges))
    result = run_folder.run(pq_timing.main)
    assert result.code == 0, result.error
    assert result.figures["pq_slot_spread_ps"] == pytest.approx(7, abs=0.3)
    assert result.figures["pq_edge_deviation_ps"] < 0.5


def test_swapped_rise_and_fall_latencies_swap_the_figures(run_folder, signals):
    p_edges = pulse_train()
    run_folder.log(**LOG)
    run_folder.write("pq.txt", record(signals, p_edges, rebuilt(p_edges, 530e-12, 480e-12)))
    result = run_folder.run(pq_timing.main)
    assert result.code == 0, result.error
    assert result.figures["pq_rise_latency_ps"] == pytest.approx(530, abs=0.5)
    assert result.figures["pq_fall_latency_ps"] == pytest.approx(480, abs=0.5)


def test_too_few_edges_fail(run_folder, signals):
    p_edges = pulse_train(count=5)
    run_folder.log(**LOG)
    run_folder.write("pq.txt", record(signals, p_edges, rebuilt(p_edges, 500e-12, 500e-12)))
    result = run_folder.run(pq_timing.main)
    assert result.code == 1
    assert "edges of p_q" in result.error


def test_missing_pq_column_fails(run_folder, signals):
    p_edges = pulse_train()
    columns = record(signals, p_edges, rebuilt(p_edges, 500e-12, 500e-12))
    del columns["v(pq)"]
    run_folder.log(**LOG)
    run_folder.write("pq.txt", columns)
    result = run_folder.run(pq_timing.main)
    assert result.code == 1
    assert "missing column pq" in result.error
