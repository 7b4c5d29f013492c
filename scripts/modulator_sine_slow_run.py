"""Runs benches/modulator_sine_slow.sp with CYCLES cycles of the tone in the record.

Usage: modulator_sine_slow_run.py CYCLES. The T_d trim code is the trim table's for the corner's
process, as in modulator_dc. A command bench takes no post, so the SNDR and the p_q timing of the
record are read here once ngspice has run.
"""
import sys
from pathlib import Path

import ngspice_run
import pq_timing
import sndr
from modulator_dc_run import bench_inputs

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "modulator_sine_slow.sp"
PARENTS = [ROOT / "cells" / "integrator.spice", ROOT / "cells" / "diltak.spice"]
CYCLES_LINE = ".param cycles=3"
TRIM_LINE = ".param td_code=0"


def main(argv):
    if len(argv) != 1 or not argv[0].isdigit():
        print("usage: modulator_sine_slow_run.py CYCLES", file=sys.stderr)
        return 2
    inputs = bench_inputs("modulator_sine_slow_run.py")
    if inputs is None:
        return 1
    folder, header, netlist, code = inputs
    values = {CYCLES_LINE: f".param cycles={argv[0]}", TRIM_LINE: f".param td_code={code}"}
    (folder / "run.sp").write_text(ngspice_run.bench_deck(DECK, header, netlist, PARENTS, values))
    if ngspice_run.run(folder / "run.sp"):
        print("modulator_sine_slow_run.py: ngspice failed (see run.log)", file=sys.stderr)
        return 1
    return sndr.main() or pq_timing.main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
