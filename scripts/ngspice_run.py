"""Batch ngspice runs for the command benches, judged by one failure rule."""
import re
import subprocess
from pathlib import Path

# ngspice can exit 0 after a failed analysis, so its log is read as well
FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|simulation interrupted",
                     flags=re.MULTILINE | re.IGNORECASE)


def failed(returncode, log_text):
    return returncode != 0 or FAILURE.search(log_text) is not None


def start(deck):
    """Starts ngspice on deck in its own folder, logging to run.log there."""
    deck = Path(deck)
    log = open(deck.parent / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(process, log):
    """Waits for a run from start() and returns True when it failed."""
    returncode = process.wait()
    log.close()
    return failed(returncode, Path(log.name).read_text(errors="replace"))


def run(deck):
    """Runs ngspice on deck and returns True when it failed."""
    return finish(*start(deck))
