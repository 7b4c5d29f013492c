import pytest

from ngspice_run import failed


@pytest.mark.parametrize("log", [
    "Error: no such vector v(p)\n",
    "  error on line 12\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n",
    "tran simulation(s) aborted\n",
    "Simulation interrupted due to error!\n",
])
def test_failed_runs_are_found_in_the_log(log):
    assert failed(0, "Circuit: title\n" + log)


def test_nonzero_exit_fails():
    assert failed(1, "")


def test_clean_log_passes():
    assert not failed(0, "Circuit: title\nNote: Starting source stepping\nNote: Source stepping completed\n")
