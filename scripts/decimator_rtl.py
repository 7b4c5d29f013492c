import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import decimator_reference as reference
import decimator_vectors

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "decimator_tb.sv", ROOT / "rtl" / "decimator.sv"]
CASES = ([name for name, _, _ in decimator_vectors.directed_cases()] + [decimator_vectors.SINE_CASE]
         + list(decimator_vectors.MODEL_CASES))
MODES = {"count": 0, "weighted": 1}
FIGURES = ("failures", "checked", "unknown_outputs")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(f"$ {' '.join(str(part) for part in command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def parse(output, log):
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES or match.group(1) in figures:
            raise BenchError(f"{log}: unparsed line {line!r}")
        figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{log}: no {', '.join(missing)}")
    return figures


def write_expected(path, clocks, data):
    path.write_text("".join(f"{clock} {value}\n" for clock, value in zip(clocks, data)))


def measure(folder):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)

    # Every vector file is read before anything runs, so a bad one fails the bench
    vectors = {name: reference.read_vectors(ROOT / "tests" / "cases" / f"{name}.txt") for name in CASES}

    binary = folder / "decimator_tb.vvp"
    run([iverilog, "-g2012", "-o", binary, *SOURCES], folder / "iverilog.log")

    totals = dict.fromkeys(FIGURES, 0)
    for name, words in vectors.items():
        for mode, weighted in MODES.items():
            expected = folder / f"{name}_{mode}.expected"
            write_expected(expected, *reference.expected_outputs(words, weighted))
            log = folder / f"{name}_{mode}.log"
            output = run([vvp, "-n", binary, f"+vectors={ROOT / 'tests' / 'cases' / f'{name}.txt'}",
                          f"+expected={expected}", f"+weighted={weighted}"], log)
            for figure, value in parse(output, log).items():
                totals[figure] += value
    return totals


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator_rtl")
    try:
        totals = measure(folder)
    except (BenchError, reference.VectorError) as error:
        print(f"decimator_rtl.py: {error}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} = {totals[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
