import numpy as np
import pytest

import sampler_resolution

TAU_PS = 38.0
T0_PS = 40.0
# between two 10 fs grid edges, with five captured edges within 1 ps of it
DECISION_FS = -66103.0


def latch(edge_fs, decision_fs=DECISION_FS, tau_ps=TAU_PS, t0_ps=T0_PS):
    distance = decision_fs - edge_fs
    return t0_ps + tau_ps * np.log(sampler_resolution.SLOT_FS / distance)


def bisection(decision_fs=DECISION_FS, resolution=None):
    """Rows (run, edge_fs, captured, t_r_ps) of the deck's bisection on a 10 fs grid."""
    resolution = resolution or (lambda edge: latch(edge, decision_fs))
    early, late = -32768, 32768
    rows, indices = [], [early, late]
    while len(rows) < 2 or late - early > 1:
        index = indices[len(rows)] if len(rows) < 2 else (early + late) // 2
        edge = index * 10.0
        captured = edge < decision_fs
        rows.append((len(rows), edge, int(captured), resolution(edge) if captured else 0.0))
        if captured:
            early = index
        else:
            late = index
    return rows


def write_runs(run_folder, rows, header="run edge_fs captured t_r_ps"):
    lines = [header] + [f"{run} {edge:g} {captured} {t_r:.6g}" for run, edge, captured, t_r in rows]
    (run_folder.path / sampler_resolution.RUNS_FILE).write_text("\n".join(lines) + "\n")


# FIT

@pytest.mark.parametrize("order", ["bisection", "reversed"])
def test_fit_returns_tau_and_t0_of_the_latch(run_folder, order):
    rows = bisection()
    write_runs(run_folder, rows if order == "bisection" else rows[::-1])
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 0, result.error
    assert result.figures["tau_ps"] == pytest.approx(TAU_PS, rel=0.01)
    assert result.figures["t0_ps"] == pytest.approx(T0_PS, rel=0.01)
    assert result.figures["decision_offset_ps"] == pytest.approx(DECISION_FS / 1e3, abs=0.01)
    assert result.figures["runs"] == len(rows)
    assert result.figures["fitted_points"] == 5
    assert result.figures["abs_dt_fs_1"] == pytest.approx(7.0, abs=0.01)
    assert result.figures["t_r_ps_1"] == pytest.approx(latch(-66110.0), abs=0.01)


def test_doubled_tau_comes_back_doubled(run_folder):
    write_runs(run_folder, bisection(resolution=lambda edge: latch(edge, tau_ps=2 * TAU_PS)))
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 0, result.error
    assert result.figures["tau_ps"] == pytest.approx(2 * TAU_PS, rel=0.01)


def test_slope_that_doubles_near_the_decision_point_fails(run_folder):
    def kinked(edge):
        distance = DECISION_FS - edge
        return latch(edge) + TAU_PS * np.log(100.0 / min(distance, 100.0))

    write_runs(run_folder, bisection(resolution=kinked))
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert result.figures == {}
    assert "does not follow" in result.error


def test_three_points_are_fitted_exactly():
    edges = DECISION_FS - np.array([700.0, 90.0, 13.0])
    point, t_0, tau, rms, fitted = sampler_resolution.fit_resolution(edges, latch(edges), -66110.0, -66100.0)
    assert fitted == 3
    assert point == pytest.approx(DECISION_FS, abs=0.01)
    assert tau == pytest.approx(TAU_PS, rel=0.01)
    assert t_0 == pytest.approx(T0_PS, rel=0.01)


def test_span_widens_when_few_edges_lie_within_one_picosecond():
    edges = DECISION_FS - np.array([3100.0, 1800.0, 300.0, 7.0])
    _, _, tau, _, fitted = sampler_resolution.fit_resolution(edges, latch(edges), -66110.0, -66100.0)
    assert fitted == 4
    assert tau == pytest.approx(TAU_PS, rel=0.01)


def test_too_few_edges_near_the_decision_point_fail():
    edges = DECISION_FS - np.array([9000.0, 300.0, 7.0])
    with pytest.raises(sampler_resolution.MeasurementError, match="2 captured edges"):
        sampler_resolution.fit_resolution(edges, latch(edges), -66110.0, -66100.0)


# CHECKS ON THE RUNS

def test_t_r_that_stops_growing_fails(run_folder):
    rows = bisection()
    nearest = max(range(len(rows)), key=lambda row: rows[row][1] if rows[row][2] else -1e9)
    run, edge, captured, t_r = rows[nearest]
    rows[nearest] = (run, edge, captured, t_r - 150.0)
    write_runs(run_folder, rows)
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert "stops growing" in result.error


def test_bisection_wider_than_ten_femtoseconds_fails(run_folder):
    write_runs(run_folder, bisection()[:-1])
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert "not within 10 fs" in result.error


def test_runs_on_one_side_only_fail(run_folder):
    write_runs(run_folder, [row for row in bisection() if row[2]])
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert "no decision point" in result.error


def test_captured_edge_after_a_kept_one_fails(run_folder):
    rows = bisection()
    rows.append((len(rows), 10000.0, 1, 300.0))
    write_runs(run_folder, rows)
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert "lies after a kept one" in result.error


# BAD INPUT

def test_missing_runs_file_fails(run_folder):
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert result.figures == {}
    assert "resolution_runs.txt: missing file" in result.error


def test_garbled_line_fails(run_folder):
    write_runs(run_folder, bisection())
    path = run_folder.path / sampler_resolution.RUNS_FILE
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(" 1 ", " l ", 1).replace(" 0 ", " o ", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert "resolution_runs.txt:6: unparsed line" in result.error


def test_short_line_fails(run_folder):
    write_runs(run_folder, bisection())
    path = run_folder.path / sampler_resolution.RUNS_FILE
    path.write_text(path.read_text() + "18 -66105\n")
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert "unparsed line" in result.error


def test_wrong_header_fails(run_folder):
    write_runs(run_folder, bisection(), header="run edge captured t_r")
    result = run_folder.run(sampler_resolution.main, [])
    assert result.code == 1
    assert "header" in result.error


def test_command_line_exits_nonzero_without_printing_a_figure(tmp_path, post_script):
    result = post_script(sampler_resolution, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "resolution_runs.txt: missing file" in result.stderr
