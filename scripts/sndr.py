import math
import sys

import numpy as np

import waveform
from waveform import BIT_NAMES, MeasurementError

COHERENCE_TOLERANCE = 1e-6
CLOCK_TOLERANCE = 1e-3


def record_stream(time, clock, bits, threshold, start, clocks, fs):
    edges, _ = waveform.logic_edges(time, clock, threshold)
    edges = edges[edges > start]
    if len(edges) < clocks + 1:
        raise MeasurementError(f"record holds {max(len(edges) - 1, 0)} clocks after record_start_ns, {clocks} asked")
    edges = edges[:clocks + 1]
    period = (edges[-1] - edges[0]) / clocks
    if abs(period * fs - 1) > CLOCK_TOLERANCE:
        raise MeasurementError(f"clk0 period {period * 1e9:.4f} ns does not match fs_hz")
    return waveform.bit_stream(time, bits, edges[1:], threshold)


def hann(length):
    """Periodic Hann window, whose coherent tone fills exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def sndr(stream, signal_bin, band_bin):
    """SNDR in dB and signal level in dBFS of a Hann-window spectrum.

    A rectangular window lets the shaped noise and the carrier far above the band leak into it
    over a record of a few thousand samples. Under the Hann window the coherent tone fills bins
    k - 1 to k + 1 and DC would fill bins 0 and 1, so the record's mean is taken out first (a
    whole number of cycles has none of the tone's), which lets the tone lie in bin 2. The noise
    per bin is taken from the other in-band bins from bin 2 up and applied to the whole band.
    """
    if not 2 <= signal_bin <= band_bin - 1 or band_bin >= len(stream) // 2:
        raise MeasurementError("signal bin outside the band")
    noise_bins = [index for index in range(2, band_bin + 1) if abs(index - signal_bin) > 1]
    if not noise_bins:
        raise MeasurementError("no in-band bin is left for the noise")
    stream = np.asarray(stream, dtype=float)
    power = np.abs(np.fft.rfft((stream - stream.mean()) * hann(len(stream)))) ** 2
    signal = power[signal_bin - 1:signal_bin + 2].sum()
    noise = power[noise_bins].mean() * band_bin
    if signal <= 0 or noise <= 0:
        raise MeasurementError("signal or in-band noise is zero")
    amplitude = 4 * math.sqrt(power[signal_bin]) / len(stream)
    return 10 * math.log10(signal / noise), 20 * math.log10(amplitude)


def measure():
    folder = waveform.run_folder()
    log = waveform.read_log(folder / "run.log")
    f_in = waveform.log_number(log, "f_in_hz")
    fs = waveform.log_number(log, "fs_hz")
    band = waveform.log_number(log, "band_hz")
    start = waveform.log_number(log, "record_start_ns") * 1e-9
    clocks = waveform.log_number(log, "clocks")
    if clocks < 1 or clocks != int(clocks):
        raise MeasurementError(f"run.log: clocks = {clocks} is not a positive whole number")
    clocks = int(clocks)
    speed = waveform.log_text(log, "range").lower()
    if speed not in ("fast", "slow"):
        raise MeasurementError(f"run.log: range = {speed}, expected fast or slow")
    threshold = waveform.logic_threshold(log)

    cycles = f_in * clocks / fs
    if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE:
        raise MeasurementError(f"f_in_hz gives {cycles:.6f} cycles in the record, not a whole number")
    samples = 8 * clocks
    band_bin = int(math.floor(band * samples / (8 * fs) + 1e-9))

    data = waveform.read_columns(folder / "sine.txt", ["time", "clk0", *BIT_NAMES])
    stream = record_stream(data["time"], data["clk0"], [data[name] for name in BIT_NAMES],
                           threshold, start, clocks, fs)
    ratio, level = sndr(stream, int(round(cycles)), band_bin)
    waveform.report(f"sndr_{speed}_db", ratio)
    waveform.report("signal_dbfs", level)


def main():
    return waveform.run(measure)


if __name__ == "__main__":
    sys.exit(main())
