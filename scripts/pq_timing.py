import sys

import numpy as np

import waveform
from waveform import MeasurementError

MINIMUM_EDGES = 16


def latencies(p_edges, q_edges, first_instant, slot):
    """Delay of each p_q edge after the sampling instant that took the p edge before it."""
    before = np.searchsorted(p_edges, q_edges) - 1
    valid = before >= 0
    taken = np.ceil((p_edges[before[valid]] - first_instant) / slot)
    return q_edges[valid] - (first_instant + taken * slot)


def slot_deviations(q_edges, latency, first_instant, slot):
    """Slot of each p_q edge and its offset from that slot's median."""
    position = (q_edges - first_instant - latency) / slot
    index = np.round(position).astype(int)
    offset = (position - index) * slot
    slots = index % 8
    medians = np.full(8, np.nan)
    for number in range(8):
        if np.any(slots == number):
            medians[number] = np.median(offset[slots == number])
    return offset - medians[slots], medians


def edge_timing(time, p, pq, first_instant, slot, threshold):
    p_rise, p_fall = waveform.logic_edges(time, p, threshold)
    q_rise, q_fall = waveform.logic_edges(time, pq, threshold)
    figures = {}
    worst = spread = 0.0
    for name, p_edges, q_edges in (("rise", p_rise, q_rise), ("fall", p_fall, q_fall)):
        q_edges = q_edges[q_edges > first_instant]
        if len(q_edges) < MINIMUM_EDGES:
            raise MeasurementError(f"{len(q_edges)} {name} edges of p_q in the record, {MINIMUM_EDGES} needed")
        delays = latencies(p_edges, q_edges, first_instant, slot)
        if len(delays) < MINIMUM_EDGES:
            raise MeasurementError(f"too few {name} edges of p_q follow a p edge")
        latency = float(np.median(delays))
        deviation, medians = slot_deviations(q_edges, latency, first_instant, slot)
        worst = max(worst, float(np.max(np.abs(deviation))))
        spread = max(spread, float(np.nanmax(medians) - np.nanmin(medians)))
        figures[f"pq_{name}_latency_ps"] = latency * 1e12
    figures["pq_edge_deviation_ps"] = worst * 1e12
    figures["pq_slot_spread_ps"] = spread * 1e12

    rising = p_rise[p_rise > first_instant]
    if len(rising) < 2:
        raise MeasurementError("fewer than two rising edges of p in the record")
    figures["fc_loop_mhz"] = (len(rising) - 1) / (rising[-1] - rising[0]) * 1e-6
    return figures


def measure():
    folder = waveform.run_folder()
    log = waveform.read_log(folder / "run.log")
    fs = waveform.log_number(log, "fs_hz")
    start = waveform.log_number(log, "record_start_ns") * 1e-9
    threshold = waveform.logic_threshold(log)
    data = waveform.read_columns(folder / "pq.txt", ["time", "clk0", "p", "pq"])
    clock_rise, _ = waveform.logic_edges(data["time"], data["clk0"], threshold)
    clock_rise = clock_rise[clock_rise > start]
    if not len(clock_rise):
        raise MeasurementError("no clk0 rising edge after record_start_ns")
    figures = edge_timing(data["time"], data["p"], data["pq"], clock_rise[0], 1 / (8 * fs), threshold)
    for name, value in figures.items():
        waveform.report(name, value)


def main():
    return waveform.run(measure)


if __name__ == "__main__":
    sys.exit(main())
