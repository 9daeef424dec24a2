"""Writes the tables of results in README.md and doc/datasheet.md from a signoff run's values.csv."""
import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


# SPECIFICATION ROWS
def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in file order."""
    data = tomllib.loads(config.read_text())
    rows = []
    for included in data.get("include", []):
        rows += rows_of(ROOT / included)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise ValueError(f"{config}: a [[spec]] without name or figure")
        rows.append(spec)
    return rows


def drawn_cells(config):
    """Cells that each bench simulates from their extraction, from a configuration and its includes."""
    cells, benches = [], []

    def gather(path):
        data = tomllib.loads(path.read_text())
        for included in data.get("include", []):
            gather(ROOT / included)
        cells.extend(data.get("cell", []))
        benches.extend(data.get("bench", []))

    gather(config)
    extracted = {cell["name"] for cell in cells if cell.get("extracted")}
    drawn = {}
    for bench in benches:
        names = bench.get("cell", [])
        names = [names] if isinstance(names, str) else names
        drawn[bench["name"]] = sorted(extracted & set(names))
    return drawn


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low} to {high}{unit}"
    elif low is not None:
        text = f"{low}{unit} or more"
    elif high is not None:
        text = f"{high}{unit} or less"
    else:
        text = "recorded"
    if spec.get("stretch"):
        text += ", stretch"
    return text


def meets(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


# VALUES OF A RUN
def read_values(path):
    """Values by row and place; a place is a corner, or a corner and its sample ('ss sample 7')."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values file (row, where, value, netlist)")
        values = {}
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise ValueError(f"{path}: row {record['row']} has no number: {record['value']!r}") from error
            values.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def source_of(spec, netlist, drawn=()):
    if spec["figure"].startswith("model."):
        return "model"
    if spec["figure"].split(".")[0] in ("logic", "flow"):
        return "RTL" if spec["figure"].startswith("logic.") else "routed logic"
    if netlist == "layout":
        return "extracted layout"
    if (netlist or "schematic") == "schematic" and drawn:
        return f"schematic, extracted {' and '.join(drawn)}"
    return netlist or "schematic"


def cell(spec, places, corner):
    """The figure at a corner: one value, or the worst of its samples."""
    found = {where: value for where, value in places.items() if where.split()[0] == corner}
    if not found:
        return None
    samples = len(found)
    if spec.get("max") is not None:
        where, (value, netlist) = max(found.items(), key=lambda item: item[1][0])
    else:
        where, (value, netlist) = min(found.items(), key=lambda item: item[1][0])
    return value, netlist, samples


def number(value):
    magnitude = abs(value)
    if magnitude == 0 or magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def pending_rows(path):
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def table(specs, values, pending, config_name, drawn=None):
    lines = ["| Row | tt | ss | ff | Limit | Source |", "|---|---|---|---|---|---|"]
    for spec in specs:
        places = values.get(spec["name"], {})
        listed = f"{config_name}:spec:{spec['name']}" in pending
        cells, sources = [], set()
        for corner in CORNERS:
            found = cell(spec, places, corner)
            if found is None:
                cells.append("")
                continue
            value, netlist, samples = found
            text = number(value)
            if samples > 1:
                text += f", worst of {samples} samples"
            if not meets(spec, value):
                text += " (unmet)"
            cells.append(text)
            sources.add(source_of(spec, netlist, (drawn or {}).get(spec["figure"].split(".")[0], ())))
        if not any(cells):
            cells[0] = "not measured, listed" if listed else "not measured"
        about = spec.get("about", spec["name"]).rstrip(".")
        lines.append(f"| {about} | {' | '.join(cells)} | {limit_text(spec)} | "
                     f"{', '.join(sorted(sources)) or 'none'} |")
    return lines


def run_name(folder):
    """The commit and verdict of the run, from its report.json where it holds them."""
    report = folder / "report.json"
    verdict = None
    if report.exists():
        verdict = json.loads(report.read_text()).get("verdict")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    return commit, verdict


def splice(path, block):
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{path}: needs exactly one {BEGIN} and one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + BEGIN + "\n" + "\n".join(block) + "\n" + END + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"),
                        help="signoff's output folder, holding one folder a configuration")
    parser.add_argument("--write", nargs="+", default=[str(ROOT / "README.md"), str(ROOT / "doc" / "datasheet.md")])
    args = parser.parse_args()
    run = Path(args.run)
    pending = pending_rows(ROOT / "signoff" / "pending")

    block = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        folder = run / config.stem
        values_path = folder / "spec" / "values.csv"
        if not values_path.exists():
            raise FileNotFoundError(f"{values_path}: run `make signoff` first")
        commit, verdict = run_name(folder)
        block += [f"Generated by `doc/results.py` from `{values_path.relative_to(run.parent.parent)}` of "
                  f"`signoff run signoff/{config.name}` at commit {commit}"
                  + (f", which ended {verdict}." if verdict else "."), ""]
        block += table(rows_of(config), read_values(values_path), pending, config.stem, drawn_cells(config))
        block.append("")
    for path in args.write:
        splice(Path(path), block[:-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
