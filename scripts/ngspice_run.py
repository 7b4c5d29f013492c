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
