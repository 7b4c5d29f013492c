import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import decimator_reference as reference
import decimator_vectors

ROOT = Path(__file__).resolve().parent.parent


# REFERENCE

def test_kernel_is_the_cube_of_a_five_sample_box():
    assert list(reference.kernel()) == [1, 3, 6, 10, 15, 18, 19, 18, 15, 10, 6, 3, 1]
    assert reference.kernel().sum() == 125


def test_all_ones_fills_to_full_scale():
    # partial sums of the kernel up to tap n - 5 at clocks 4, 9 and 14 (none at clock 4), then all 125 taps
    clocks, data = reference.expected_outputs(np.full(40, 0xFF), weighted=0)
    assert list(clocks) == [4, 9, 14, 19, 24, 29, 34, 39]
    assert list(data) == [8 * total for total in (0, 35, 115, 125, 125, 125, 125, 125)]

    # the first weighted word lacks the last clock's half (36 instead of 64), under taps 4 and 9
    clocks, data = reference.expected_outputs(np.full(40, 0xFF), weighted=1)
    assert list(clocks) == [4, 9, 14, 19, 24, 29, 34, 39]
    assert list(data) == [0, 64 * 35 - 15 * 28, 64 * 115 - 10 * 28] + [8000] * 5


@pytest.mark.parametrize("word", [0x0F, 0xF0, 0x55])
@pytest.mark.parametrize("weighted, half_scale", [(0, 500), (1, 4000)])
def test_half_ones_settle_at_half_scale(word, weighted, half_scale):
    _, data = reference.expected_outputs(np.full(40, word), weighted)
    assert list(data[3:]) == [half_scale] * 5


def test_weighted_word_depends_on_bit_order():
    # bit k weighs 8 - k in its own clock and k in the next
    assert list(reference.weighted_words([0x01, 0x80])) == [8, 1]
    assert list(reference.weighted_words([0x80, 0x01])) == [1, 7 + 8]
    assert list(reference.weighted_words([0x0F, 0x00])) == [8 + 7 + 6 + 5, 0 + 1 + 2 + 3]
    assert list(reference.weighted_words([0xF0, 0x00])) == [4 + 3 + 2 + 1, 4 + 5 + 6 + 7]
    assert list(reference.count_words([0x0F, 0xF0, 0x01])) == [4, 4, 1]


# VECTOR FILES

def test_garbled_vector_line_fails(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("// test\n00001111\n0000111\n")
    with pytest.raises(reference.VectorError, match=":3: expected 8 binary digits"):
        reference.read_vectors(path)
    path.write_text("// test\n00001111\n000z1111\n")
    with pytest.raises(reference.VectorError, match=":3:"):
        reference.read_vectors(path)


def test_missing_vector_file_fails(tmp_path):
    with pytest.raises(reference.VectorError, match="missing file"):
        reference.read_vectors(tmp_path / "absent.txt")


def test_committed_directed_cases_match_their_generator(tmp_path):
    decimator_vectors.main(["--out", str(tmp_path)])
    for name, _, words in decimator_vectors.directed_cases():
        committed = ROOT / "tests" / "cases" / f"{name}.txt"
        assert committed.read_text() == (tmp_path / f"{name}.txt").read_text()
        assert list(reference.read_vectors(committed)) == list(words)


def test_sine_words_keep_instant_k_in_bit_k(run_folder, signals):
    clocks = 20
    edges = 0.3e-9 + 5e-9 * np.arange(clocks + 4)
    words = np.random.default_rng(3).integers(0, 256, len(edges))
    levels = 2 * ((words[:, None] >> np.arange(8)) & 1) - 1
    run_folder.write("sine.txt", signals.grid(signals.bits(edges, levels, edges[-1] + 4e-9)))
    run_folder.log(vdd=1.2, fs_hz=200e6, record_start_ns=1, clocks=clocks)
    # the first edge after 1 ns is edges[1], and its word is read just before edges[2]
    assert list(decimator_vectors.sine_words(run_folder.path)) == list(words[1:clocks + 1])


# BENCH

def test_bench_fails_without_iverilog(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "decimator_rtl.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "iverilog is not on PATH" in result.stderr
