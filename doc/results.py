"""Writes the tables of results in README.md and doc/datasheet.md from a signoff run's values.csv."""
import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kakariki import provenance  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
LOOP_BEGIN = "<!-- loop parameters: begin -->"
LOOP_END = "<!-- loop parameters: end -->"
MODEL_BEGIN = "<!-- model figures: begin -->"
MODEL_END = "<!-- model figures: end -->"
MIDDLE_VCP = 1                          # index of vcp 0.6 V in the characterisation's pump sweep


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


# The loop bench's figures come from two runs, not from its list of cells.
SETTLING = "settling run (schematic reference buffer, detector, pump, bias, preset and filter; behavioural oscillator and divider)"
TRANSISTOR = "transistor run (every block, schematic, extracted prescaler)"
RUNS = {
    "loop.locked": f"{SETTLING} and {TRANSISTOR}",
    "loop.power_mw": f"{TRANSISTOR}; logic from its gate-level run",
    "loop.step_error_pct": "model against the settling run",
    "loop.count_errors": TRANSISTOR,
    "loop.correction_ok": TRANSISTOR,
}


def source_of(spec, netlist, drawn=()):
    if spec["figure"] in RUNS:
        return RUNS[spec["figure"]]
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


def run_name(folder, head=None):
    """The commit and verdict of the run.

    The commit is the one that the benches wrote beside their output, and it
    must be the checkout's own, so that no table names a run of other sources.
    """
    report = folder / "report.json"
    verdict = None
    if report.exists():
        verdict = json.loads(report.read_text()).get("verdict")
    head = head or provenance.git("rev-parse", "HEAD").strip()
    commit = provenance.run_commit(folder, head)
    return commit[:7], verdict


def splice(path, block, begin=BEGIN, end=END):
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"{path}: needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(head + begin + "\n" + "\n".join(block) + "\n" + end + tail)


