import math

import numpy as np
import pytest

import modulator_dc

T90_NS = 18.0
EDGE_OFFSET_NS = 0.3


def dsm(*steps):
    """First-order delta-sigma stream whose input is steps[i][1] from time steps[i][0] (ns) on."""
    def stream(times):
        starts = [start for start, _ in steps]
        target = np.array([value for _, value in steps])[np.searchsorted(starts, times, side="right") - 1]
        output = np.empty_like(target)
        accumulator = 0.0
        for index, value in enumerate(target):
            output[index] = 1.0 if accumulator >= 0 else -1.0
            accumulator += value - output[index]
        return output
    return stream


def dc_record(signals, stream, scale=1, levels=(0.0, 0.5, -0.5), lengths=(1000, 1000, 1000), ivdd=None):
    """Modulator record with 5 ns clocks (times scaled for the slow range) and the given output stream."""
    ns = 1e-9 * scale
    period = 5 * ns

    vin_times, vin_values, start = [], [], 0.0
    for level, length in zip(levels, lengths):
        vin_times += [start * ns, (start + length) * ns]
        vin_values += [level, level]
        start += length + 1
    stop = vin_times[-1]

    edges = np.arange(EDGE_OFFSET_NS * ns, stop - period / 2, period)
    held = edges[:, None] + np.arange(8) * period / 8
    output = stream(held.ravel() / ns).reshape(-1, 8)
    columns = {
        "v(vdd)": (np.array([0.0, 20 * ns, stop]), np.array([0.0, signals.vdd, signals.vdd])),
        "vin": (np.array(vin_times), np.array(vin_values)),
        **signals.bits(edges, output, stop),
    }
    columns["ivdd"] = ivdd or signals.constant(-2e-3, stop)
    columns["ivref"] = signals.constant(-0.1e-3, stop)
    columns["v(vref)"] = signals.constant(1.0, stop)
    return signals.grid(columns)


def hann_exit_ns(step_ns, window_ns, band=0.01):
    """Last time a Hann-weighted mean of a unit step down leaves the band, continuous approximation."""
    low, high = 0.0, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        weight = middle - math.sin(2 * math.pi * middle) / (2 * math.pi)
        low, high = (middle, high) if weight < band else (low, middle)
    return step_ns + window_ns * (1 - low)


@pytest.fixture
def fast_only(run_folder):
    run_folder.log(full_scale=1.0, ranges="fast")
    return run_folder


# DC ERROR

@pytest.mark.parametrize("targets", [(0.03, 0.51, -0.52), (0.01, 0.48, -0.47)],
                         ids=["worst_first", "worst_last"])
def test_dc_error_is_the_worst_segment(fast_only, signals, targets):
    stream = dsm((0, targets[0]), (1000.5, targets[1]), (2001.5, targets[2]))
    fast_only.write("dc_fast.txt", dc_record(signals, stream))
    result = fast_only.run(modulator_dc.main)
    assert result.code == 0, result.error
    # a first-order stream's mean over 800 samples is within 2/800 of its input
    assert result.figures["dc_error_fast_pct"] == pytest.approx(3.0, abs=0.3)
    assert set(result.figures) == {"dc_error_fast_pct", "startup_fast_ns", "power_fast_mw"}


def test_dc_error_scales_input_by_full_scale(run_folder, signals):
    run_folder.log(full_scale=2.0, ranges="fast")
    stream = dsm((0, 0.0), (1000.5, 0.25), (2001.5, -0.25))
    run_folder.write("dc_fast.txt", dc_record(signals, stream))
    result = run_folder.run(modulator_dc.main)
    assert result.code == 0, result.error
    assert result.figures["dc_error_fast_pct"] < 0.3


