# Logic outputs stuck at zero in d_cosim

## What failed

The loop model's first run with build/cosim/logic_cosim.so left every one of
the 60 outputs of `logic_cosim` low for 30 us, although force_en and
icode[4] come out of reset high and the reference, divider and monitor inputs
were toggling.

## Cause

ngspice's d_cosim passes Verilator ports of up to 32 bits correctly and
garbles wider ones. Small wrappers built with `ngspice vlnggen` on this
machine showed it:

| Wrapper | Result |
|---|---|
| one 32-bit input, one 32-bit output | every bit right |
| two 25-bit inputs, two 30-bit outputs | every bit right, ports in declaration order, each MSB first |
| one 50-bit input, one 60-bit output | constant output bits read 0 and input bits land in the wrong places |

The shim's code was not traced. Verilator holds ports of 33 to 64 bits in a
64-bit word and narrower ones in 8-, 16- or 32-bit words, which is the likely
difference.

## Fix

The wrapper must split din[49:0] and dout[59:0] into ports of 32 bits or fewer
(din_hi[24:0], din_lo[24:0], dout_hi[29:0], dout_lo[29:0]). The node lists of
the d_cosim instance stay exactly as they are, because split ports in
declaration order, each MSB first, give the same order as the single vectors.
model/logic_cosim.sv now declares these ports, `make cosim` builds it into
build/cosim/logic_cosim.so, and every logic deck of the model bench loads that
library.