# LOOP PARAMETERS
def printed(log):
    """The 'name = number' lines of a bench's log."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                continue
    return found


LOOP_ROWS = [
    ("VDD (V)", lambda p, f: f"{p['vdd_v']:.2f}"),
    ("Icp at code 16, up and dn at vcp 0.6 V (uA)",
     lambda p, f: f"{p['icp_up_a'][16][MIDDLE_VCP] * 1e6:.1f}, {p['icp_dn_a'][16][MIDDLE_VCP] * 1e6:.1f}"),
    ("R1 (kohm), C1 (pF)", lambda p, f: f"{p['lpf_r1_ohm'] / 1e3:.1f}, {p['lpf_c1_f'] * 1e12:.1f}"),
    ("C2 (pF)", lambda p, f: f"{p['lpf_c2_f'] * 1e12:.3f}"),
    ("R3 (kohm), C3 (pF)", lambda p, f: f"{p['lpf_r3_ohm'] / 1e3:.1f}, {p['lpf_c3_f'] * 1e12:.3f}"),
    ("Varactor on vtune, oscillator running (pF)", lambda p, f: f"{p['c_vtune_running_f'] * 1e12:.3f}"),
    ("Band, icode, vtune at lock (V)",
     lambda p, f: f"{f['cold_band']:.0f}, {f['cold_icode']:.0f}, {f['cold_vtune_v']:.3f}"),
    ("Kvco (MHz/V), Icp (uA) at lock", lambda p, f: f"{f['kvco_lock_mhz_per_v']:.1f}, {f['icp_lock_ua']:.0f}"),
    ("Bandwidth, peaking after trim", lambda p, f: f"{f['bw_mhz']:.2f} MHz, {f['peaking_db']:.2f} dB"),
]

MODEL_ROWS = [
    ("Cold start to lock at N = 29, K = 45056 (us)", lambda p, f: f"{f['cold_lock_us']:.1f}"),
    ("Kvco with lock at vtune 0.35, 0.6 and 0.85 V (MHz/V)",
     lambda p, f: f"{f['kvco_v035_mhz_per_v']:.1f}, {f['kvco_v060_mhz_per_v']:.1f}, {f['kvco_v085_mhz_per_v']:.1f}"),
    ("Bandwidth with lock at vtune 0.35, 0.6 and 0.85 V (MHz)",
     lambda p, f: f"{f['bw_v035_mhz']:.2f}, {f['bw_v060_mhz']:.2f}, {f['bw_v085_mhz']:.2f}"),
    ("Peaking with lock at vtune 0.35, 0.6 and 0.85 V (dB)",
     lambda p, f: f"{f['peaking_v035_db']:.2f}, {f['peaking_v060_db']:.2f}, {f['peaking_v085_db']:.2f}"),
    ("Sweep across the write bound: band and icode from the oscillator's taps, span of locks (V)",
     lambda p, f: f"{f['sweep_band']:.0f}, {f['sweep_icode']:.0f}, {f['sweep_lock_low_v']:.3f} to "
                  f"{f['sweep_lock_high_v']:.3f}"),
    ("Sweep across the write bound: greatest peaking (dB), least and greatest bandwidth (MHz)",
     lambda p, f: f"{f['peaking_sweep_db']:.2f}, {f['bw_sweep_min_mhz']:.2f}, {f['bw_sweep_max_mhz']:.2f}"),
    ("Random jitter, estimate (ps rms)", lambda p, f: f"{f['rj_ps']:.2f}"),
    ("Oscillator, pump, filter, reference, modulator shares (ps)",
     lambda p, f: ", ".join(f"{f[f'rj_{name}_ps']:.2f}"
                            for name in ("oscillator", "pump", "filter", "reference", "modulator"))),
    ("Fractional spur (dBc)", lambda p, f: f"{f['frac_spur_dbc']:.1f}"),
    ("Random jitter (ps) and fractional spur (dBc) with the pump's curve and Kvco at vtune 0.35 and 0.85 V",
     lambda p, f: f"{f['rj_v035_ps']:.2f}, {f['frac_spur_v035_dbc']:.1f}; {f['rj_v085_ps']:.2f}, "
                  f"{f['frac_spur_v085_dbc']:.1f}"),
    ("Mean detector error of the budget's loop on the measured pump curve (ps)",
     lambda p, f: f"{f['budget_mean_error_ps']:.1f}"),
    ("Settling of the worst of three 0.25 steps to 50 kHz (us)", lambda p, f: f"{f['settle_us']:.2f}"),
    ("Lock held and no monitor flag through the steps",
     lambda p, f: "yes" if f["steps_lock_held"] == 1 and f["steps_monitor_flags"] == 0 else "no"),
    ("Monitor flags for +0.5 % and -0.5 % with the pump held", lambda p, f: f"{f['monitor_error_flags']:.0f} of 2"),
    ("Monitor flags in lock at N = 28, 29 and 30", lambda p, f: f"{f['monitor_lock_flags']:.0f}"),
    ("Lock lost after the reference stops for 5 us (us)", lambda p, f: f"{f['outage_drop_us']:.2f}"),
    ("Relock after the reference returns (us)", lambda p, f: f"{f['outage_relock_us']:.1f}"),
    ("Open-loop readback of a set offset, error (ps)", lambda p, f: f"{f['readback_error_ps']:.2f}"),
    ("CPU time of the bench (min)", lambda p, f: f"{f['cpu_minutes']:.0f}"),
]


def corner_table(model_folder, rows, what):
    """A table of the model bench's block parameters and figures at each corner."""
    found = {}
    for corner in CORNERS:
        folder = model_folder / corner
        params_path, log = folder / "characterise.json", folder / "command.log"
        if not params_path.exists() or not log.exists():
            raise FileNotFoundError(f"{folder}: no characterise.json or command.log of the model bench")
        found[corner] = (json.loads(params_path.read_text()), printed(log))
    lines = [what, "", "| Parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, value in rows:
        cells = []
        for corner in CORNERS:
            try:
                cells.append(value(*found[corner]))
            except (KeyError, IndexError, TypeError) as error:
                raise ValueError(f"model run at {corner}: {name} not found ({error})") from error
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def loop_table(model_folder, commit):
    return corner_table(model_folder, LOOP_ROWS,
                        f"Generated by `doc/results.py` from the `model` bench's characterise.json and log at each "
                        f"corner of the same run (commit {commit}; schematics, the prescaler from its extraction), "
                        f"with the lock that the model's cold start found at N = 29, K = 45056.")


def model_table(model_folder, commit):
    return corner_table(model_folder, MODEL_ROWS,
                        f"Generated by `doc/results.py` from the `model` bench's log at each corner of the same run "
                        f"(commit {commit}): figures of the model, on blocks characterised from the schematics at "
                        f"that corner (the prescaler from its extraction).")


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
        text = Path(path).read_text()
        commit, _ = run_name(run / "kakariki")
        model_folder = run / "kakariki" / "spec" / "model"
        if LOOP_BEGIN in text:
            splice(Path(path), loop_table(model_folder, commit), LOOP_BEGIN, LOOP_END)
        if MODEL_BEGIN in text:
            splice(Path(path), model_table(model_folder, commit), MODEL_BEGIN, MODEL_END)
    return 0


if __name__ == "__main__":
    sys.exit(main())
