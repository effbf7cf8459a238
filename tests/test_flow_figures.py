import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_last_violation_count_is_taken():
    assert flow_figures.violations(text("route.log")) == 0
    assert flow_figures.violations(text("route_unfinished.log")) == 3


def test_missing_violation_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_figures.violations(text("route_empty.log"))


def test_corner_slack_read_with_its_sign():
    assert flow_figures.corner_slack(text("slack_slow.log")) == (17.7283, 0.7166)
    assert flow_figures.corner_slack(text("slack_fast.log")) == (19.0723, -0.1022)


def test_worst_of_each_in_either_order():
    slow = flow_figures.corner_slack(text("slack_slow.log"))
    fast = flow_figures.corner_slack(text("slack_fast.log"))
    assert flow_figures.worst([slow, fast]) == (17.7283, -0.1022)
    assert flow_figures.worst([fast, slow]) == (17.7283, -0.1022)


def test_garbled_or_missing_slack_fails():
    with pytest.raises(FlowError, match="times no path"):
        flow_figures.corner_slack(text("slack_garbled.log"))
    with pytest.raises(FlowError, match="not a number"):
        flow_figures.corner_slack("corner_setup_slack_ns = 1.2.3\ncorner_hold_slack_ns = 0.1\n")
    with pytest.raises(FlowError, match="0 'corner_hold_slack_ns' lines"):
        flow_figures.corner_slack(text("slack_missing.log"))
    with pytest.raises(FlowError, match="no corner"):
        flow_figures.worst([])


def test_command_prints_the_three_figures(capsys):
    status = flow_figures.main([str(CASES / "route.log"), str(CASES / "slack_slow.log"), str(CASES / "slack_fast.log")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 17.7283",
        "hold_slack_ns = -0.1022",
    ]


def test_command_fails_on_a_missing_log():
    assert flow_figures.main([str(CASES / "absent.log"), str(CASES / "slack_slow.log")]) == 1
