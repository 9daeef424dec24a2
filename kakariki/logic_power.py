"""Power of the whole logic from OpenSTA, with activity from a gate-level run in lock.

The netlist is the routed one of `make flow` with its extracted wires where
that run is present, and else a synthesis of the RTL made here.

    build/venv/bin/python -m kakariki.logic_power FOLDER
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from kakariki import power

ROOT = Path(__file__).resolve().parents[1]

CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = CELLS / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in
           ("dsm3", "regs", "monitor", "band_search", "icp_trim", "lock_detect", "sequencer", "synth_logic")]
TOP = "synth_logic"
TABLES = ROOT / "tests/cases"
ROUTED = ROOT / "build/flow/results/ihp-sg13g2/kakariki/base"

SYNTH = """read_slang {sources}
synth -top {top} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean
stat -liberty {liberty}
write_verilog -noattr {top}_synth.v
"""

STA = """read_liberty {liberty}
read_verilog {netlist}
link_design {top}
{parasitics}create_clock -name ref -period 8 [get_ports ref_clk]
create_clock -name ref_late -period 8 [get_ports ref_late]
create_clock -name div -period 8 [get_ports div]
create_clock -name div_late -period 8 [get_ports div_late]
create_clock -name mon -period 8.8 [get_ports mon]
set_clock_groups -asynchronous -group {{ref ref_late}} -group {{div div_late}} -group {{mon}}
read_vcd -scope logic_activity_tb/dut logic_activity.vcd
report_activity_annotation
report_power
"""


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=os.environ | {"TMPDIR": "/tmp"})
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"{command[0]} failed, see {folder / log}")
    return done.stdout


def netlist(folder):
    """The routed netlist and its parasitics, or else a fresh synthesis and none."""
    routed, parasitics = ROUTED / "6_final.v", ROUTED / "6_final.spef"
    if routed.is_file():
        if not parasitics.is_file():
            raise RuntimeError(f"{routed} has no {parasitics.name} beside it")
        print(f"logic_netlist: routed, {routed}")
        return routed, parasitics
    sources = " ".join(str(path) for path in SOURCES)
    (folder / "synth.ys").write_text(SYNTH.format(sources=sources, top=TOP, liberty=LIBERTY))
    run(["yosys", "-q", "-l", "synth.log", "synth.ys"], folder, "yosys.log")
    print("logic_netlist: synthesised here, no routed run in build/flow")
    return folder / f"{TOP}_synth.v", None


def logic_power(folder):
    """Total power of the logic in W, at the typical Liberty corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gates, parasitics = netlist(folder)

    # Gate-level run through calibration into lock at the loop's fraction, so
    # every net carries its own activity.
    run(["iverilog", "-g2012", "-o", "activity", str(CELLS / "verilog/sg13g2_udp.v"), str(CELLS / "verilog/sg13g2_stdcell.v"),
         str(gates), str(ROOT / "tb/logic_plant.sv"), str(ROOT / "tb/logic_activity_tb.sv")], folder, "iverilog.log")
    run(["vvp", "-n", "activity", f"+tables={TABLES}"], folder, "vvp.log")

    spef = f"read_spef {parasitics}\n" if parasitics else ""
    (folder / "power.tcl").write_text(STA.format(liberty=LIBERTY, top=TOP, netlist=gates, parasitics=spef))
    report = run(["sta", "-no_init", "-exit", "power.tcl"], folder, "sta.log")
    unannotated = re.search(r"^unannotated\s+(\d+)", report, re.M)
    if not unannotated or int(unannotated[1]):
        raise RuntimeError(f"some nets of the logic carry no simulated activity, see {folder / 'sta.log'}")
    return power.sta_total(report)


if __name__ == "__main__":
    print(f"logic_mw = {logic_power(sys.argv[1]) * 1e3:.4f}")
