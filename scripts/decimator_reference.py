from pathlib import Path

import numpy as np

RATIO = 5
ORDER = 3
BITS = 8

# A word taken at clock n first reaches the output register at clock n + 5 (input register,
# input word, three integrators), and the first valid strobe after reset release follows clock
# RATIO - 1.
LATENCY = 5
FIRST_OUTPUT = RATIO - 1


class VectorError(Exception):
    pass


# VECTOR FILES

def read_vectors(path):
    path = Path(path)
    if not path.is_file():
        raise VectorError(f"{path}: missing file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("//"):
        raise VectorError(f"{path}:1: the first line must be a // comment")

    words = []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if len(text) != BITS or set(text) - {"0", "1"}:
            raise VectorError(f"{path}:{number}: expected {BITS} binary digits, found {text!r}")
        words.append(int(text, 2))
    if not words:
        raise VectorError(f"{path}: no words")
    return np.array(words, dtype=np.int64)


# INPUT WORDS

def bit_matrix(words):
    """Row n holds bit k of word n in column k."""
    return (np.asarray(words, dtype=np.int64)[:, None] >> np.arange(BITS)) & 1


def count_words(words):
    return bit_matrix(words).sum(axis=1)


def weighted_words(words):
    """Length-8 triangle over the f_Q stream, taken once a clock.

    Bit k of this clock weighs 8 - k and bit k of the last clock weighs k, so every sample
    weighs 8 over the two clocks that it is seen in. Bits before reset release are zero.
    """
    bits = bit_matrix(words)
    last = np.vstack([np.zeros((1, BITS), dtype=np.int64), bits[:-1]])
    instants = np.arange(BITS)
    return bits @ (BITS - instants) + last @ instants


def input_words(words, weighted):
    return weighted_words(words) if weighted else count_words(words)


# SINC3 BY 5

def kernel():
    """Taps of (1 + z^-1 + ... + z^-4)^3, 13 of them, summing to 125."""
    taps = np.ones(1, dtype=np.int64)
    for _ in range(ORDER):
        taps = np.convolve(taps, np.ones(RATIO, dtype=np.int64))
    return taps


def expected_outputs(words, weighted):
    """Clocks with a valid strobe, and the data held after each, for words driven from reset release.

    The output after clock n is sum over t of h[t] x[n - 5 - t], with x zero before release.
    Only clocks inside the record are returned.
    """
    taps = kernel()
    source = input_words(words, weighted)
    padded = np.concatenate([np.zeros(LATENCY + len(taps) - 1, dtype=np.int64), source])
    clocks = np.arange(FIRST_OUTPUT, len(source), RATIO)

    # padded[n + len(taps) - 1] is x[n - LATENCY]
    data = np.array([taps[::-1] @ padded[clock:clock + len(taps)] for clock in clocks], dtype=np.int64)
    return clocks, data
