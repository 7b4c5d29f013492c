import sys

import numpy as np

import waveform
from waveform import MeasurementError

MIN_CYCLES = 3
LAST_WINDOW = 100e-9
TIME_TOLERANCE = 1e-12


def rising_edges(path, column, threshold):
    data = waveform.read_columns(path, ["time", column])
    rising, _ = waveform.logic_edges(data["time"], data[column], threshold)
    return data["time"], rising


def cycle_frequency(rising, start):
    rising = rising[rising >= start]
    if len(rising) < MIN_CYCLES + 1:
        raise MeasurementError(f"{max(len(rising) - 1, 0)} whole cycles after settle_ns, {MIN_CYCLES} needed")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def last_window_cycles(rising, settle, end):
    start = end - LAST_WINDOW
    if start < settle:
        raise MeasurementError("record holds less than 100 ns after settle_ns")
    inside = np.count_nonzero((rising >= start) & (rising <= end))
    return max(inside - 1, 0)


def window_duty(time, pq, threshold, start, stop, label):
    """Duty of pq over the whole cycles that start between start and stop."""
    rising, falling = waveform.logic_edges(time, pq, threshold)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < MIN_CYCLES + 1:
        raise MeasurementError(f"{label}: fewer than {MIN_CYCLES} whole cycles of pq after settling")
    first, last = rising[0], rising[-1]
    falling = falling[(falling > first) & (falling < last)]
    if len(falling) != len(rising) - 1:
        raise MeasurementError(f"{label}: rising and falling edges of pq do not alternate")
    return np.sum(falling - rising[:-1]) / (last - first)


def duty_cycle(path, threshold, settle):
    data = waveform.read_columns(path, ["time", "pq"])
    return window_duty(data["time"], data["pq"], threshold, settle, data["time"][-1], path.name)


def report_zero_cycles(folder, threshold, settle):
    time, rising = rising_edges(folder / "nsq_zero.txt", "p", threshold)
    waveform.report("cycles_fast", last_window_cycles(rising, settle, time[-1]))
    return rising


def measure_gain(folder, log):
    threshold = waveform.logic_threshold(log)
    settle = waveform.log_number(log, "settle_ns") * 1e-9
    level = waveform.log_number(log, "level")
    design_gain = waveform.log_number(log, "design_gain")
    if level <= 0 or design_gain == 0:
        raise MeasurementError("level must be positive and design_gain nonzero")

    if (folder / "nsq_zero.txt").exists():
        report_zero_cycles(folder, threshold, settle)

    duty_pos = duty_cycle(folder / "nsq_pos.txt", threshold, settle)
    duty_neg = duty_cycle(folder / "nsq_neg.txt", threshold, settle)
    gain = ((2 * duty_pos - 1) - (2 * duty_neg - 1)) / (2 * level)
    waveform.report("duty_pos", duty_pos)
    waveform.report("duty_neg", duty_neg)
    waveform.report("duty_gain_ratio_fast", gain / design_gain)


def measure_steps(folder, log):
    """One record with the input stepped to +level, -level and zero, each span given in run.log."""
    threshold = waveform.logic_threshold(log)
    level = waveform.log_number(log, "level")
    design_gain = waveform.log_number(log, "design_gain")
    if level <= 0 or design_gain == 0:
        raise MeasurementError("level must be positive and design_gain nonzero")
    spans = {}
    for name in ("pos", "neg", "zero"):
        start, stop = (waveform.log_number(log, f"{name}_{end}_ns") * 1e-9 for end in ("from", "to"))
        if stop <= start:
            raise MeasurementError(f"run.log: {name}_to_ns must follow {name}_from_ns")
        spans[name] = (start, stop)
    data = waveform.read_columns(folder / "nsq_steps.txt", ["time", "p", "pq"])
    time = data["time"]
    if time[-1] < spans["zero"][1] - TIME_TOLERANCE:
        raise MeasurementError("nsq_steps.txt ends before zero_to_ns")

    _, rising = waveform.logic_edges(time, data["p"], threshold)
    waveform.report("cycles_fast", last_window_cycles(rising, spans["zero"][0], spans["zero"][1]))
    duty_pos = window_duty(time, data["pq"], threshold, *spans["pos"], "positive level")
    duty_neg = window_duty(time, data["pq"], threshold, *spans["neg"], "negative level")
    gain = ((2 * duty_pos - 1) - (2 * duty_neg - 1)) / (2 * level)
    waveform.report("duty_pos", duty_pos)
    waveform.report("duty_neg", duty_neg)
    waveform.report("duty_gain_ratio_fast", gain / design_gain)


MODES = {"gain": measure_gain, "steps": measure_steps}


def measure(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        raise MeasurementError("usage: nsq_duty.py gain|steps")
    folder = waveform.run_folder()
    MODES[arguments[0]](folder, waveform.read_log(folder / "run.log"))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return waveform.run(lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
