import math
import re

RULE = re.compile(r"^={20,}\n(.+)\n-{20,}\n", re.M)
# group names may hold spaces ("path delay")
SLACK_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)\s*$")
CROSSING_ROW = re.compile(r"^(\w+) (none|-?\d+(?:\.\d+)?)$")
CROSSING_ENTRY = re.compile(r"^\s*\{(\w+)\s", re.M)
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations")


def sections(report):
    """Bodies of an OpenROAD report's ruled sections, by title."""
    found = {}
    marks = list(RULE.finditer(report))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(report)
        title = mark[1].strip()
        if title in found:
            raise ValueError(f"section '{title}' appears twice")
        found[title] = report[mark.end():end]
    return found


def slack_table(body):
    """Worst slack in ns of a report_checks -format slack_only table."""
    lines = [line for line in body.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ValueError("no slack table")
    slacks = []
    for line in lines[2:]:
        row = SLACK_ROW.match(line.strip())
        if not row:
            raise ValueError(f"unread line in a slack table: {line!r}")
        slacks.append(float(row[2]))
    if not all(math.isfinite(slack) for slack in slacks):
        raise ValueError("a slack is not finite")
    return min(slacks)


def corner_slack(report, corner):
    """Worst setup and hold slack in ns of one corner from the corner slack report."""
    found = sections(report)
    worst = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        title = f"{corner} report_checks -path_delay {delay} slack"
        if title not in found:
            raise ValueError(f"no section '{title}'")
        worst[check] = slack_table(found[title])
    return worst["setup"], worst["hold"]


def crossing_names(crossings_tcl):
    """Names of the bounded crossings in the flow's list, in order."""
    names = CROSSING_ENTRY.findall(crossings_tcl)
    if not names:
        raise ValueError("the crossing list holds no crossing")
    if len(set(names)) != len(names):
        raise ValueError("a crossing is listed twice")
    return names


def crossing_slack(report, corner, names):
    """Setup slack in ns of each named crossing at one corner, by name.

    A crossing that the STA found no path for, or that the report leaves
    out, fails.
    """
    title = f"{corner} crossing slack"
    found = sections(report)
    if title not in found:
        raise ValueError(f"no section '{title}'")
    slacks = {}
    for line in found[title].splitlines():
        if not line.strip():
            continue
        row = CROSSING_ROW.match(line.strip())
        if not row:
            raise ValueError(f"unread line in '{title}': {line!r}")
        if row[1] in slacks:
            raise ValueError(f"crossing {row[1]} appears twice in '{title}'")
        if row[2] == "none":
            raise ValueError(f"no path found for crossing {row[1]} at {corner}")
        slacks[row[1]] = float(row[2])
    if list(slacks) != list(names):
        missing = [name for name in names if name not in slacks]
        extra = [name for name in slacks if name not in names]
        raise ValueError(f"'{title}' does not match the crossing list (missing {missing}, extra {extra})")
    return slacks


def unbounded_crossings(report):
    """Endpoints of paths between two clocks that no crossing bound covers, as lines."""
    title = "unbounded crossings"
    found = sections(report)
    if title not in found:
        raise ValueError(f"no section '{title}'")
    lines = [line.strip() for line in found[title].splitlines() if line.strip()]
    count = re.fullmatch(r"count (\d+)", lines[0]) if lines else None
    if not count:
        raise ValueError(f"'{title}' gives no count")
    if int(count[1]) != len(lines) - 1:
        raise ValueError(f"'{title}' counts {count[1]} endpoints and lists {len(lines) - 1}")
    return lines[1:]


def route_violations(drc_report, route_log):
    """Violations left by the detailed router plus nets that break the antenna rule.

    The router's own count in its log must agree with the entries of its
    report, so a report from an older iteration is caught.
    """
    entries = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    counts = VIOLATION_COUNT.findall(route_log)
    if not counts:
        raise ValueError("the route log holds no violation count")
    if int(counts[-1]) != entries:
        raise ValueError(f"the route log counts {counts[-1]} violations and the report lists {entries}")
    antenna = ANTENNA_NETS.findall(route_log)
    if not antenna:
        raise ValueError("the route log holds no antenna check")
    return entries + int(antenna[-1])
