import math

import numpy as np
import pytest

import model_bench
from model_bench import (comparator_figures, core_node, noise_figures, sampler_figures, threshold_level,
                         typical_header)
from waveform import MeasurementError

VDD = 1.2
NOISE_TEXT = """inoise_total = 1.0000000000e-04
inoise_total_n.xintegrator.xnetwork.xinputp.nr1 = 4.0000000000e-05
inoise_total_n.xintegrator.xnetwork.xinputp.nr1_body thermal noise = 3.9000000000e-05
inoise_total_n.xintegrator.xnetwork.xinputn.nr1 = 4.0000000000e-05
inoise_total_n.xintegrator.xnetwork.xshuntp.nr1 = 3.0000000000e-05
inoise_total_n.xintegrator.xnetwork.xshuntn.nr1 = 3.0000000000e-05
inoise_total_n.xdacp.nr1 = 2.0000000000e-05
inoise_total_n.xdacn.nr1 = 2.0000000000e-05
inoise_total_n.xintegrator.xota.xinputp.nsg13_lv_pmos = 5.0000000000e-05
"""


# NOISE

def test_noise_density_and_resistor_share(tmp_path):
    path = tmp_path / "noise_fast.txt"
    path.write_text(NOISE_TEXT)
    density, share = noise_figures(path, 1e6, 5e6)
    assert density == pytest.approx(1e-4 / 2e3)
    assert share == pytest.approx((2 * 16 + 2 * 9 + 2 * 4) / 100)


@pytest.mark.parametrize("change", [
    ("inoise_total_n.xdacn.nr1 = 2.0000000000e-05\n", ""),
    ("inoise_total_n.xdacn.nr1 = 2.0000000000e-05", "inoise_total_n.xdacn.nr1 = 0.0000000000e+00"),
    ("inoise_total = 1.0000000000e-04", "inoise_total = 1.0e-04x"),
    ("inoise_total = 1.0000000000e-04\n", ""),
], ids=["silent_missing", "silent_zero", "garbled", "no_total"])
def test_noise_fails_on_silent_or_garbled_input(tmp_path, change):
    path = tmp_path / "noise_fast.txt"
    path.write_text(NOISE_TEXT.replace(*change))
    with pytest.raises(MeasurementError):
        noise_figures(path, 1e6, 5e6)


def test_noise_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        noise_figures(tmp_path / "noise_slow.txt", 1e4, 1e6)


# COMPARATOR

def comparator_record(slopes, cycles, half, offset, delays, chains):
    """A-node triangle about offset, and the comparator output and p after each crossing.

    delays and chains map 'rise' and 'fall' to a function of the slope.
    """
    step = 5e-12
    vertices_t, vertices_a, time = [0.0, 1e-9], [offset - 1e-3, offset - 1e-3], 1e-9
    crossings = []
    for slope in slopes:
        peak = slope * half / 2
        time += half / 2
        vertices_t.append(time)
        vertices_a.append(offset - peak)
        for _ in range(cycles):
            crossings += [(time + half / 2, "rise", slope), (time + 3 * half / 2, "fall", slope)]
            vertices_t += [time + half, time + 2 * half]
            vertices_a += [offset + peak, offset - peak]
            time += 2 * half
    time += 3 * half
    vertices_t.append(time)
    vertices_a.append(vertices_a[-1])
    grid = np.arange(0, time, step)
    a = np.interp(grid, vertices_t, vertices_a)

    out_level, p_level = np.ones_like(grid) * VDD, np.zeros_like(grid)
    for crossing, edge, slope in crossings:
        total = delays[edge](slope)
        chain = chains[edge]
        output_edge, p_edge = crossing + total - chain, crossing + total
        out_level[grid >= output_edge] = 0 if edge == "rise" else VDD
        p_level[grid >= p_edge] = VDD if edge == "rise" else 0
    return grid, a, out_level, p_level


LAW = {"rise": lambda slope: 0.6e-9 * (15e6 / slope) ** 0.3 + 0.5e-9,
       "fall": lambda slope: 0.5e-9 * (15e6 / slope) ** 0.3 + 0.4e-9}
CHAINS = {"rise": 0.5e-9, "fall": 0.4e-9}


def test_comparator_delays_slopes_and_chain():
    slopes = (8e6, 16e6, 32e6)
    time, a, out, p = comparator_record(slopes, 3, 3.5e-9, -4e-3, LAW, CHAINS)
    figures = comparator_figures(time, a, out, p, -4e-3, VDD / 2, len(slopes), cycles=3)
    for number, slope in enumerate(slopes, start=1):
        for edge in ("rise", "fall"):
            assert figures[f"slope_{edge}_{number}_mv_ns"] == pytest.approx(slope * 1e-6, rel=1e-3)
            assert figures[f"delay_{edge}_{number}_ns"] == pytest.approx(LAW[edge](slope) * 1e9, abs=0.006)
            assert figures[f"comparator_{edge}_{number}_ns"] == pytest.approx(
                (LAW[edge](slope) - CHAINS[edge]) * 1e9, abs=0.006)
    assert figures["chain_rise_ns"] == pytest.approx(0.5, abs=0.006)
    assert figures["chain_fall_ns"] == pytest.approx(0.4, abs=0.006)


def test_comparator_swapped_edge_fails():
    time, a, out, p = comparator_record((8e6, 16e6), 3, 3.5e-9, 0.0, LAW, CHAINS)
    with pytest.raises(MeasurementError):
        comparator_figures(time, a, out, VDD - p, 0.0, VDD / 2, 2, cycles=3)


