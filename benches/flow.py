"""The logic through the kit's stock OpenROAD flow, and its slack and routing figures.

    build/venv/bin/python benches/flow.py [FOLDER]       runs flow/run.sh in FOLDER/flow
    build/venv/bin/python benches/flow.py --read WORK    reads the reports of a finished run

FOLDER defaults to $SIGNOFF_DIR. Exits non-zero when the flow fails, a
report is missing or unreadable, the STA finds no path for a bounded
crossing or a path between two clocks is left unbounded, and then prints no
figure but bench_cpu_s.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kakariki import flow  # noqa: E402
from kakariki import provenance  # noqa: E402

RUN = "ihp-sg13g2/kakariki/base"
CORNERS = ("slow", "fast")


def read(work):
    """Figures of a finished run in WORK, by name."""
    reports, logs = work / "reports" / RUN, work / "logs" / RUN
    texts = {}
    for path in (reports / "6_corner_slack.rpt", reports / "5_route_drc.rpt", logs / "5_2_route.log"):
        if not path.is_file():
            raise ValueError(f"missing {path}")
        texts[path.name] = path.read_text()

    figures = {}
    for corner in CORNERS:
        setup, hold = flow.corner_slack(texts["6_corner_slack.rpt"], corner)
        figures[f"slack_{corner}_setup_ns"] = setup
        figures[f"slack_{corner}_hold_ns"] = hold
        figures[f"slack_{corner}_ns"] = min(setup, hold)

    unbounded = flow.unbounded_crossings(texts["6_corner_slack.rpt"])
    if unbounded:
        raise ValueError(f"{len(unbounded)} paths between clocks are not bounded as crossings, first {unbounded[0]}")
    names = flow.crossing_names((ROOT / "flow/crossings.tcl").read_text())
    crossings = [flow.crossing_slack(texts["6_corner_slack.rpt"], corner, names) for corner in CORNERS]
    figures["crossing_slack_ns"] = min(min(slacks.values()) for slacks in crossings)

    figures["route_violations"] = flow.route_violations(texts["5_route_drc.rpt"], texts["5_2_route.log"])
    return figures


def run(folder):
    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    if done.returncode:
        sys.exit(f"the flow failed (exit {done.returncode}), see {folder / 'flow.log'}")
    return work, wall


def main():
    if sys.argv[1:2] == ["--read"]:
        if len(sys.argv) != 3:
            sys.exit("usage: flow.py --read WORK")
        work, wall = Path(sys.argv[2]).resolve(), None
    else:
        folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]).resolve()
        provenance.record(folder)
        work, wall = run(folder)

    try:
        figures = read(work)
    except ValueError as error:
        sys.exit(f"flow reports in {work}: {error}")

    if wall is not None:
        print(f"flow_wall_min = {wall / 60:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
