import math

import numpy as np
import pytest

import sndr

FS = 200e6
CLOCKS = 4096
CYCLES = 37
LOG = dict(vdd=1.2, f_in_hz=CYCLES * FS / CLOCKS, fs_hz=FS, band_hz=100e6, record_start_ns=20,
           clocks=CLOCKS, range="fast")


def sine_record(signals, stream, clocks=CLOCKS + 8, period=1 / FS):
    """clk0 from 0.3 ns on; stream(n) gives the output for held sample n counted from the first
    rising edge after 20 ns."""
    edges = 0.3e-9 + period * np.arange(clocks)
    first = np.searchsorted(edges, 20e-9)
    index = np.arange(8 * clocks).reshape(-1, 8) - 8 * first
    stop = edges[-1] + period * 0.8
    return signals.grid(signals.bits(edges, stream(index), stop))


def dithered_sine(amplitude, offset=0.0, seed=7, cycles=CYCLES):
    """Comparator with uniform dither over +-1: the mean output is the input, the rest is white noise."""
    def stream(index):
        generator = np.random.default_rng(seed)
        sine = offset + amplitude * np.sin(2 * np.pi * cycles * index / (8 * CLOCKS))
        return np.where(sine + generator.uniform(-1, 1, index.shape) > 0, 1.0, -1.0)
    return stream


def square_wave(index):
    return np.where(np.sin(2 * np.pi * CYCLES * index / (8 * CLOCKS)) >= 0, 1.0, -1.0)


@pytest.fixture
def sine_folder(run_folder, signals):
    run_folder.log(**LOG)
    run_folder.write("sine.txt", sine_record(signals, dithered_sine(0.9, offset=0.05)))
    return run_folder


def test_sine_with_white_noise_gives_the_expected_sndr(sine_folder):
    result = sine_folder.run(sndr.main)
    assert result.code == 0, result.error
    # noise power 1 - 0.05^2 - 0.9^2 / 2, of which 100 MHz over 800 MHz falls in the band
    noise = (1 - 0.05 ** 2 - 0.9 ** 2 / 2) * 100e6 / 800e6
    assert result.figures["sndr_fast_db"] == pytest.approx(10 * math.log10(0.9 ** 2 / 2 / noise), abs=0.5)
    assert result.figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.9), abs=0.2)


def test_tone_in_bin_2_beside_an_offset_gives_the_expected_sndr(run_folder, signals):
    # the record's mean is taken out, so the offset's DC does not reach bin 1 under the tone
    run_folder.log(**dict(LOG, f_in_hz=2 * FS / CLOCKS))
    run_folder.write("sine.txt", sine_record(signals, dithered_sine(0.9, offset=0.2, cycles=2)))
    result = run_folder.run(sndr.main)
    assert result.code == 0, result.error
    noise = (1 - 0.2 ** 2 - 0.9 ** 2 / 2) * 100e6 / 800e6
    assert result.figures["sndr_fast_db"] == pytest.approx(10 * math.log10(0.9 ** 2 / 2 / noise), abs=0.5)


def test_square_wave_counts_in_band_harmonics_as_distortion(run_folder, signals):
    # harmonics 3 and 5 fall inside a band of 6 f_in, harmonic 7 does not
    run_folder.log(**dict(LOG, band_hz=6 * LOG["f_in_hz"]))
    run_folder.write("sine.txt", sine_record(signals, square_wave))
    result = run_folder.run(sndr.main)
    assert result.code == 0, result.error
    assert result.figures["sndr_fast_db"] == pytest.approx(10 * math.log10(1 / (1 / 9 + 1 / 25)), abs=0.1)
    assert result.figures["signal_dbfs"] == pytest.approx(20 * math.log10(4 / math.pi), abs=0.05)


def test_slow_range_prints_the_slow_figure(sine_folder):
    sine_folder.log(**dict(LOG, range="slow"))
    result = sine_folder.run(sndr.main)
    assert result.code == 0, result.error
    assert "sndr_slow_db" in result.figures and "sndr_fast_db" not in result.figures


def test_non_coherent_input_frequency_fails(sine_folder):
    sine_folder.log(**dict(LOG, f_in_hz=(CYCLES + 0.5) * FS / CLOCKS))
    result = sine_folder.run(sndr.main)
    assert result.code == 1
    assert result.figures == {}
    assert "whole number" in result.error


def test_record_with_fewer_clocks_than_asked_fails(sine_folder):
    sine_folder.log(**dict(LOG, clocks=2 * CLOCKS))
    result = sine_folder.run(sndr.main)
    assert result.code == 1
    assert "clocks" in result.error


def test_clock_that_does_not_match_fs_fails(run_folder, signals):
    run_folder.log(**LOG)
    run_folder.write("sine.txt", sine_record(signals, square_wave, period=1.01 / FS))
    result = run_folder.run(sndr.main)
    assert result.code == 1
    assert "fs_hz" in result.error


def test_missing_bit_column_fails(run_folder, signals):
    run_folder.log(**LOG)
    columns = sine_record(signals, square_wave)
    del columns["v(bit7)"]
    run_folder.write("sine.txt", columns)
    result = run_folder.run(sndr.main)
    assert result.code == 1
    assert "missing column bit7" in result.error


def test_garbled_line_fails(sine_folder):
    path = sine_folder.path / "sine.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:20] + "#" + lines[5][21:]
    path.write_text("\n".join(lines) + "\n")
    result = sine_folder.run(sndr.main)
    assert result.code == 1
    assert "sine.txt:6: unparsed line" in result.error


def test_command_line_exits_nonzero_on_missing_file(tmp_path, post_script):
    (tmp_path / "run.log").write_text("\n".join(f"{key} = {value}" for key, value in LOG.items()) + "\n")
    result = post_script(sndr, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sine.txt: missing file" in result.stderr
