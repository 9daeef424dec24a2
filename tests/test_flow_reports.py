from pathlib import Path

import pytest

from kakariki.flow import corner_slack, route_violations, slack_table

CASES = Path(__file__).parent / "cases"
SLACK = (CASES / "flow_corner_slack.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()


# SLACK

def test_each_corner_has_its_own_slack():
    assert corner_slack(SLACK, "slow") == (-0.1375, 0.1057)
    assert corner_slack(SLACK, "fast") == (3.0081, 0.0431)


def test_worst_group_wins_in_either_order():
    table = "Group  Slack\n------------\ndiv  -0.2000\nref  0.5000\n"
    flipped = "Group  Slack\n------------\nref  0.5000\ndiv  -0.2000\n"
    assert slack_table(table) == slack_table(flipped) == -0.2


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="typical"):
        corner_slack(SLACK, "typical")


def test_missing_hold_section_fails():
    cut = SLACK.replace("fast report_checks -path_delay min slack", "fast report_checks -path_delay min skipped")
    with pytest.raises(ValueError, match="min slack"):
        corner_slack(cut, "fast")


@pytest.mark.parametrize("body", [
    "",
    "Group  Slack\n------------\n",
    "Group  Slack\n------------\ndiv  -0.13x\n",
    "Group  Slack\n------------\ndiv  INF\n",
    "Slack  Group\n------------\ndiv  0.1\n",
])
def test_garbled_table_fails(body):
    with pytest.raises(ValueError):
        slack_table(body)


# ROUTING

def test_violations_add_drc_and_antenna_nets():
    assert route_violations(DRC, ROUTE_LOG) == 5


def test_clean_route_is_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert route_violations("", log) == 0


def test_report_of_another_iteration_fails():
    with pytest.raises(ValueError, match="counts 37"):
        route_violations(DRC, ROUTE_LOG.replace("violations = 2.", "violations = 37."))


@pytest.mark.parametrize("line", ["Number of violations", "net violations"])
def test_route_log_without_a_count_fails(line):
    log = "\n".join(row for row in ROUTE_LOG.splitlines() if line not in row)
    with pytest.raises(ValueError, match="route log"):
        route_violations(DRC, log)
