import math
import sys
from pathlib import Path

import numpy as np

import waveform
from waveform import MeasurementError

RUNS_FILE = "resolution_runs.txt"
HEADER = ["run", "edge_fs", "captured", "t_r_ps"]

SLOT_FS = 625e3  # T_Q of the fast range
BRACKET_FS = 10
# The fit takes the captured edges within 1 ps of the decision point, and twice or four times
# that where fewer than four lie there, since a bisection leaves only a few edges that close.
FIT_SPANS_FS = (1000, 2000, 4000)
FIT_POINTS = 4
MIN_FIT_POINTS = 3
# rms residual allowed against tau, well below what a kink of twice the slope leaves
MAX_RMS_SHARE = 0.05
SEARCH_STEPS = 2000


# RUNS FILE

def read_runs(path):
    """Edges (fs from the instant), captured flags and t_r (ps) of every run the deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != HEADER:
        raise MeasurementError(f"{path}: first line must be the header '{' '.join(HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line") from None
        if len(values) != len(HEADER) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: unparsed line")
        if values[2] not in (0, 1):
            raise MeasurementError(f"{path}:{number}: captured must be 0 or 1")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two runs")
    table = np.array(rows)
    return table[:, 1], table[:, 2] == 1, table[:, 3]


# DECISION POINT

def bracket(edges, captured):
    """Latest edge that was captured and earliest edge that was not."""
    if captured.all() or not captured.any():
        raise MeasurementError("every run fell on one side: no decision point bracketed")
    early, late = edges[captured].max(), edges[~captured].min()
    if early >= late:
        raise MeasurementError(f"a captured edge at {early:g} fs lies after a kept one at {late:g} fs")
    if late - early > BRACKET_FS * (1 + 1e-9):
        raise MeasurementError(f"the bisection stopped {late - early:g} fs wide, not within {BRACKET_FS} fs")
    return early, late


def check_growth(edges, t_r):
    """t_r must grow as a captured edge nears the decision point, or the last steps are noise."""
    order = np.argsort(edges)
    if np.any(t_r[order] <= 0):
        raise MeasurementError("a captured run has no positive t_r")
    shrinking = np.flatnonzero(np.diff(t_r[order]) <= 0)
    if shrinking.size:
        edge = edges[order][shrinking[0] + 1]
        raise MeasurementError(f"t_r stops growing at the captured edge {edge:g} fs")


# FIT

def line_fit(distance, t_r):
    """t_0, tau and the rms residual of t_r = t_0 + tau ln(T_Q/distance)."""
    design = np.column_stack([np.ones_like(distance), np.log(SLOT_FS / distance)])
    (t_0, tau), *_ = np.linalg.lstsq(design, t_r, rcond=None)
    rms = math.sqrt(np.mean((design @ (t_0, tau) - t_r) ** 2))
    return t_0, tau, rms


def fit_resolution(edges, t_r, early, late):
    """Fit over the captured edges near the bracket, with the decision point free inside it. The
    nearest edge lies within the bracket's width of the point, so the bisection alone does not give
    its distance."""
    distance = early - edges
    span = next((span for span in FIT_SPANS_FS if np.count_nonzero(distance < span) >= FIT_POINTS),
                FIT_SPANS_FS[-1])
    near = distance < span
    if np.count_nonzero(near) < MIN_FIT_POINTS:
        raise MeasurementError(f"{np.count_nonzero(near)} captured edges within {span:g} fs of the "
                               f"decision point, {MIN_FIT_POINTS} needed")
    edges, t_r = edges[near], t_r[near]

    def misfit(point):
        return line_fit(point - edges, t_r)[2]

    candidates = early + (late - early) * np.arange(1, SEARCH_STEPS + 1) / SEARCH_STEPS
    best = min(candidates, key=misfit)
    width = (late - early) / SEARCH_STEPS
    low, high = max(best - width, early + width * 1e-3), min(best + width, late)
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if misfit(first) < misfit(second):
            high = second
        else:
            low = first
    point = (low + high) / 2
    t_0, tau, rms = line_fit(point - edges, t_r)
    if tau <= 0:
        raise MeasurementError("t_r falls as the edge nears the decision point")
    if rms > MAX_RMS_SHARE * tau:
        raise MeasurementError(f"t_r within {span:g} fs does not follow t_0 + tau ln(T_Q/|dt|): "
                               f"rms {rms:.3g} ps against tau {tau:.3g} ps")
    return point, t_0, tau, rms, edges.size


# REPORT

def measure():
    folder = waveform.run_folder()
    edges, captured, t_r = read_runs(folder / RUNS_FILE)
    early, late = bracket(edges, captured)
    check_growth(edges[captured], t_r[captured])
    point, t_0, tau, rms, fitted = fit_resolution(edges[captured], t_r[captured], early, late)

    waveform.report("tau_ps", tau)
    waveform.report("t0_ps", t_0)
    waveform.report("decision_offset_ps", point / 1e3)
    waveform.report("runs", len(edges))
    waveform.report("fit_rms_ps", rms)
    waveform.report("fitted_points", fitted)
    distance = point - edges[captured]
    order = np.argsort(distance)
    for number, index in enumerate(order, start=1):
        waveform.report(f"abs_dt_fs_{number}", distance[index])
        waveform.report(f"t_r_ps_{number}", t_r[captured][index])


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if arguments:
        print(f"{Path(sys.argv[0]).name}: takes no arguments", file=sys.stderr)
        return 1
    return waveform.run(measure)


if __name__ == "__main__":
    sys.exit(main())
