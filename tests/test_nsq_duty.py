import numpy as np
import pytest

import nsq_duty

LOG = dict(vdd=1.2, settle_ns=100, level=0.25, design_gain=0.8)


def pulse_train(signals, spans, stop, end_high=False):
    """Pulses over (start, end, period, duty) spans; end_high leaves a last pulse open at the end."""
    edges, levels = [], []
    for start, end, period, duty in spans:
        for rise in np.arange(start, end - period * 0.999, period):
            edges += [rise, rise + duty * period]
            levels += [1, 0]
    if end_high:
        edges.append(edges[-2] + period)
        levels.append(1)
    return signals.logic(edges, levels, stop)


def write_nsq(run_folder, signals, name, wave):
    columns = signals.grid({"v(p)": wave, "v(pq)": wave})
    run_folder.write(name, columns)


def zero_input(signals, stop=400e-9):
    # 10 ns period before settle_ns, 6.4 ns (156.25 MHz) after it
    return pulse_train(signals, [(1e-9, 100e-9, 10e-9, 0.5), (101e-9, stop, 6.4e-9, 0.5)], stop)


def level_input(signals, duty, stop=600e-9):
    return pulse_train(signals, [(1e-9, 100e-9, 10e-9, 0.5), (103e-9, stop, 6.4e-9, duty)], stop, end_high=True)


@pytest.fixture
def gain_folder(run_folder, signals):
    run_folder.log(**LOG)
    write_nsq(run_folder, signals, "nsq_zero.txt", zero_input(signals))
    write_nsq(run_folder, signals, "nsq_pos.txt", level_input(signals, 0.6))
    write_nsq(run_folder, signals, "nsq_neg.txt", level_input(signals, 0.4))
    return run_folder


# LIMIT CYCLE

def test_limit_cycle_frequency_counts_rising_edges_after_settling():
    # 10 ns period before 100 ns, 6.4 ns (156.25 MHz) after it
    rising = np.concatenate([np.arange(1e-9, 100e-9, 10e-9), np.arange(101e-9, 400e-9, 6.4e-9)])
    assert nsq_duty.cycle_frequency(rising, 100e-9) == pytest.approx(156.25e6, rel=1e-6)
    # rising edges at 101 + 6.4 k ns, k = 32 to 46, lie in the last 100 ns
    assert nsq_duty.last_window_cycles(rising, 100e-9, 400e-9) == 14


def test_loop_that_stalls_before_the_last_window_gives_zero_cycles():
    rising = np.arange(101e-9, 200e-9, 6.4e-9)
    assert nsq_duty.last_window_cycles(rising, 100e-9, 400e-9) == 0


def test_too_few_cycles_after_settling_is_an_error():
    with pytest.raises(nsq_duty.MeasurementError, match="whole cycles"):
        nsq_duty.cycle_frequency(np.array([1e-9, 11e-9, 150e-9]), 100e-9)


def test_record_shorter_than_settling_plus_window_is_an_error():
    with pytest.raises(nsq_duty.MeasurementError, match="100 ns"):
        nsq_duty.last_window_cycles(np.arange(101e-9, 180e-9, 6.4e-9), 100e-9, 180e-9)


# DUTY-CYCLE GAIN

def test_duty_gain_ratio_is_one_at_the_design_gain(gain_folder):
    result = gain_folder.run(nsq_duty.main, ["gain"])
    assert result.code == 0, result.error
    assert result.figures["duty_pos"] == pytest.approx(0.6, abs=1e-9)
    assert result.figures["duty_neg"] == pytest.approx(0.4, abs=1e-9)
    assert result.figures["duty_gain_ratio_fast"] == pytest.approx(1.0, abs=1e-9)
    assert result.figures["cycles_fast"] == 13


def test_swapped_levels_give_a_negative_ratio(run_folder, signals):
    run_folder.log(**LOG)
    write_nsq(run_folder, signals, "nsq_pos.txt", level_input(signals, 0.4))
    write_nsq(run_folder, signals, "nsq_neg.txt", level_input(signals, 0.7))
    result = run_folder.run(nsq_duty.main, ["gain"])
    assert result.code == 0, result.error
    assert result.figures["duty_gain_ratio_fast"] == pytest.approx(-1.5, abs=1e-9)
    assert "cycles_fast" not in result.figures


def test_too_few_cycles_at_a_level_fails_after_printing_cycles(gain_folder, signals):
    short = pulse_train(signals, [(103e-9, 125e-9, 6.4e-9, 0.6)], 600e-9)
    write_nsq(gain_folder, signals, "nsq_pos.txt", short)
    result = gain_folder.run(nsq_duty.main, ["gain"])
    assert result.code == 1
    assert result.figures == {"cycles_fast": 13}
    assert "whole cycles" in result.error


