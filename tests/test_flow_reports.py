from pathlib import Path

import pytest

from kakariki.flow import (corner_slack, crossing_names, crossing_slack, route_violations, slack_table,
                           unbounded_crossings)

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


def test_group_name_with_a_space_is_read():
    table = "Group  Slack\n------------\npath delay  0.4000\nref  0.5000\n"
    assert slack_table(table) == 0.4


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


# CROSSINGS

CROSSINGS_TCL = """set crossings {
  {ratio_bus  ref  pins  {registers.n_div*/D}  2.0}
  {gray_count mon  pins  {frequency_monitor.gray_meta*/D}  2.0}
}
"""
NAMES = ["ratio_bus", "gray_count"]


def crossing_report(*lines, corner="slow"):
    rule = "=" * 74
    return f"\n{rule}\n{corner} crossing slack\n{'-' * 74}\n" + "".join(f"{line}\n" for line in lines)


def test_crossing_names_follow_the_list():
    assert crossing_names(CROSSINGS_TCL) == NAMES


def test_empty_crossing_list_fails():
    with pytest.raises(ValueError, match="no crossing"):
        crossing_names("set crossings {}\n")


def test_each_crossing_has_its_slack():
    report = crossing_report("ratio_bus 1.2500", "gray_count -0.0100")
    assert crossing_slack(report, "slow", NAMES) == {"ratio_bus": 1.25, "gray_count": -0.01}


def test_crossing_without_a_path_fails():
    with pytest.raises(ValueError, match="no path found for crossing gray_count"):
        crossing_slack(crossing_report("ratio_bus 1.2500", "gray_count none"), "slow", NAMES)


def test_crossing_left_out_fails():
    with pytest.raises(ValueError, match="missing \\['gray_count'\\]"):
        crossing_slack(crossing_report("ratio_bus 1.2500"), "slow", NAMES)


def test_missing_crossing_section_fails():
    with pytest.raises(ValueError, match="fast crossing slack"):
        crossing_slack(crossing_report("ratio_bus 1.2500", "gray_count 0.5"), "fast", NAMES)


@pytest.mark.parametrize("line", ["gray_count", "gray_count 0.5 ns", "gray_count INF"])
def test_garbled_crossing_line_fails(line):
    with pytest.raises(ValueError, match="unread line"):
        crossing_slack(crossing_report("ratio_bus 1.2500", line), "slow", NAMES)


def unbounded_report(*lines):
    return crossing_report(*lines).replace("slow crossing slack", "unbounded crossings")


def test_no_unbounded_crossing():
    assert unbounded_crossings(unbounded_report("count 0")) == []


def test_unbounded_crossing_is_listed():
    line = "mon ref frequency_monitor.window_count[0]$_DFF_PN0_/D"
    assert unbounded_crossings(unbounded_report("count 1", line)) == [line]


@pytest.mark.parametrize("lines", [(), ("count 2", "mon ref x/D"), ("2 endpoints",)])
def test_unbounded_section_that_does_not_add_up_fails(lines):
    with pytest.raises(ValueError, match="unbounded crossings"):
        unbounded_crossings(unbounded_report(*lines))


def test_missing_unbounded_section_fails():
    with pytest.raises(ValueError, match="no section 'unbounded crossings'"):
        unbounded_crossings(crossing_report("ratio_bus 1.2500", "gray_count 0.5"))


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
