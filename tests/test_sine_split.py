import numpy as np
import pytest

import sine_split

FS = 200e6
CLOCKS = 256
CYCLES = 3
SLOT = 1 / (8 * FS)
LATENCY = 500e-12
VREF = 1.0
LOG = dict(vdd=1.2, f_in_hz=CYCLES * FS / CLOCKS, fs_hz=FS, band_hz=5e6, record_start_ns=20, clocks=CLOCKS,
           range="fast")


def stream(count, seed=5):
    index = np.arange(count)
    generator = np.random.default_rng(seed)
    sine = 0.5 * np.sin(2 * np.pi * CYCLES * index / (8 * CLOCKS))
    return np.where(sine + generator.uniform(-1, 1, count) > 0, 1.0, -1.0)


def split_record(signals, drive_gain=1.0):
    period = 1 / FS
    edges = 0.3e-9 + period * np.arange(CLOCKS + 12)
    first = np.searchsorted(edges, 20e-9)
    values = np.zeros((len(edges), 8))
    values[first:first + CLOCKS] = stream(8 * CLOCKS).reshape(-1, 8)
    values[values == 0] = -1
    stop = edges[-1] + period
    bits = signals.grid(signals.bits(edges, np.roll(values, 1, axis=0), stop))

    samples = values.ravel()
    instants = edges[0] + SLOT * np.arange(len(samples))
    levels = (samples + 1) / 2
    change = np.flatnonzero(np.diff(levels)) + 1
    p = signals.logic(instants[change] - 100e-12, levels[change], stop, initial=levels[0])
    pq = signals.logic(instants[change] + LATENCY, levels[change], stop, initial=levels[0])
    time = np.linspace(0, stop, 400001)
    pq_value = np.interp(time, *pq)
    level = pq_value / signals.vdd
    columns = {"time": time, "clk0": np.interp(time, *bits_clock(bits)), "p": np.interp(time, *p), "pq": pq_value,
               "dacp_drive": VREF * (1 - level) * drive_gain, "dacn_drive": VREF * level * drive_gain,
               "vgp": 1e-4 * np.sin(2e7 * time), "vgn": np.zeros_like(time), "vref": np.full_like(time, VREF)}
    return bits, columns


def bits_clock(bits):
    return bits["time"], bits["v(clk0)"]


def test_ideal_loop_puts_its_whole_error_in_the_shaping(run_folder, signals):
    bits, split = split_record(signals)
    run_folder.log(**LOG)
    run_folder.write("sine.txt", bits)
    run_folder.write("split.txt", split)
    result = run_folder.run(sine_split.main)
    assert result.code == 0, result.error
    figures = result.figures
    assert figures["latency_ps"] == pytest.approx(LATENCY * 1e12, abs=1)
    assert figures["sndr_pq_db"] == pytest.approx(figures["sndr_bits_db"], abs=0.2)
    assert figures["sndr_drive_db"] == pytest.approx(figures["sndr_bits_db"], abs=0.2)
    assert figures["timing_dbc"] < -50 and figures["driver_dbc"] < -50


def test_drive_level_error_reads_as_gain_and_not_as_error(run_folder, signals):
    bits, split = split_record(signals, drive_gain=1.01)
    run_folder.log(**LOG)
    run_folder.write("sine.txt", bits)
    run_folder.write("split.txt", split)
    result = run_folder.run(sine_split.main)
    assert result.code == 0, result.error
    assert result.figures["driver_gain"] == pytest.approx(1.01, abs=1e-4)
    assert result.figures["driver_dbc"] < -50


def test_in_band_tone_on_the_drive_reads_as_driver_error(run_folder, signals):
    bits, split = split_record(signals)
    # 0.005 of full scale at 5 cycles a record, against the signal's 0.5: -40 dBc
    tone = 0.0025 * VREF * np.sin(2 * np.pi * 5 * FS / CLOCKS * split["time"])
    split["dacn_drive"] = split["dacn_drive"] + tone
    split["dacp_drive"] = split["dacp_drive"] - tone
    run_folder.log(**LOG)
    run_folder.write("sine.txt", bits)
    run_folder.write("split.txt", split)
    result = run_folder.run(sine_split.main)
    assert result.code == 0, result.error
    assert result.figures["driver_dbc"] == pytest.approx(-40, abs=1.0)


def test_missing_drive_column_fails(run_folder, signals):
    bits, split = split_record(signals)
    del split["dacn_drive"]
    run_folder.log(**LOG)
    run_folder.write("sine.txt", bits)
    run_folder.write("split.txt", split)
    result = run_folder.run(sine_split.main)
    assert result.code == 1
    assert "missing column dacn_drive" in result.error
