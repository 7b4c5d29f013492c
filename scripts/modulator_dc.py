import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waveform
from waveform import BIT_NAMES, MeasurementError

WINDOW = {"fast": 50e-9, "slow": 200e-9}
SETTLED_BAND = 0.01
LEVEL_TOLERANCE = 1e-3
MIN_SEGMENT_CLOCKS = 16
COLUMNS = ["time", "vdd", "vin", "clk0", *BIT_NAMES, "ivdd", "ivref", "vref"]


@dataclass
class Segment:
    start: float
    stop: float
    level: float

    @property
    def middle(self):
        return (self.start + self.stop) / 2


def flat_segments(time, vin, tolerance, min_length):
    """Runs where vin stays within tolerance of its first value; shorter runs are source ramps."""
    values = vin.tolist()
    segments = []
    first = 0
    for index in range(1, len(values) + 1):
        if index == len(values) or abs(values[index] - values[first]) > tolerance:
            if time[index - 1] - time[first] >= min_length:
                segments.append(Segment(time[first], time[index - 1], float(np.mean(vin[first:index]))))
            first = index
    return segments


def stream_times(edges):
    """Bits read at edges[k + 1] were held from edges[k]; spread them over that period."""
    period = np.diff(edges)
    return (edges[:-1, None] + np.arange(8) * period[:, None] / 8).ravel()


def hann_weights(length):
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(1, length + 1) / (length + 1))
    return weights / weights.sum()


def hann_mean(stream, length):
    """Raised-cosine mean over the last `length` samples, one value per window end.

    A plain mean of this length passes the limit-cycle carrier at a few % for ever.
    """
    return np.convolve(stream, hann_weights(length), mode="valid")


def weighted_mean(values):
    """Raised-cosine weighted mean of a whole record, for the same carrier rejection."""
    return float(np.sum(hann_weights(len(values)) * values))


def crossing_time(time, value, target):
    above = np.flatnonzero(value >= target)
    if len(above) == 0:
        raise MeasurementError("vdd never reaches 90% of its final value")
    index = above[0]
    if index == 0:
        return time[0]
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return t0 + (target - v0) * (t1 - t0) / (v1 - v0)


def time_average(time, value):
    if len(time) < 2 or time[-1] <= time[0]:
        raise MeasurementError("averaging span too short")
    return np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / (time[-1] - time[0])


def startup_time(times, stream, segment, settled, t90, window_samples):
    if len(stream) < window_samples:
        raise MeasurementError("record shorter than the start-up window")
    # Count the time before the first whole window as outside the band.
    outside = np.ones(len(stream), dtype=bool)
    outside[window_samples - 1:] = np.abs(hann_mean(stream, window_samples) - settled) > SETTLED_BAND
    in_segment = times <= segment.stop
    if outside[in_segment][-1]:
        return segment.stop - t90
    return max(times[in_segment & outside].max() - t90, 0.0)


def measure_range(path, full_scale, window):
    data = waveform.read_columns(path, COLUMNS)
    time, supply = data["time"], data["vdd"]
    threshold = supply[-1] / 2

    edges, _ = waveform.logic_edges(time, data["clk0"], threshold)
    if len(edges) < 2 * MIN_SEGMENT_CLOCKS:
        raise MeasurementError(f"{path.name}: too few clk0 edges")
    stream = waveform.bit_stream(time, [data[name] for name in BIT_NAMES], edges[1:], threshold)
    times = stream_times(edges)
    clock_period = np.median(np.diff(edges))

    segments = flat_segments(time, data["vin"], LEVEL_TOLERANCE * full_scale, MIN_SEGMENT_CLOCKS * clock_period)
    if not segments:
        raise MeasurementError(f"{path.name}: no constant input level found")
    errors = []
    for segment in segments:
        last_half = (times >= segment.middle) & (times <= segment.stop)
        if np.count_nonzero(last_half) < 8 * MIN_SEGMENT_CLOCKS // 2:
            raise MeasurementError(f"{path.name}: segment at {segment.start * 1e9:.1f} ns holds too few samples")
        errors.append(abs(weighted_mean(stream[last_half]) - segment.level / full_scale) * 100)

    first = segments[0]
    t90 = crossing_time(time, supply, 0.9 * supply[-1])
    if not first.start <= t90 < first.stop:
        raise MeasurementError(f"{path.name}: vdd reaches 90% outside the first input level")
    settled = weighted_mean(stream[(times >= first.middle) & (times <= first.stop)])
    window_samples = int(round(window / (clock_period / 8)))
    startup = startup_time(times, stream, first, settled, t90, window_samples)

    power = -(supply * data["ivdd"] + data["vref"] * data["ivref"])
    last_half = (time >= first.middle) & (time <= first.stop)
    return max(errors), startup, time_average(time[last_half], power[last_half])


def measure_folder(folder):
    log = waveform.read_log(folder / "run.log")
    full_scale = waveform.log_number(log, "full_scale")
    if full_scale <= 0:
        raise MeasurementError("run.log: full_scale must be positive")
    ranges = log.get("ranges", "both").lower()
    if ranges not in ("both", "fast", "slow"):
        raise MeasurementError(f"run.log: ranges = {ranges}, expected both, fast or slow")
    paths = {name: folder / f"dc_{name}.txt" for name in ("fast", "slow")}
    for name, path in paths.items():
        if not path.exists() and ranges in ("both", name):
            raise MeasurementError(f"{path}: missing file")
    results = {name: measure_range(path, full_scale, WINDOW[name]) for name, path in paths.items() if path.exists()}
    for name, (dc_error, startup, power) in results.items():
        waveform.report(f"dc_error_{name}_pct", dc_error)
        waveform.report(f"startup_{name}_ns", startup * 1e9)
        waveform.report(f"power_{name}_mw", power * 1e3)


def main(folders=None):
    folders = [Path(folder) for folder in folders] if folders else None
    return waveform.run(lambda: [measure_folder(folder) for folder in folders or [waveform.run_folder()]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
