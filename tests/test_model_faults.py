import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# Tests that each planted bug must break
CAUGHT_BY = {
    "model_double_td.patch": ["test_time_domain_fc_near_pi_over_2td", "test_dc_duty_gain_below_resistor_ratio_by_the_leak"],
    "model_inverted_comparator.patch": ["test_time_domain_fc_near_pi_over_2td", "test_time_domain_locks_to_f_q_over_n",
                                        "test_outer_loop_slows_the_limit_cycle"],
}


def patched_copy(folder, patch):
    for name in ("model", "scripts"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    for name in ("conftest.py", "test_model.py"):
        shutil.copy(ROOT / "tests" / name, folder / "tests" / name)
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


@pytest.mark.parametrize("patch", sorted(CAUGHT_BY))
def test_model_tests_catch_the_planted_bug(tmp_path, patch):
    patched_copy(tmp_path, FAULTS / patch)
    assert "deliberate test bug" in (FAULTS / patch).read_text().splitlines()[0]

    selected = " or ".join(CAUGHT_BY[patch])
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", "-k", selected,
                          "tests/test_model.py"], cwd=tmp_path, capture_output=True, text=True)
    failed = set(re.findall(r"^FAILED tests/test_model\.py::(\w+)", run.stdout, re.MULTILINE))
    assert run.returncode == 1, run.stdout + run.stderr
    assert failed == set(CAUGHT_BY[patch]), run.stdout
