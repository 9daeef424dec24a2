"""Self-checking logic bench around the behavioural plant, the modulator's own testbench, and the reset test in Icarus.

    build/venv/bin/python benches/logic.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Prints every case with its number of checks,
then failures and unknown_outputs, and exits non-zero when a build or a run
fails, a simulation reaches its cycle limit, a case line is garbled, a
summary line is missing or a listed miss does not match a failing case.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kakariki import provenance  # noqa: E402

RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("dsm3", "regs", "monitor", "band_search", "icp_trim", "lock_detect", "sequencer", "synth_logic")]
TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
RESET_CHECKS = 6 * 4000
PENDING = ROOT / "signoff" / "pending"
MISS_ROW = "logic-case-"

# Simulated periods, not seconds: logic_tb runs about 6.96 million reference
# cycles and dsm3_tb exactly 10 * 2^20 divider steps.
CYCLE_LIMIT = 8_000_000
STEP_LIMIT = 10 * 2**20 + 4096


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        sys.exit(f"{Path(command[0]).name} failed (exit {done.returncode}), see {folder / log}")
    return done.stdout


def summary(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        sys.exit(f"no single '{name} = N' line, see {log}")
    return int(found[0])


CASE_LINE = re.compile(r"^(PASS|FAIL) (\S+) checks=(\d+)(?: \(.*\)|: .*)$")


def cases(text):
    """(name, passed, checks) of every PASS or FAIL line; a garbled one, or a case with no check, ends the bench."""
    found = []
    for line in text.splitlines():
        if not line.startswith(("PASS", "FAIL")):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise ValueError(f"garbled case line: {line!r}")
        verdict, name, checks = match.groups()
        if int(checks) < 1:
            raise ValueError(f"case {name} made no check")
        found.append((name, verdict == "PASS", int(checks)))
    return found


def misses():
    """Cases that signoff/pending carries as known misses, by name, with their reasons."""
    found = {}
    for line in PENDING.read_text().splitlines():
        if line.startswith(MISS_ROW):
            name, _, reason = line[len(MISS_ROW):].partition(" ")
            if not reason.strip():
                sys.exit(f"{PENDING}: the row of {name} gives no reason")
            found[name] = reason.strip()
    return found


def testbench(folder, top, sources, arguments, limit_line):
    """(name, passed, checks) of every case of one Verilator testbench, checked against its own failure count."""
    build = folder / top
    build.mkdir(parents=True, exist_ok=True)
    run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-fatal", "-O2",
         "--x-initial", "unique", f"-I{ROOT / 'tb'}", "--top-module", top, "-Mdir", str(build / "obj"), "-o", top,
         *map(str, sources)], build, "build.log")
    output = run([str(build / "obj" / top), *arguments], build, "run.log")
    if re.search(limit_line, output, re.M):
        sys.exit(f"{top} stopped at its limit, see {build / 'run.log'}")
    failures = summary(output, "failures", build / "run.log")
    try:
        found = cases(output)
    except ValueError as error:
        sys.exit(f"{error}, see {build / 'run.log'}")
    failed = [name for name, passed, _ in found if not passed]
    if len(failed) != failures or len(found) == len(failed):
        sys.exit(f"{top}: {failures} failures counted, {len(failed)} listed and {len(found) - len(failed)} passed, "
                 f"see {build / 'run.log'}")
    return found, output


def logic_bench(folder):
    """Failed cases of logic_tb and dsm3_tb less the listed misses, each case printed with its checks."""
    for corner in CORNERS:
        if not (TABLES / f"band_tables_{corner}.csv").exists():
            sys.exit(f"band table of {corner} missing; run benches/band_tables.py")
    # Every flop starts at one, so that the first reset is a real falling edge.
    found, output = testbench(folder, "logic_tb", [*RTL, ROOT / "tb/logic_plant.sv", ROOT / "tb/logic_tb.sv"],
                              ["+verilator+rand+reset+1", f"+tables={TABLES}", f"+cycle_limit={CYCLE_LIMIT}"],
                              r"^cycle limit of \d+ reference cycles reached$")
    cycles = summary(output, "cycles", folder / "logic_tb/run.log")
    modulator, output = testbench(folder, "dsm3_tb", [ROOT / "rtl/dsm3.sv", ROOT / "tb/dsm3_tb.sv"],
                                  [f"+step_limit={STEP_LIMIT}"], r"^step limit of \d+ divider periods reached$")
    steps = summary(output, "steps", folder / "dsm3_tb/run.log")
    found += modulator

    listed = misses()
    names = [name for name, _, _ in found]
    unknown = sorted(set(listed) - set(names))
    if unknown or len(set(names)) != len(names):
        sys.exit(f"{PENDING}: listed misses {', '.join(unknown)} name no case, or a case name repeats")
    failures = 0
    for name, passed, checks in found:
        if name in listed and passed:
            # A miss that passes must leave the list, as signoff asks of its own rows.
            failures += 1
            print(f"failed case: {name} checks={checks} (listed as a miss, but passed; remove its row)")
        elif name in listed:
            print(f"listed miss: {name} checks={checks} ({listed[name]})")
        else:
            failures += not passed
            print(f"{'passed' if passed else 'failed'} case: {name} checks={checks}")
    print(f"cases = {len(found)}")
    print(f"checks = {sum(checks for _, _, checks in found)}")
    print(f"listed_misses = {len(listed)}")
    print(f"logic_cycles = {cycles}")
    print(f"dsm3_steps = {steps}")
    return failures


def reset_test(folder):
    """Output bits found unknown over the six orders of first clock edges."""
    build = folder / "reset_tb"
    build.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-o", "reset_tb", *map(str, RTL), str(ROOT / "tb/reset_tb.sv")], build, "build.log")
    output = run(["vvp", "-n", "reset_tb"], build, "run.log")
    checked = summary(output, "checked", build / "run.log")
    if checked != RESET_CHECKS:
        sys.exit(f"reset test looked {checked} times, expected {RESET_CHECKS}")
    return summary(output, "unknown_outputs", build / "run.log")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    provenance.record(folder)
    failures = logic_bench(folder)
    unknown = reset_test(folder)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
