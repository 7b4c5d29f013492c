import numpy as np
import pytest

import nsq_trim
from nsq_trim import best_code, circuit_text, header_text, next_code
from waveform import MeasurementError

TARGET = 155e6


# SEARCH ORDER

def test_search_starts_at_start_code():
    assert next_code({}, []) == nsq_trim.START_CODE


def test_search_walks_up_while_fast_and_down_while_slow():
    assert next_code({1: 180e6}, [1], TARGET) == 2
    assert next_code({1: 130e6}, [1], TARGET) == 0


def test_search_stops_once_bracketed():
    assert next_code({1: 180e6, 2: 140e6}, [1, 2], TARGET) is None
    assert next_code({1: 140e6, 0: 170e6}, [1, 0], TARGET) is None


def test_search_stops_at_code_ends():
    assert next_code({1: 140e6, 0: 145e6}, [1, 0], TARGET) is None
    assert next_code({1: 200e6, 2: 190e6, 3: 180e6}, [1, 2, 3], TARGET) is None


# CHOICE

def test_best_code_nearest_on_log_scale():
    # 200 MHz is 25% above, 123 MHz 21% below: the lower frequency wins
    assert best_code({1: 200e6, 2: 123e6}, TARGET) == 2
    assert best_code({2: 123e6, 1: 200e6}, TARGET) == 2
    assert best_code({0: 150e6, 1: 130e6}, TARGET) == 0
    assert best_code({1: 130e6, 0: 150e6}, TARGET) == 0


def test_best_code_rejects_bad_input():
    with pytest.raises(MeasurementError):
        best_code({}, TARGET)
    with pytest.raises(MeasurementError):
        best_code({4: 150e6}, TARGET)
    with pytest.raises(MeasurementError):
        best_code({1: 0.0}, TARGET)
    with pytest.raises(MeasurementError):
        best_code({1: float("nan")}, TARGET)


# DECKS

def test_circuit_text_strips_title_and_control(tmp_path):
    deck = tmp_path / "osc.sp"
    deck.write_text("title line\n.param td_code=1\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")
    body = circuit_text(deck)
    assert "title line" not in body
    assert ".control" not in body and "tran" not in body
    assert "r1 a 0 1k" in body


def test_circuit_text_needs_trim_parameter(tmp_path):
    deck = tmp_path / "osc.sp"
    deck.write_text("title line\nr1 a 0 1k\n.control\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        circuit_text(deck)


def test_header_temperature_replaced(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* slow_hot\n.lib models.lib mos_ss\n.temp 85\n.param vdd=1.08\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = header_text(27)
    assert ".temp 27\n" in text and ".temp 85" not in text
    assert ".lib models.lib mos_ss" in text


def test_header_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(MeasurementError):
        header_text(27)
    header = tmp_path / "header.spice"
    header.write_text("* no temperature\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(MeasurementError):
        header_text(27)


def test_unknown_option_fails():
    assert nsq_trim.main(["--fast"]) == 1


def test_unknown_process_fails_without_simulating(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_PROCESS", "sf")):
        monkeypatch.setenv(name, value)
    assert nsq_trim.main(["--table"]) == 1
    assert "no trim code for process sf" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_measure_gives_frequency_and_last_window_cycles(run_folder, signals):
    edges = np.arange(2e-9, 150e-9, 3.2e-9)
    levels = np.arange(len(edges)) % 2 == 0
    wave = signals.logic(edges, levels, 150e-9)
    run_folder.write("osc.txt", signals.grid({"v(p)": wave, "v(pq)": wave}))
    frequency, cycles = nsq_trim.measure(run_folder.path / "osc.txt", 50e-9)
    assert frequency == pytest.approx(1 / 6.4e-9, rel=1e-6)
    # rising edges every 6.4 ns from 2 ns: 16 of them lie in the last 100 ns
    assert cycles == 15
