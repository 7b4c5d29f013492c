import pytest

import results_table

CONFIG = """
[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "error"
figure = "edge.area_ps"
max = 60
unit = "ps"

[[spec]]
name = "window"
figure = "osc.fc_mhz"
min = 120
max = 220
unit = "MHz"

[[spec]]
name = "model"
figure = "model.sndr_db"
min = 58
"""


@pytest.fixture
def sign_off(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)

    def write(values, logs=()):
        lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,schematic" for row, where, value in values]
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
        for path, text in logs:
            log = spec / path / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(text)
        return results_table.table(tmp_path / "run", [config])
    return write


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_worst_value_of_each_kind_of_limit_in_both_orders(sign_off):
    text = sign_off([("gain", "typ", 53.6), ("gain", "slow_hot", 51.2), ("gain", "fast_cold", 58.0),
                     ("window", "typ", 150), ("window", "slow_cold", 125), ("window", "fast_cold", 218)])
    assert row(text, "gain") == "| gain | amp.gain_db | at least 50 dB | 51.2 | slow_hot | met |"
    assert row(text, "window").endswith("| 218 | fast_cold | met |")
    text = sign_off([("gain", "slow_hot", 51.2), ("gain", "typ", 49.0),
                     ("window", "fast_cold", 200), ("window", "slow_cold", 118)])
    assert row(text, "gain").endswith("| 49 | typ | not met |")
    assert row(text, "window").endswith("| 118 | slow_cold | not met |")


def test_row_with_a_run_that_printed_no_figure_is_kept_with_a_note(sign_off):
    logs = [("edge/typ", "aperture_ps = 4\narea_ps = 177.1\n"),
            ("edge/slow_hot", "aperture_ps = 9\nsweep missed the decision point\n"),
            ("edge/fast_cold", "area_ps = 20.5\n")]
    text = sign_off([("gain", "typ", 55)], logs)
    line = row(text, "error")
    assert line == "| error | edge.area_ps | at most 60 ps | 177.1 | typ (no figure at slow_hot) | not met |"


def test_partly_measured_row_within_its_limit_is_still_not_met(sign_off):
    logs = [("edge/typ", "area_ps = 12\n"), ("edge/slow_hot", "no figure\n")]
    assert row(sign_off([], logs), "error").endswith("| 12 | typ (no figure at slow_hot) | not met |")


def test_row_with_no_run_reads_not_measured(sign_off):
    assert row(sign_off([("gain", "typ", 55)]), "model") == "| model | model.sndr_db | at least 58 | not measured | | |"


def test_missing_values_file_fails(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(CONFIG)
    with pytest.raises(SystemExit, match="values.csv: missing file"):
        results_table.table(tmp_path / "run", [config])


def test_command_bench_figures_are_read_from_its_command_log(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "run" / "spec"
    (spec / "edge" / "typ" / "fast").mkdir(parents=True)
    (spec / "edge" / "slow_hot").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    (spec / "edge" / "typ" / "command.log").write_text("search: code 1\narea_ps = 42\n")
    (spec / "edge" / "typ" / "fast" / "run.log").write_text("ngspice done\n")
    (spec / "edge" / "slow_hot" / "command.log").write_text("nsq_trim.py: 2 whole cycles\n")
    text = results_table.table(tmp_path / "run", [config])
    assert row(text, "error") == "| error | edge.area_ps | at most 60 ps | 42 | typ (no figure at slow_hot) | not met |"
