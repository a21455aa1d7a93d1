import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402


def run(route="route.json", finish="finish.json", slack="corner_slack.rpt"):
    return figures.figures(CASES / route, CASES / finish, CASES / slack)


def work_tree(tmp_path, route="route.json", finish="finish.json", slack="corner_slack.rpt"):
    logs = tmp_path / "logs" / figures.STAGE
    reports = tmp_path / "reports" / figures.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, folder, target in ((route, logs, "5_2_route.json"), (finish, logs, "6_report.json"),
                                 (slack, reports, "6_corner_slack.rpt")):
        if name is not None:
            shutil.copy(CASES / name, folder / target)
    return tmp_path


def main(work):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(work)],
                          capture_output=True, text=True)


# known answers

def test_violations_add_route_errors_and_antenna_nets():
    assert run()["violations"] == 3


def test_clean_route_has_no_violations():
    assert run(route="route_clean.json")["violations"] == 0


def test_slow_corner_takes_its_hold_slack():
    assert run()["slack_slow_ns"] == pytest.approx(0.31, abs=1e-9)


def test_fast_corner_takes_its_setup_slack():
    assert run()["slack_fast_ns"] == pytest.approx(0.09, abs=1e-9)


def test_corner_order_in_the_report_does_not_matter():
    assert run(slack="corner_slack_reversed.rpt") == run()


def test_negative_slack_keeps_its_sign():
    result = run(finish="finish_negative.json", slack="corner_slack_negative.rpt")
    assert result["slack_slow_ns"] == pytest.approx(-0.25, abs=1e-9)
    assert result["slack_fast_ns"] == pytest.approx(0.09, abs=1e-9)


def test_printed_figures(tmp_path):
    result = main(work_tree(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 3", "slack_slow_ns = 0.3100", "slack_fast_ns = 0.0900"]


# missing and garbled reports

@pytest.mark.parametrize("route", ["route_no_antenna.json", "route_truncated.json", "route_text_count.json",
                                   "missing.json"])
def test_bad_route_metrics_fail(route):
    with pytest.raises(ReportError):
        run(route=route)


@pytest.mark.parametrize("slack", ["corner_slack_no_fast.rpt", "corner_slack_no_hold.rpt",
                                   "corner_slack_garbled.rpt", "corner_slack_text.rpt",
                                   "corner_slack_unconstrained.rpt", "corner_slack_orphan.rpt",
                                   "corner_slack_twice.rpt", "missing.rpt"])
def test_bad_corner_report_fails(slack):
    with pytest.raises(ReportError):
        run(slack=slack)


def test_finish_metrics_that_disagree_with_the_corners_fail():
    with pytest.raises(ReportError, match="setup"):
        run(finish="finish_disagrees.json")


def test_missing_finish_metrics_fail():
    with pytest.raises(ReportError):
        run(finish="route.json")


@pytest.mark.parametrize("missing", ["route", "finish", "slack"])
def test_missing_report_prints_no_figure(tmp_path, missing):
    result = main(work_tree(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing report" in result.stderr


def test_garbled_report_prints_no_figure(tmp_path):
    result = main(work_tree(tmp_path, slack="corner_slack_garbled.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unparsed line" in result.stderr


def test_script_without_orfs_fails_before_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([str(ROOT / "flow" / "run.sh")], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("flow: ")