# BAD INPUT

def test_missing_level_file_fails(gain_folder):
    (gain_folder.path / "nsq_neg.txt").unlink()
    result = gain_folder.run(nsq_duty.main, ["gain"])
    assert result.code == 1
    assert "missing file" in result.error
    assert "duty_gain_ratio_fast" not in result.figures


def test_missing_pq_column_fails(gain_folder, signals):
    gain_folder.write("nsq_pos.txt", signals.grid({"p": level_input(signals, 0.6)}))
    result = gain_folder.run(nsq_duty.main, ["gain"])
    assert result.code == 1
    assert "missing column pq" in result.error


def test_garbled_line_fails(gain_folder):
    path = gain_folder.path / "nsq_pos.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = gain_folder.run(nsq_duty.main, ["gain"])
    assert result.code == 1
    assert "nsq_pos.txt:41: unparsed line" in result.error


def test_missing_log_parameter_fails(gain_folder):
    gain_folder.log(**{key: value for key, value in LOG.items() if key != "design_gain"})
    result = gain_folder.run(nsq_duty.main, ["gain"])
    assert result.code == 1
    assert result.figures == {}
    assert "design_gain" in result.error


def test_unknown_mode_fails(gain_folder):
    assert gain_folder.run(nsq_duty.main, ["duty"]).code == 1


def test_command_line_exits_nonzero_without_printing_a_figure(tmp_path, post_script):
    (tmp_path / "run.log").write_text("vdd = 1.2\nsettle_ns = 100\nlevel = 0.25\ndesign_gain = 0.8\n")
    result = post_script(nsq_duty, tmp_path, "gain")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "nsq_pos.txt: missing file" in result.stderr


# ONE STEPPED RECORD

STEPS_LOG = dict(vdd=1.2, level=0.25, design_gain=0.8, pos_from_ns=50, pos_to_ns=130, neg_from_ns=150,
                 neg_to_ns=230, zero_from_ns=250, zero_to_ns=350)


def stepped(signals, pos=0.6, neg=0.4, zero_stop=350e-9):
    spans = [(2e-9, 48e-9, 9e-9, 0.5), (50e-9, 130e-9, 6.4e-9, pos), (131e-9, 150e-9, 6.4e-9, 0.5),
             (150e-9, 230e-9, 6.4e-9, neg), (231e-9, zero_stop, 6.4e-9, 0.5)]
    return pulse_train(signals, spans, 352e-9)


def test_stepped_record_gives_gain_and_zero_input_cycles(run_folder, signals):
    run_folder.log(**STEPS_LOG)
    write_nsq(run_folder, signals, "nsq_steps.txt", stepped(signals))
    result = run_folder.run(nsq_duty.main, ["steps"])
    assert result.code == 0, result.error
    assert result.figures["duty_pos"] == pytest.approx(0.6, abs=1e-9)
    assert result.figures["duty_neg"] == pytest.approx(0.4, abs=1e-9)
    assert result.figures["duty_gain_ratio_fast"] == pytest.approx(1.0, abs=1e-9)
    # rising edges every 6.4 ns from 231 ns, the last whole pulse starting by 343.6 ns:
    # 15 of them lie between 250 and 350 ns
    assert result.figures["cycles_fast"] == 14


def test_stepped_record_with_levels_swapped_gives_a_negative_ratio(run_folder, signals):
    run_folder.log(**STEPS_LOG)
    write_nsq(run_folder, signals, "nsq_steps.txt", stepped(signals, pos=0.3, neg=0.65))
    result = run_folder.run(nsq_duty.main, ["steps"])
    assert result.code == 0, result.error
    assert result.figures["duty_gain_ratio_fast"] == pytest.approx(-1.75, abs=1e-9)


def test_stepped_record_that_stalls_at_zero_gives_zero_cycles(run_folder, signals):
    run_folder.log(**STEPS_LOG)
    write_nsq(run_folder, signals, "nsq_steps.txt", stepped(signals, zero_stop=240e-9))
    result = run_folder.run(nsq_duty.main, ["steps"])
    assert result.code == 0, result.error
    assert result.figures["cycles_fast"] == 0


def test_stepped_record_without_span_fails(run_folder, signals):
    run_folder.log(**{key: value for key, value in STEPS_LOG.items() if key != "neg_to_ns"})
    write_nsq(run_folder, signals, "nsq_steps.txt", stepped(signals))
    result = run_folder.run(nsq_duty.main, ["steps"])
    assert result.code == 1
    assert "neg_to_ns" in result.error
