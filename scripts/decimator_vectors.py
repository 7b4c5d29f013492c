import argparse
import sys
from pathlib import Path

import numpy as np

import sndr
import waveform
from waveform import BIT_NAMES, MeasurementError

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
SCRIPT = "scripts/decimator_vectors.py"
SINE_CASE = "sine_typ"
MODEL_CASES = {"model_fast": "fast", "model_slow": "slow"}
MODEL_CLOCKS = 1000
MODEL_CYCLES = 7
RANDOM_SEED = 1
RANDOM_WORDS = 2500


# DIRECTED SET

def directed_cases():
    """Name, description and words of each directed case."""
    alternating = np.concatenate([np.tile([0x00, 0xFF], 20), np.tile([0x55, 0xAA], 20), np.tile([0x0F, 0xF0], 20)])
    step = np.concatenate([np.zeros(32, dtype=int), np.full(48, 0xFF), np.zeros(40, dtype=int)])
    generator = np.random.default_rng(RANDOM_SEED)
    return [
        ("zeros", "all zeros", np.zeros(40, dtype=int)),
        ("ones", "all ones", np.full(40, 0xFF)),
        ("alternating", "alternating words 00/FF, 55/AA and 0F/F0", alternating),
        ("step", "full-scale step up at clock 32 and down at clock 80", step),
        ("random", f"pseudo-random words, seed {RANDOM_SEED}", generator.integers(0, 256, RANDOM_WORDS)),
    ]


# RETIMED BITS OF A SINE RUN

def sine_words(folder):
    """Words that the decimator takes at each clk0 rising edge of the record, bit k from instant k."""
    folder = Path(folder)
    log = waveform.read_log(folder / "run.log")
    fs = waveform.log_number(log, "fs_hz")
    start = waveform.log_number(log, "record_start_ns") * 1e-9
    clocks = waveform.log_number(log, "clocks")
    if clocks < 1 or clocks != int(clocks):
        raise MeasurementError(f"run.log: clocks = {clocks} is not a positive whole number")
    threshold = waveform.logic_threshold(log)

    data = waveform.read_columns(folder / "sine.txt", ["time", "clk0", *BIT_NAMES])
    stream = sndr.record_stream(data["time"], data["clk0"], [data[name] for name in BIT_NAMES],
                                threshold, start, int(clocks), fs)
    levels = (stream > 0).astype(int).reshape(-1, 8)
    return levels @ (1 << np.arange(8))


# BITS OF THE MODEL'S LOOP

def model_words(range_name):
    """Words of the model's time-domain loop at typical parameters, -6 dBFS sine, noise seed 1."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import figures, loop, parameters

    blocks = parameters.typical()[range_name]
    amplitude = blocks.full_scale * 10 ** (figures.LEVEL_SINE_DBFS / 20)
    frequency = figures.sine_frequency(blocks, MODEL_CLOCKS, MODEL_CYCLES)
    record = loop.simulate(blocks, clocks=MODEL_CLOCKS, settle_clocks=figures.SETTLE_CLOCKS, amplitude=amplitude,
                           frequency=frequency, noise_seed=figures.SEED)
    levels = (record.bits > 0).astype(int).reshape(-1, 8)
    return levels @ (1 << np.arange(8))


# WRITING

def write_case(folder, name, source, words):
    lines = [f"// written by {SCRIPT} from {source}"]
    lines += [f"{int(word):08b}" for word in words]
    path = Path(folder) / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Input vectors of the decimator testbench")
    parser.add_argument("run", nargs="?", help="run folder of modulator_sine holding run.log and sine.txt")
    parser.add_argument("--source", help="how the sine run is named in its vector file")
    parser.add_argument("--model", action="store_true", help="also write the bits of the model's loop, both ranges")
    parser.add_argument("--out", default=str(CASES), help="folder of the vector files")
    options = parser.parse_args(arguments)
    if options.run and not options.source:
        parser.error("--source is needed with a run folder")

    Path(options.out).mkdir(parents=True, exist_ok=True)
    for name, description, words in directed_cases():
        print(write_case(options.out, name, f"the directed set, {description}", words))
    if options.run:
        try:
            words = sine_words(options.run)
        except MeasurementError as error:
            print(f"decimator_vectors.py: {error}", file=sys.stderr)
            return 1
        print(write_case(options.out, SINE_CASE, options.source, words))
    if options.model:
        for name, range_name in MODEL_CASES.items():
            source = (f"the model's time-domain loop, {range_name} range, typical parameters, -6 dBFS sine of "
                      f"{MODEL_CYCLES} cycles in {MODEL_CLOCKS} clocks, noise seed 1 (an estimate)")
            print(write_case(options.out, name, source, model_words(range_name)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
