import os

import pytest

import bench_seconds


def run(folder, path, seconds):
    deck = folder / path / "run.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text("* deck\n")
    log = deck.with_name("run.log")
    log.write_text("done\n")
    os.utime(deck, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_seconds_add_up_per_bench_with_nested_command_runs(tmp_path):
    run(tmp_path, "comparator/typ_sample_1", 2)
    run(tmp_path, "comparator/typ_sample_2", 3)
    run(tmp_path, "modulator_dc/typ/fast", 700)
    run(tmp_path, "modulator_dc/typ/slow", 500)
    seconds, runs = bench_seconds.collect(tmp_path)
    assert seconds == {"comparator": 5, "modulator_dc": 1200}
    assert runs == {"comparator": 2, "modulator_dc": 2}


def test_deck_without_log_fails(tmp_path):
    run(tmp_path, "sampler/typ", 10)
    (tmp_path / "sampler" / "typ" / "run.log").unlink()
    with pytest.raises(SystemExit, match="no run.log"):
        bench_seconds.collect(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run.sp"):
        bench_seconds.collect(tmp_path)
