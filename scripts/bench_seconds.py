"""Seconds of each bench in a sign-off run: from each deck written to its run.log last written.

Each ngspice run is single-threaded, so these are its CPU seconds. A command bench that runs
several decks at once has one folder for each below its run folder, and each counts.
"""
import sys
from collections import defaultdict
from pathlib import Path


def collect(folder):
    seconds, runs = defaultdict(float), defaultdict(int)
    folder = Path(folder)
    for deck in sorted(folder.rglob("run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise SystemExit(f"{deck}: no run.log beside it")
        parts = deck.relative_to(folder).parts
        if len(parts) < 3:
            raise SystemExit(f"{deck}: not under BENCH/RUN")
        bench = parts[0]
        seconds[bench] += log.stat().st_mtime - deck.stat().st_mtime
        runs[bench] += 1
    if not seconds:
        raise SystemExit(f"{folder}: no run.sp under BENCH/RUN")
    return seconds, runs


def main(folder):
    seconds, runs = collect(folder)
    print("| Bench | Runs | Seconds | Seconds a run |")
    print("|---|---|---|---|")
    for bench in sorted(seconds):
        print(f"| {bench} | {runs[bench]} | {seconds[bench]:.0f} | {seconds[bench] / runs[bench]:.0f} |")
    print(f"| total | {sum(runs.values())} | {sum(seconds.values()):.0f} | |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/diltak/spec")