def test_dc_error_rejects_a_limit_cycle_carrier_over_a_partial_cycle(fast_only, signals):
    def stream(times):
        index = np.arange(len(times))
        carrier = np.where((index // 5) % 2 == 0, 1.0, -1.0)
        three_of_four = np.where(index % 4 == 3, -1.0, 1.0)
        return np.select([times < 190.5, times < 391.5], [carrier, three_of_four], -three_of_four)
    fast_only.write("dc_fast.txt", dc_record(signals, stream, lengths=(190, 200, 200)))
    result = fast_only.run(modulator_dc.main)
    assert result.code == 0, result.error
    # the last half of the first level holds 15.2 carrier cycles, so a plain mean is off by 1.3%
    index = np.arange(152, 304)
    assert abs(np.where((index // 5) % 2 == 0, 1.0, -1.0).mean()) > 0.0125
    assert result.figures["dc_error_fast_pct"] < 0.3


# START-UP

def test_startup_is_last_exit_of_the_weighted_mean_after_vdd_at_90_percent(fast_only, signals):
    stream = dsm((0, 1.0), (200.0, 0.0), (1000.5, 0.5), (2001.5, -0.5))
    fast_only.write("dc_fast.txt", dc_record(signals, stream))
    result = fast_only.run(modulator_dc.main)
    assert result.code == 0, result.error
    expected = hann_exit_ns(200.0, 50.0) - T90_NS
    assert result.figures["startup_fast_ns"] == pytest.approx(expected, abs=1.5)


def test_carrier_at_a_twelfth_of_fq_does_not_spoil_startup(fast_only, signals):
    def stream(times):
        carrier = np.where((np.arange(len(times)) // 6) % 2 == 0, 1.0, -1.0)
        output = np.where(times < 200.0, 1.0, carrier)
        output[times > 1200.5] = dsm((1200.5, 0.5), (2201.5, -0.5))(times[times > 1200.5])
        return output
    fast_only.write("dc_fast.txt", dc_record(signals, stream, lengths=(1200, 1000, 1000)))
    result = fast_only.run(modulator_dc.main)
    assert result.code == 0, result.error
    assert result.figures["startup_fast_ns"] == pytest.approx(hann_exit_ns(200.0, 50.0) - T90_NS, abs=1.5)


def test_output_that_never_settles_gives_the_segment_length_after_t90(fast_only, signals):
    stream = dsm((0, 0.0), (970.0, 1.0), (1000.5, 0.5), (2001.5, -0.5))
    fast_only.write("dc_fast.txt", dc_record(signals, stream))
    result = fast_only.run(modulator_dc.main)
    assert result.code == 0, result.error
    assert result.figures["startup_fast_ns"] == pytest.approx(1000.0 - T90_NS, abs=1e-6)


# POWER

def test_power_is_the_time_average_of_both_sources(fast_only, signals):
    ivdd = (np.array([0.0, 500e-9, 1000e-9, 3002e-9]), np.array([-2e-3, -1e-3, -3e-3, -2e-3]))
    stream = dsm((0, 0.0), (1000.5, 0.5), (2001.5, -0.5))
    fast_only.write("dc_fast.txt", dc_record(signals, stream, ivdd=ivdd))
    result = fast_only.run(modulator_dc.main)
    assert result.code == 0, result.error
    assert result.figures["power_fast_mw"] == pytest.approx(1.2 * 2.0 + 1.0 * 0.1, rel=1e-6)


# BOTH RANGES

def test_slow_range_uses_its_own_file_and_a_200_ns_window(run_folder, signals):
    run_folder.log(full_scale=1.0)
    stream = dsm((0, 0.0), (1000.5, 0.51), (2001.5, -0.5))
    run_folder.write("dc_fast.txt", dc_record(signals, stream))
    run_folder.write("dc_slow.txt", dc_record(signals, dsm((0, 1.0), (200.0, 0.0), (1000.5, 0.5), (2001.5, -0.5)),
                                              scale=4))
    result = run_folder.run(modulator_dc.main)
    assert result.code == 0, result.error
    assert result.figures["dc_error_fast_pct"] == pytest.approx(1.0, abs=0.3)
    assert result.figures["dc_error_slow_pct"] < 0.3
    assert result.figures["startup_slow_ns"] == pytest.approx(4 * (hann_exit_ns(200.0, 50.0) - T90_NS), abs=6)
    assert result.figures["power_slow_mw"] == pytest.approx(2.5, rel=1e-6)


def test_missing_range_file_fails_unless_the_log_names_one_range(run_folder, signals):
    run_folder.log(full_scale=1.0)
    run_folder.write("dc_fast.txt", dc_record(signals, dsm((0, 0.0), (1000.5, 0.5), (2001.5, -0.5))))
    result = run_folder.run(modulator_dc.main)
    assert result.code == 1
    assert result.figures == {}
    assert "dc_slow.txt: missing file" in result.error


# BAD INPUT

@pytest.fixture
def fast_record(fast_only, signals):
    fast_only.write("dc_fast.txt", dc_record(signals, dsm((0, 0.0), (1000.5, 0.5), (2001.5, -0.5))))
    return fast_only


def test_missing_column_fails(fast_record):
    path = fast_record.path / "dc_fast.txt"
    path.write_text(path.read_text().replace("ivref", "iref2", 1))
    result = fast_record.run(modulator_dc.main)
    assert result.code == 1
    assert "missing column ivref" in result.error


def test_garbled_line_fails(fast_record):
    path = fast_record.path / "dc_fast.txt"
    lines = path.read_text().splitlines()
    lines[100] += " 1.0"
    path.write_text("\n".join(lines) + "\n")
    result = fast_record.run(modulator_dc.main)
    assert result.code == 1
    assert result.figures == {}
    assert "dc_fast.txt:101" in result.error


def test_nan_fails(fast_record):
    path = fast_record.path / "dc_fast.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[2] = "nan"
    lines[200] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = fast_record.run(modulator_dc.main)
    assert result.code == 1
    assert "NaN" in result.error


def test_command_line_exits_nonzero_on_missing_log_key(fast_record, post_script):
    (fast_record.path / "run.log").write_text("ranges = fast\n")
    result = post_script(modulator_dc, fast_record.path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "full_scale" in result.stderr