def test_comparator_missing_crossings_fail():
    time, a, out, p = comparator_record((8e6, 16e6), 3, 3.5e-9, 0.0, LAW, CHAINS)
    with pytest.raises(MeasurementError):
        comparator_figures(time, a, out, p, 0.0, VDD / 2, 3, cycles=3)


def test_comparator_threshold_outside_the_swing_fails():
    time, a, out, p = comparator_record((8e6, 16e6), 3, 3.5e-9, 0.0, LAW, CHAINS)
    with pytest.raises(MeasurementError):
        comparator_figures(time, a, out, p, 0.5, VDD / 2, 2, cycles=3)


def test_threshold_from_both_edges_of_the_probe():
    time = np.linspace(0, 40e-9, 40001)
    a = np.interp(time, [0, 5e-9, 17e-9, 29e-9, 40e-9], [-0.06, -0.06, 0.06, -0.06, -0.06])
    # switches 0.5 ns after a passes -4 mV up and 0.3 ns after it passes back down
    out = np.where((time > 5e-9 + 0.056 / 0.01 * 1e-9 + 0.5e-9) & (time < 17e-9 + 0.064 / 0.01 * 1e-9 + 0.3e-9), 0, VDD)
    assert threshold_level(time, a, out, VDD / 2) * 1e3 == pytest.approx(-4 + 0.01e9 * (0.5e-9 - 0.3e-9) / 2 * 1e3,
                                                                         abs=0.05)
    with pytest.raises(MeasurementError):
        threshold_level(time, a, np.full_like(time, VDD), VDD / 2)


def test_triangle_slopes_and_turns():
    for range_name, slopes in model_bench.SLOPES.items():
        vertices = model_bench.triangle(range_name)
        crossings = sum(1 for (_, low), (_, high) in zip(vertices, vertices[1:]) if low < 0 < high)
        assert crossings == len(slopes) * model_bench.CYCLES
        gradients = {round(abs(b - a) / (t1 - t0) / 1e6, 6) for (t0, a), (t1, b) in zip(vertices, vertices[1:]) if b != a}
        assert gradients == {round(slope / 1e6, 6) for slope in slopes}
        wave = model_bench.input_wave(vertices, 1e-12)
        assert all(later[0] > earlier[0] for earlier, later in zip(wave, wave[1:]))


# SAMPLER

def sampler_record(range_name, rise, fall):
    """p pulses of the bench pattern and p_q after each instant with the given latencies per slot."""
    slot, _, start, instants, stop = model_bench.sampler_pattern(range_name)
    grid = np.arange(0, stop, 2e-12)
    p, pq = np.zeros_like(grid), np.zeros_like(grid)
    for instant in instants:
        p[(grid >= start + (instant - 0.5) * slot) & (grid < start + (instant + 0.5) * slot)] = VDD
        up = start + instant * slot + rise[instant % 8]
        down = start + (instant + 1) * slot + fall[(instant + 1) % 8]
        pq[(grid >= up) & (grid < down)] = VDD
    return grid, p, pq, start, slot, instants


def test_sampler_latencies_and_slot_offsets():
    rise = 520e-12 + np.array([0, 1, 2, 3, 10, 11, 12, 13]) * 1e-12
    fall = 500e-12 + np.array([8, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    time, p, pq, start, slot, instants = sampler_record("fast", rise, fall)
    figures = sampler_figures(time, p, pq, start, slot, instants, VDD / 2)
    assert figures["latency_rise_ps"] == pytest.approx(526.5, abs=1.5)
    assert figures["latency_fall_ps"] == pytest.approx(501.0, abs=1.5)
    expected = ((rise - rise.mean()) + (fall - fall.mean())) / 2 * 1e12
    for index in range(8):
        assert figures[f"offset_slot{index}_ps"] == pytest.approx(expected[index], abs=1.5)


def test_sampler_missing_edge_fails():
    rise = np.full(8, 520e-12)
    time, p, pq, start, slot, instants = sampler_record("slow", rise, rise)
    pq[time > start + (instants[-1] - 1) * slot] = 0
    with pytest.raises(MeasurementError):
        sampler_figures(time, p, pq, start, slot, instants, VDD / 2)


# DECKS

def test_typical_header_replaces_the_corner():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n"
              ".temp 85\n.param vdd=1.08\n")
    text = typical_header(header)
    assert "cornerRES.lib res_typ" in text and "cornerCAP.lib cap_typ" in text and ".temp 27\n" in text
    assert "mos_ss" in text and "res_wcs" not in text


def test_typical_header_needs_each_line():
    with pytest.raises(MeasurementError):
        typical_header(".lib /kit/cornerRES.lib res_wcs\n.temp 85\n")


def test_core_node_follows_the_netlist():
    assert core_node(".subckt nsq_core xp\nX1 xquantizer_ap vss cap_cmim\n", "ap") == "xcore.xquantizer_ap"
    assert core_node(".subckt nsq_core xp\nxquantizer xp xn nsq\n", "ap") == "xcore.xquantizer.ap"


def test_written_figures_must_be_finite(tmp_path):
    model_bench.write_figures(tmp_path, {"offset_mv": -4.5})
    assert (tmp_path / "figures.txt").read_text() == "offset_mv = -4.5\n"
    with pytest.raises(MeasurementError):
        model_bench.write_figures(tmp_path, {"offset_mv": math.nan})
