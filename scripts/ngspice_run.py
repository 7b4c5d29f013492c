"""Batch ngspice runs for the command benches, judged by one failure rule."""
import re
import subprocess
from pathlib import Path

# ngspice can exit 0 after a failed analysis, so its log is read as well
FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|simulation interrupted",
                     flags=re.MULTILINE | re.IGNORECASE)


def failed(returncode, log_text):
    return returncode != 0 or FAILURE.search(log_text) is not None


def run(deck):
    """Runs ngspice on deck in its own folder, logging to run.log there, and returns True when it failed."""
    deck = Path(deck)
    log_path = deck.parent / "run.log"
    with open(log_path, "w") as log:
        returncode = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
    return failed(returncode, log_path.read_text(errors="replace"))


def without_includes(path):
    return [line for line in Path(path).read_text().splitlines() if not line.lower().startswith(".include")]


def bench_deck(deck, header, netlist, parents, values):
    """A bench deck with the sign-off's models and cells, the parent cells inlined and lines replaced.

    The leaf cells come from the sign-off's netlist (extracted where drawn), so the parents' own
    includes of them are dropped. values maps each line of the deck that must be there to the line
    that takes its place.
    """
    title, *body = without_includes(deck)
    for line in values:
        if line not in body:
            raise SystemExit(f"{deck}: no line '{line}'")
    body = [values.get(line, line) for line in body]
    inlined = [line for path in parents for line in without_includes(path)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *inlined, *body]) + "\n"
