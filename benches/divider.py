"""Divider at the highest frequency the oscillator reaches at this corner.

The transistor oscillator runs in band 31 with vtune at the supply, through
vcobuf, into the divider and the monitor divider. A small counter clocked by
div's falling edge steps the ratio through 26 to 33, as the modulator would,
so every ratio is loaded twice or more; each period's count of
oscillator cycles must equal the ratio loaded at its start.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kakariki import divider, lock, raw  # noqa: E402

START_UP = 30e-9        # oscillator start and the counters' first periods
STOP = START_UP + 135e-9      # the ratio steps twice through every value
RATIOS = range(26, 34)

DECK = """divider at the oscillator's top frequency
.include {header}
.include {netlist}
.include {root}/spice/coil.spice
.include {root}/spice/serializer_input.spice
.include {root}/spice/divider.spice
.include {root}/spice/monitor_div.spice
.model steps d_cosim(simulation="{root}/build/cosim/ratio_steps_cosim.so")

vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}
vserial vserial 0 {{vdd}}

* OSCILLATOR, BAND 31, VTUNE AT THE SUPPLY
xbias vdd ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd 0 bias
xvco lp ln vdd vdd vdd vdd vdd vdd ib_vco vdd 0 vco
xcoil lp ln 0 coil
xvcobuf lp ln ckp ckn ib_vcobuf vdd 0 vcobuf
xoutbuf lp ln clk_p clk_n ib_out vdd 0 outbuf
xserial clk_p clk_n vserial 0 serializer_input
clp lp 0 16f
cln ln 0 16f
cckp ckp 0 30f
cckn ckn 0 30f

* DIVIDERS
xdivider ckp ckn p3 p2 p1 p0 s1 s0 div ib_pre ib_c2c vdd 0 divider
xmonitor ckp ckn mon ib_div32 vdd 0 monitor_div
cdiv div 0 40f

* RATIO STEPS
* Logic outputs through kit buffers, as the modulator drives the counters.
adiv [div] [ddiv] tobits
.model tobits adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
asteps [ddiv] [q3 q2 q1 q0 r1 r0] steps
aout [q3 q2 q1 q0 r1 r0] [a3 a2 a1 a0 b1 b0] tovolts
.model tovolts dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
xd3 p3 a3 vlogic 0 sg13g2_buf_1
xd2 p2 a2 vlogic 0 sg13g2_buf_1
xd1 p1 a1 vlogic 0 sg13g2_buf_1
xd0 p0 a0 vlogic 0 sg13g2_buf_1
xe1 s1 b1 vlogic 0 sg13g2_buf_1
xe0 s0 b0 vlogic 0 sg13g2_buf_1

.ic v(lp)=0.8 v(ln)=0.4
* ngspice cuts trtol to 1 wherever XSPICE devices are present, which doubles
* the time points; the bridges here only step the ratio, so the usual trtol
* serves.
.option method=trap xtrtol=7
.save v(lp) v(ln) v(div) v(p3) v(p2) v(p1) v(p0) v(s1) v(s0)
.control
set num_threads=1
tran 5p {stop} 0 5p
write divider.raw v(lp) v(ln) v(div) v(p3) v(p2) v(p1) v(p0) v(s1) v(s0)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, stop=STOP)
    (folder / "divider.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "divider.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if done.returncode or failed:
        sys.exit(f"ngspice failed: {failed[:2]}, see {folder / 'divider.log'}")
    waves = raw.read(folder / "divider.raw")
    time = waves["time"]

    clock = lock.rising_edges(time, waves["v(lp)"] - waves["v(ln)"], 0.0)
    div = lock.rising_edges(time, waves["v(div)"], vdd / 2)
    div = div[div > START_UP]
    bits = [waves[f"v({name})"] for name in ("p3", "p2", "p1", "p0", "s1", "s0")]
    counted = divider.period_counts(div, clock)
    wanted = divider.ratios_at(time, bits, div[:-1], vdd)
    errors = divider.miscounts(counted, wanted)

    # a ratio seen fewer than twice counts as an error of its own
    unseen = sum(1 for ratio in RATIOS if np.count_nonzero(wanted == ratio) < 2)
    top = clock[clock > START_UP]
    print(f"ratio_errors = {errors + unseen}")
    print(f"miscounted = {errors}")
    print(f"ratios_unseen = {unseen}")
    print(f"periods_checked = {counted.size}")
    print(f"f_in_ghz = {(top.size - 1) / (top[-1] - top[0]) / 1e9:.4f}")


if __name__ == "__main__":
    main()
