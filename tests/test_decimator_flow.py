import json

import pytest

import flow_figures

ROUTE = "logs/ihp-sg13g2/decimator/base/5_2_route.json"

PATH_TAIL = """                                  5.31   data required time
                                 -5.52   data arrival time
-----------------------------------------------------------------------------
                                 -0.21   slack (VIOLATED)

"""


def slack_report(setup, hold):
    return f"{PATH_TAIL}worst slack max {setup}\nworst slack min {hold}\n"


def write_run(folder, slow, fast, violations=3):
    (folder / ROUTE).parent.mkdir(parents=True)
    (folder / ROUTE).write_text(json.dumps({"detailedroute__route__wirelength": 21444,
                                            "detailedroute__route__drc_errors": violations}))
    (folder / "timing_slow.rpt").write_text(slack_report(*slow))
    (folder / "timing_fast.rpt").write_text(slack_report(*fast))


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# KNOWN REPORTS

def test_figures_from_known_reports(tmp_path, capsys):
    write_run(tmp_path, slow=("-0.2118", "0.3704"), fast=("2.2849", "0.1574"))
    assert flow_figures.main([str(tmp_path)]) == 0
    assert printed(capsys) == {
        "route_violations": 3,
        "setup_slack_slow_ns": -0.2118,
        "setup_slack_fast_ns": 2.2849,
        "hold_slack_slow_ns": 0.3704,
        "hold_slack_fast_ns": 0.1574,
    }


def test_corners_and_checks_are_not_swapped(tmp_path):
    write_run(tmp_path, slow=("1.5", "0.25"), fast=("3", "0.125"), violations=0)
    figures = flow_figures.figures(tmp_path)
    assert figures["setup_slack_slow_ns"] == 1.5 and figures["hold_slack_slow_ns"] == 0.25
    assert figures["setup_slack_fast_ns"] == 3 and figures["hold_slack_fast_ns"] == 0.125
    assert figures["route_violations"] == 0


# BROKEN REPORTS

@pytest.mark.parametrize("slow", [("abc", "0.1"), ("INF", "0.1"), ("1.0 ns", "0.1"), ("1.0", "")])
def test_garbled_slack_fails(tmp_path, capsys, slow):
    write_run(tmp_path, slow=slow, fast=("1", "1"))
    assert flow_figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_hold_line_fails(tmp_path):
    write_run(tmp_path, slow=("1", "1"), fast=("1", "1"))
    (tmp_path / "timing_fast.rpt").write_text(PATH_TAIL + "worst slack max 1.0\n")
    with pytest.raises(ValueError):
        flow_figures.figures(tmp_path)


@pytest.mark.parametrize("count", [None, -1, 2.5, "0"])
def test_garbled_route_count_fails(tmp_path, count):
    write_run(tmp_path, slow=("1", "1"), fast=("1", "1"), violations=count)
    with pytest.raises(ValueError):
        flow_figures.figures(tmp_path)


@pytest.mark.parametrize("name", [ROUTE, "timing_slow.rpt", "timing_fast.rpt"])
def test_missing_report_fails(tmp_path, capsys, name):
    write_run(tmp_path, slow=("1", "1"), fast=("1", "1"))
    (tmp_path / name).unlink()
    assert flow_figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_route_metrics_fail(tmp_path, capsys):
    write_run(tmp_path, slow=("1", "1"), fast=("1", "1"))
    (tmp_path / ROUTE).write_text('{"detailedroute__route__drc_errors": ')
    assert flow_figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
