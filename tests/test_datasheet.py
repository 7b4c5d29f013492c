import pytest

import datasheet


def write_logs(spec, sndr):
    for corner, value in sndr.items():
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"sndr_fast_db = {value}\nfc_alone_fast_mhz = 150\nnote: not a figure\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_lowest_sndr_in_both_orders(tmp_path, order):
    values = dict(zip(datasheet.CORNERS, [57.4, 56.5, 58.3, 59.8][::order]))
    write_logs(tmp_path, values)
    figures = datasheet.model_figures(tmp_path)
    assert datasheet.worst_corner(figures, "fast") == ("slow_hot" if order == 1 else "slow_cold")


def test_command_figures_reads_only_figure_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_fast_db = 57.43\nthermal_noise = estimate, seeded\nrow sndr_fast, missed\n")
    assert datasheet.command_figures(log) == {"sndr_fast_db": 57.43}


def test_missing_model_log_fails(tmp_path):
    write_logs(tmp_path, {"typ": 57.4, "slow_hot": 56.5, "slow_cold": 58.3})
    with pytest.raises(datasheet.DatasheetError, match="missing file"):
        datasheet.model_figures(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_logs(tmp_path, dict(zip(datasheet.CORNERS, [57.4, 56.5, 58.3, 59.8])))
    figures = datasheet.model_figures(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no figure sndr_slow_db"):
        datasheet.worst_corner(figures, "slow")


def test_missing_flow_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no 6_report.json"):
        datasheet.decimator_area(tmp_path)


def test_trim_pin_text_follows_the_trim_table():
    assert datasheet.trim_text({"tt": 2, "ss": 0, "ff": 3}) == "10 at tt, 00 at ss and 11 at ff"
    for process, code in datasheet.TRIM_CODES.items():
        assert f"{code:02b} at {process}" in datasheet.trim_text()


def write_slow_sines(long_run, sndr, skip=()):
    for folder, bench, corner, _, _ in datasheet.SLOW_SINES:
        if folder in skip:
            continue
        log = long_run / folder / "spec" / bench / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"sndr_slow_db = {sndr[folder]}\nsignal_dbfs = -6.1\n")


def test_slow_sines_table_marks_each_case_against_58_db(tmp_path):
    write_slow_sines(tmp_path, {"typ": 60.87, "low_supply": 57.9, "bin2": 58.0})
    table = datasheet.slow_sines(tmp_path)
    assert "| modulator_sine_slow_typical | 293 kHz, typ (tt, 1.2 V, 27 C) | 60.87 | -6.10 | met |" in table
    assert "| 57.90 | -6.10 | not met |" in table
    assert "| modulator_sine_slow_bin2_typical | 195 kHz, typ | 58.00 | -6.10 | met |" in table


def test_missing_slow_sine_fails(tmp_path):
    write_slow_sines(tmp_path, {"typ": 60.87, "low_supply": 58.5}, skip=("bin2",))
    with pytest.raises(datasheet.DatasheetError, match="missing file"):
        datasheet.slow_sines(tmp_path)
