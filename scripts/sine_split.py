"""In-band error of a modulator_sine_split run, split by where it enters the loop.

Every term is a stream in full-scale units, one value per slot of T_Q:
- timing: p_q averaged over each slot against the retimed bit of that slot,
- driver: the DAC drivers' differential output against vref times the p_q they were fed, less
  the drivers' level error, which only scales the loop gain,
- virtual ground: the differential virtual-ground voltage that the DAC branches see,
and the SNDR of the drive itself, which the loop holds to the input in band, is the loop's own
shaped quantization noise with the integrator's errors.
"""
import math
import sys

import numpy as np

import sndr
import waveform
from pq_timing import latencies
from waveform import BIT_NAMES, MeasurementError

SPLIT_COLUMNS = ["time", "clk0", "p", "pq", "dacp_drive", "dacn_drive", "vgp", "vgn", "vref"]


def slot_means(time, value, first, slot, count):
    """Mean of value over each of count slots of length slot from first."""
    if first < time[0] or first + count * slot > time[-1]:
        raise MeasurementError("slots reach outside the record")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    bounds = np.interp(first + slot * np.arange(count + 1), time, integral)
    return np.diff(bounds) / slot


def in_band_dbc(error, signal_power, band_bin):
    power = np.abs(np.fft.rfft(error * sndr.hann(len(error)))) ** 2
    total = power[2:band_bin + 1].sum()
    return 10 * math.log10(total / signal_power) if total > 0 else -math.inf


def measure():
    folder = waveform.run_folder()
    log = waveform.read_log(folder / "run.log")
    fs = waveform.log_number(log, "fs_hz")
    band = waveform.log_number(log, "band_hz")
    f_in = waveform.log_number(log, "f_in_hz")
    start = waveform.log_number(log, "record_start_ns") * 1e-9
    clocks = int(waveform.log_number(log, "clocks"))
    threshold = waveform.logic_threshold(log)
    count, slot = 8 * clocks, 1 / (8 * fs)
    band_bin = int(math.floor(band * count / (8 * fs) + 1e-9))
    signal_bin = int(round(f_in * clocks / fs))

    bits = waveform.read_columns(folder / "sine.txt", ["time", "clk0", *BIT_NAMES])
    stream = sndr.record_stream(bits["time"], bits["clk0"], [bits[name] for name in BIT_NAMES],
                                threshold, start, clocks, fs)
    spectrum = np.abs(np.fft.rfft(stream * sndr.hann(count))) ** 2
    signal_power = spectrum[signal_bin - 1:signal_bin + 2].sum()

    data = waveform.read_columns(folder / "split.txt", SPLIT_COLUMNS)
    time = data["time"]
    clock_rise, _ = waveform.logic_edges(time, data["clk0"], threshold)
    # The bits read before the second clk0 edge after record_start were taken in the clock that
    # ended at the first one.
    after = np.flatnonzero(clock_rise > start)
    if not len(after) or after[0] == 0:
        raise MeasurementError("no whole clock before record_start_ns")
    first_instant = clock_rise[after[0] - 1]
    p_rise, _ = waveform.logic_edges(time, data["p"], threshold)
    q_rise, _ = waveform.logic_edges(time, data["pq"], threshold)
    latency = float(np.median(latencies(p_rise, q_rise[q_rise > first_instant], first_instant, slot)))
    first = first_instant + latency

    supply = waveform.log_number(log, "vdd")
    pq = 2 * slot_means(time, data["pq"] / supply, first, slot, count) - 1
    vref = slot_means(time, data["vref"], first, slot, count)
    drive = slot_means(time, data["dacn_drive"] - data["dacp_drive"], first, slot, count) / vref
    ground = slot_means(time, data["vgp"] - data["vgn"], first, slot, count) / vref

    ratio, _ = sndr.sndr(stream, signal_bin, band_bin)
    waveform.report("sndr_bits_db", ratio)
    waveform.report("sndr_pq_db", sndr.sndr(pq, signal_bin, band_bin)[0])
    waveform.report("sndr_drive_db", sndr.sndr(drive, signal_bin, band_bin)[0])
    # A level error of the drivers only scales the loop's gain, so it is taken out before the
    # drive is compared with p_q.
    gain = float(np.dot(drive, pq) / np.dot(pq, pq))
    waveform.report("timing_dbc", in_band_dbc(pq - stream, signal_power, band_bin))
    waveform.report("driver_gain", gain)
    waveform.report("driver_dbc", in_band_dbc(drive - gain * pq, signal_power, band_bin))
    waveform.report("virtual_ground_dbc", in_band_dbc(ground, signal_power, band_bin))
    waveform.report("latency_ps", latency * 1e12)


def main():
    return waveform.run(measure)


if __name__ == "__main__":
    sys.exit(main())
