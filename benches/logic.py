"""Self-checking logic bench around the behavioural plant, and the reset test in Icarus.

    build/venv/bin/python benches/logic.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Prints failures and unknown_outputs, and
exits non-zero when a build or a run fails or its summary line is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("dsm3", "regs", "monitor", "band_search", "icp_trim", "lock_detect", "sequencer", "synth_logic")]
TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
RESET_CHECKS = 6 * 4000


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


def logic_bench(folder):
    """Failed cases of logic_tb, each printed by name."""
    for corner in CORNERS:
        if not (TABLES / f"band_tables_{corner}.csv").exists():
            sys.exit(f"band table of {corner} missing; run benches/band_tables.py")
    build = folder / "logic_tb"
    build.mkdir(parents=True, exist_ok=True)
    run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-fatal", "-O2",
         "--x-initial", "unique", "--top-module", "logic_tb", "-Mdir", str(build / "obj"), "-o", "logic_tb",
         *map(str, RTL), str(ROOT / "tb/logic_plant.sv"), str(ROOT / "tb/logic_tb.sv")], build, "build.log")
    # Every flop starts at one, so that the first reset is a real falling edge.
    output = run([str(build / "obj/logic_tb"), "+verilator+rand+reset+1", f"+tables={TABLES}"], build, "run.log")
    failures = summary(output, "failures", build / "run.log")
    listed = re.findall(r"^FAIL (\S+):", output, re.M)
    passed = re.findall(r"^PASS (\S+) ", output, re.M)
    if len(listed) != failures or not passed:
        sys.exit(f"{failures} failures counted, {len(listed)} listed and {len(passed)} passed, see {build / 'run.log'}")
    for name in listed:
        print(f"failed case: {name}")
    print(f"cases = {len(passed) + len(listed)}")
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
    failures = logic_bench(folder)
    unknown = reset_test(folder)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
