"""Prints the rows of the last `make crossings` as a Markdown table, for doc/notes/crossings.md.

Every row line that a crossing run printed becomes one cell; a bench that
printed no row line at a crossing, or whose run did not end, is marked so.
"""

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (?P<name>\w+), (?P<verdict>met|missed)(?: on the [\w ]+?)?: (?P<value>.+?) \((?P<limit>[^)]*)\) at (?P<corner>\w+)(?: sample (?P<sample>\d+);.*)?$")
CROSSINGS = ["slow_cold", "fast_hot", "ss_passive", "ff_passive"]


def read(folder):
    status = {}
    for line in (folder / "status.txt").read_text().splitlines():
        code, bench, corner = line.split()
        status[bench, corner] = int(code)
    rows = {}
    for (bench, corner), code in status.items():
        for line in (folder / corner / f"{bench}.txt").read_text().splitlines():
            found = ROW.match(line)
            if found:
                value = found["value"] + (f" (sample {found['sample']})" if found["sample"] else "")
                rows.setdefault((bench, found["name"], found["limit"]), {})[corner] = (value, found["verdict"])
            elif line.startswith("row "):
                raise SystemExit(f"{corner}/{bench}.txt: unread row line: {line}")
    return status, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="build/crossings of the run")
    args = parser.parse_args()
    status, rows = read(args.folder)
    benches = sorted({bench for bench, _ in status}, key=lambda name: min(
        index for index, key in enumerate(status) if key[0] == name))
    print("| Bench | Row | Limit | " + " | ".join(CROSSINGS) + " |")
    print("|---|---|---|" + "---|" * len(CROSSINGS))
    for bench in benches:
        named = [key for key in rows if key[0] == bench]
        if not named:
            cells = [f"no row, exit {status.get((bench, corner), 'missing')}" for corner in CROSSINGS]
            print(f"| {bench} | | | " + " | ".join(cells) + " |")
        for key in named:
            cells = []
            for corner in CROSSINGS:
                if corner not in rows[key]:
                    cells.append(f"not printed (exit {status.get((bench, corner), 'missing')})")
                    continue
                value, verdict = rows[key][corner]
                cells.append(value if verdict == "met" else f"**{value}, missed**")
            print(f"| {bench} | {key[1]} | {key[2]} | " + " | ".join(cells) + " |")
    missing = [f"{bench} at {corner}" for bench in benches for corner in CROSSINGS if (bench, corner) not in status]
    if missing:
        print("\nNo run ended for: " + ", ".join(missing) + ".")
        sys.exit(1)


if __name__ == "__main__":
    main()
