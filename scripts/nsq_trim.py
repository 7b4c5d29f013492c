import math
import os
import re
import sys
from pathlib import Path

import ngspice_run
import waveform
from nsq_duty import cycle_frequency, last_window_cycles, rising_edges
from waveform import MeasurementError

DECK = Path(__file__).resolve().parent.parent / "benches" / "nsq_osc.sp"
CODES = (0, 1, 2, 3)
START_CODE = 1
TARGET_HZ = 155e6
TEST_TEMP = 27

# Codes that the search picks at each process on the drawn core. The modulator benches run
# at these codes, and nsq_osc prints how far its own pick lies from them.
TRIM_CODES = {"tt": 0, "ss": 0, "ff": 2}

FQ_FAST = 1.6e9
FQ_SLOW = 4e8
SETTLE_SEARCH = 40e-9
STOP_SEARCH = 100e-9
SETTLE_FAST = 50e-9
STOP_FAST = 150e-9
SETTLE_SLOW = 150e-9
STOP_SLOW = 450e-9

# Every run starts from rest (uic). The loop oscillates and has no operating point, and on
# the drawn core at slow_cold the solver found none. The loop settles within 30 ns.
# The search only needs f_c to pick a code, so its runs are short.
SEARCH_RUN = f"""tran 10p {STOP_SEARCH:g} 0 20p uic
wrdata osc.txt p pq"""

FAST_RUN = f"""tran 10p {STOP_FAST:g} 0 20p uic
wrdata osc.txt p pq"""

# slow range, 50 MHz clock
SLOW_RUN = f"""alterparam tq=2.5n
alterparam edge=200p
alterparam rangelevel=0
reset
tran 20p {STOP_SLOW:g} 0 100p uic
wrdata osc.txt p pq"""


# SEARCH

def next_code(frequencies, order, target=TARGET_HZ):
    """Code to simulate next, or None once the target is bracketed or a code end is reached.

    f_c falls as the code rises, so the search walks up while f_c is above the target and down
    while it is below.
    """
    if not order:
        return START_CODE
    last = order[-1]
    code = last + (1 if frequencies[last] > target else -1)
    if code not in CODES or code in frequencies:
        return None
    return code


def best_code(frequencies, target=TARGET_HZ):
    """Measured code whose f_c is nearest the target on a log scale; ties go to the lower code."""
    if not frequencies:
        raise MeasurementError("no trim code was measured")
    for code, frequency in frequencies.items():
        if code not in CODES:
            raise MeasurementError(f"trim code {code} is outside {CODES}")
        if not (frequency > 0 and math.isfinite(frequency)):
            raise MeasurementError(f"trim code {code}: f_c of {frequency} Hz")
    return min(sorted(frequencies), key=lambda code: abs(math.log(frequencies[code] / target)))


# DECKS

def circuit_text(deck_path=DECK):
    text = Path(deck_path).read_text()
    body = text.split("\n", 1)[1]
    body = body.split("\n.control", 1)[0]
    body = re.sub(r"^\.end\s*\Z", "", body, flags=re.MULTILINE)
    if not re.search(r"^\.param td_code=\d", body, flags=re.MULTILINE):
        raise MeasurementError(f"{deck_path}: no '.param td_code=' line")
    return body


def header_text(temperature):
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise MeasurementError("SIGNOFF_HEADER is not set or missing")
    text = Path(path).read_text()
    if not re.search(r"^\.temp\s", text, flags=re.MULTILINE):
        raise MeasurementError(f"{path}: no .temp line")
    return re.sub(r"^\.temp\s.*$", f".temp {temperature:g}", text, flags=re.MULTILINE)


def write_deck(folder, code, temperature, run):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise MeasurementError("SIGNOFF_NETLIST is not set or missing")
    body = re.sub(r"^\.param td_code=\d+", f".param td_code={code}", circuit_text(), flags=re.MULTILINE)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(
        f"NSQ limit cycle, trim code {code} at {temperature:g} C\n"
        f"{header_text(temperature)}\n.include {netlist}\n{body}\n"
        f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave p pq\n{run}\n.endc\n.end\n"
    )
    return deck


def simulate(folder, code, temperature, run):
    deck = write_deck(folder, code, temperature, run)
    if ngspice_run.run(deck):
        raise MeasurementError(f"{folder / 'run.log'}: ngspice failed")
    return folder / "osc.txt"


def measure(path, settle):
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    time, rising = rising_edges(path, "p", threshold)
    return cycle_frequency(rising, settle), last_window_cycles(rising, settle, time[-1])


# MAIN

def search_frequency(path):
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    _, rising = rising_edges(path, "p", threshold)
    return cycle_frequency(rising, SETTLE_SEARCH)


def trim(ranges, search):
    folder = waveform.run_folder()
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"):
        if name not in os.environ:
            raise MeasurementError(f"{name} is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in TRIM_CODES:
        raise MeasurementError(f"no trim code for process {process}")

    code = TRIM_CODES[process]
    if search:
        frequencies, order = {}, []
        code = next_code(frequencies, order)
        while code is not None:
            path = simulate(folder / f"search_code{code}", code, TEST_TEMP, SEARCH_RUN)
            frequencies[code] = search_frequency(path)
            order.append(code)
            print(f"search: code {code} at {TEST_TEMP} C gives {frequencies[code] / 1e6:.1f} MHz", flush=True)
            code = next_code(frequencies, order)
        code = best_code(frequencies)
        waveform.report("td_code_table_error", abs(code - TRIM_CODES[process]))
    waveform.report("td_code", code)

    path = simulate(folder / "fast", code, temperature, FAST_RUN)
    fc_fast, cycles_fast = measure(path, SETTLE_FAST)
    waveform.report("cycles_fast", cycles_fast)
    waveform.report("fc_fast_mhz", fc_fast / 1e6)
    waveform.report("n_fast", FQ_FAST / fc_fast)
    if ranges == "both":
        path = simulate(folder / "slow", code, temperature, SLOW_RUN)
        fc_slow, _ = measure(path, SETTLE_SLOW)
        waveform.report("fc_slow_mhz", fc_slow / 1e6)
        waveform.report("n_slow", FQ_SLOW / fc_slow)


def main(arguments=None):
    """With --table the code comes from the trim table instead of a search, for a second
    configuration that judges the same core."""
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if any(argument not in ("--fast-only", "--table") for argument in arguments):
        print("usage: nsq_trim.py [--fast-only] [--table]", file=sys.stderr)
        return 1
    ranges = "fast" if "--fast-only" in arguments else "both"
    return waveform.run(lambda: trim(ranges, search="--table" not in arguments))


if __name__ == "__main__":
    sys.exit(main())
