"""Runs benches/modulator_dc.sp for the fast and then the slow range, one ngspice each.

The two runs go one after the other: sign-off runs the four corners beside modulator_sine, and two
runs a corner would put more runs than cores on the machine and slow modulator_sine, the longest.
"""
import os
import sys
from pathlib import Path

import modulator_dc
import ngspice_run
from nsq_trim import TRIM_CODES

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "modulator_dc.sp"
PARENTS = [ROOT / "cells" / "integrator.spice", ROOT / "cells" / "diltak.spice"]
RANGE_LINE = ".param fast=1"
TRIM_LINE = ".param td_code=2"
# run folders and the range each one runs, in the order of the runs
RANGES = (("fast", True), ("slow", False))


def deck(fast, code, header, netlist):
    values = {RANGE_LINE: f".param fast={int(fast)}", TRIM_LINE: f".param td_code={code}"}
    return ngspice_run.bench_deck(DECK, header, netlist, PARENTS, values)


def bench_inputs(script):
    """The run folder, model header, cell netlist and trim code that signoff gives a command bench, or None."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                TRIM_CODES[os.environ["SIGNOFF_PROCESS"]])
    except KeyError as missing:
        print(f"{script}: no value for {missing.args[0]}", file=sys.stderr)
        return None


def main():
    inputs = bench_inputs("modulator_dc_run.py")
    if inputs is None:
        return 1
    folder, header, netlist, code = inputs

    failed = []
    for name, fast in RANGES:
        run_folder = folder / name
        run_folder.mkdir(exist_ok=True)
        (run_folder / "run.sp").write_text(deck(fast, code, header, netlist))
        if ngspice_run.run(run_folder / "run.sp"):
            failed.append(name)
    if failed:
        print(f"modulator_dc_run.py: ngspice failed in {', '.join(failed)} (see its run.log)", file=sys.stderr)
        return 1
    return modulator_dc.main([folder / name for name, _ in RANGES])


if __name__ == "__main__":
    sys.exit(main())
