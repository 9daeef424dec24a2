# kakariki-synth datasheet

kakariki-synth locks an LC oscillator to fref (N + K/2^17) with fref = 125 MHz,
N of 28 to 30 and a 17-bit K, a step of 953.7 Hz. A third-order single-loop
delta-sigma modulator with a one-bit zero-mean dither below the LSB of K sets
the instantaneous ratio of a pulse-swallow divider (N = 4P + S). The output is a
differential CML clock for the serializer's clock input. Figures below are from
the schematics at tt unless a corner is named, and each names its bench.

## Ports of the synth level

| Port | Direction | Function |
|---|---|---|
| ref_in | in | 125 MHz reference, through the package's 50 ohm |
| lp, ln | inout | tank nodes, to the coil outside the IP |
| clk_p, clk_n | out | CML output clock |
| band[4:0] | in | oscillator band, 0 lowest |
| icode[4:0] | in | pump current, 10 uA x code |
| bias_en, cp_en | in | bias and pump enables, active high |
| force, sel[1:0] | in | preset vcp to 0.4, 0.5, 0.6 or 0.7 vdd |
| p[3:0], s[1:0] | in | pulse-swallow counts from the modulator |
| ref, div, mon | out | reference, divider output, oscillator / 32 |
| ref_late, div_late | out | ref and div delayed 1.2 ns, for lock detection |
| vdd, vss | supply | 1.2 V within 5 % |

## Blocks

| Block | Topology | Current at tt | Devices |
|---|---|---|---|
| bias | constant-gm core with rppd degeneration, start-up, seven 10 uA PMOS outputs | 0.09 mA | 20 |
| refbuf | two inverters, first sized for a mid-rail threshold on a 200 ps edge | 7 uA | 4 |
| pfd | two kit sg13g2_dfrbp_1, reset from Q_N through or2 and buf (overlap 349 ps), matched up/upb and dn/dnb drivers, two 1.2 ns kit delay lines | 76 uA | 28 (158 MOS) |
| cp | unit from 0.2 VDD across rppd by an amplifier, 5-bit resistor trim, PMOS up source, replica-servoed DN sink, dummy switches into a node held at vcp | 0.32 mA idle | 73 |
| vpreset | 60 kohm rppd ladder, transmission-gate tree | 20 uA | 30 |
| lpf | R1 16 kohm and R3 17 kohm rppd, C1 87 pF, C2 0.85 pF, C3 0.95 pF cap_cmim | | 5 |
| vco | complementary cross-coupled core, 2.6 mA tail whose gate is filtered by 250 kohm and 20 pF, 5-bit cap_cmim bank with 17 fF differential step, AC-coupled sg13_lv_nmos varactors | 3.2 mA | 69 |
| vcobuf | AC-coupled CML pair, 290 ohm rppd loads | 1.54 mA | 12 |
| outbuf | CML predriver and 4 mA driver, 105 ohm loads | 5.26 mA | 17 |
| prescaler | three CML master-slave flip-flops, NOR and AND gates merged into the master latches, clock AC-coupled onto the tails | 3.26 mA | 61 |
| cml2cmos | CML pair and a self-biased inverter | 0.46 mA | 10 |
| swallow | eight TSPC flip-flops: 3-bit P down counter, S shift register, div shaper | 0.15 mA | 140 |
| div32 | two CML divide-by-2 with clocked tails, CML-to-CMOS inverter, three TSPC toggles | 1.18 mA | 82 |

Currents and device counts are from each block's own bench (`bias`, `pfd`,
`cp`, `vpreset`, `vco`, `buffers`, `prescaler`, `swallow`, `div32`) at tt.
Devices count every kit instance, a standard cell as one. The synth's supply in
lock is 17.95 mW, from the `loop` bench's transistor run at tt.

## Oscillator

The bank spans 3.38 to 4.03 GHz over the tuning window vtune 0.3 to 0.9 V at
tt, with band steps of 15 to 24 MHz and each band covering about 50 to 70 MHz,
so adjacent bands overlap by 157 % of a step or more (`vco` bench at tt,
schematic, with the bias cell and the real divider inputs on vcobuf). The
bench starts each run from an operating point, and once the tank oscillates
the filtered tail gate rises 3.5 mV and settles back over microseconds, so its
frequencies lie about 10 MHz below the settled ones. The oscillator's pushing is −82 kHz/uA of tail current at
band 15, vtune 0.6 V (same run). An RC filter on the tail gate (5.8 us) cuts
the tail's noise at 1 MHz from 0.38 to 0.075 nA/√Hz (exploratory .noise of the
tail mirror at tt, schematic). The
varactor is an sg13_lv_nmos with rfmode=1, source and drain on vtune, gate
AC-coupled to the tank through 1.35 pF and biased at 0.875 vdd, which centres
its C-V step on the window; it puts about 0.5 pF on vtune, which the filter's
C3 takes into account. The kit's accumulation varicap is a 3.3 V device that
halts transients above 50 °C, so it is not used.

## Loop

| Parameter | Value |
|---|---|
| Icp | 160 uA (code 16), 10 uA steps, following VDD / R |
| Kvco at lock, band 15, tt | 87 MHz/V (secant fit at vtune 0.57 V, `loop` bench) |
| Filter | zero 0.11 MHz, poles near 6.5 and 12 MHz |
| Closed-loop bandwidth, peaking (plan) | 2.1 MHz, 0.6 dB |
| Lock criterion | mean time error of the last 128 cycles within 50 ps, halves' means less than 10 ps apart |

## Detector and pump

The `pfdcp` bench runs refbuf, pfd, cp with its bias (code 16, enabled) and lpf
on transistors. The reference comes through 50 ohm with 200 ps edges, and div
from a kit sg13g2_inv_4 with 40 fF of wire, as the swallow counter's output
inverter drives it. The filter's own C1 holds vcp at 0.3, 0.6 or 0.9 V, and a
capacitor equal to the varactor's capacitance, measured at the same corner,
loads vtune.

At each vcp a secant search of three runs finds the offset at the detector's
inputs at which the pump's net charge over one reference cycle is zero. That
offset is the loop's static phase error before trim, positive when div lags
ref. The reference spur is the vtune ripple at 125 MHz at that offset at vcp
0.6 V, taken as narrowband FM on the Kvco that the bench measures in the band
nearest 3.75 GHz, where Kvco is largest.

| Corner | Up / dn width at zero offset | Charge asymmetry at 0.3 / 0.6 / 0.9 V | Static phase at 0.3 / 0.6 / 0.9 V | Kvco | Reference spur |
|---|---|---|---|---|---|
| tt | 356 / 353 ps | 0.3 / -0.4 / -3.2 % | -0.8 / 2.2 / 11.9 ps | 105 MHz/V | -101.2 dBc |
| ss | 501 / 498 ps | -0.4 / -0.5 / -5.5 % | 1.6 / 2.2 / 27.0 ps | 101 MHz/V | -101.0 dBc |
| ff | 258 / 256 ps | 0.6 / -0.5 / -3.1 % | -1.5 / 1.9 / 8.3 ps | 102 MHz/V | -101.0 dBc |

These figures are from `signoff sim` of the `pfdcp` bench on the schematic,
without mismatch. The asymmetry is the net charge at zero offset over the charge
of one pulse. It grows at vcp 0.9 V, where the up source loses headroom, most of
all at ss.

Under mismatch the detector's two paths part as well. In four ss samples
(`signoff sim --samples 4`, run before the pump's enable was moved past the
first edge pair) the up and dn widths at zero offset differed by up to 29 ps,
which moves the zero-charge offset by about as much at every vcp. The ten samples a corner that
the static phase row asks for have not been run in full with the final bench,
so the row stays on the pending list.

## Divider

The prescaler samples mc three input periods after Q1 rises. An mc change may
arrive from 420 ps before to 453 ps after the rising edge of cml2cmos out at tt
(487 ps before to 457 ps after at ss) and still set the next cycle's modulus
(`prescaler` bench). The swallow counter's clock-to-mc delay is 119 ps at tt
and 158 ps at ss (`swallow` bench), so the modulus-control loop closes in about
280 ps at ss against its 530 ps budget. div rises at the counters' load and
falls two prescaler cycles later; P and S are sampled at the load.

## Modulator

`rtl/dsm3.sv` realises NTF (1 - z^-1)^3 / (1 - z^-1 + z^-2/2) in error-feedback
form, v = x + (y - x)z^-1 - (y - x)z^-2/2 - 3e z^-1 + 3e z^-2 - e z^-3, with every
coefficient a power of two or a sum of two. Working in units of 2^-19 keeps the
half-weight term exact, so the mean output equals K/2^17 with no rounding bias.
The dither is a 23-bit maximal-length sequence adding +-2^-18. The output spans
-2 to +3 and sets P = (N + y) >> 2, S = (N + y) mod 4. It updates on the falling
edge of div, so P and S are stable when the counters load them.

## Calibration and sequencing

The logic runs on three clocks: the reference (ref_clk), the divider output
(div) and the monitor divider (mon). N, K and the dither enable cross into the
div domain by a toggle handshake, and the monitor's counter crosses into the
reference domain as Gray code. Each domain's reset is asserted with rst_n and
released on two edges of its own clock. After reset the sequencer calibrates
by itself, in the steps below.

| Step | State | Loop | Action | Length |
|---|---|---|---|---|
| 1 | 0 bias | open, force, sel 1 | bias_en rises | 256 cycles, 2 us |
| 2 | 1 preset | open, force, sel 1 | vcp settles at 0.5 VDD | 2560 cycles, 20.5 us |
| 3 | 2 search | open, force, sel 1 | successive approximation over band[4:0], then the neighbour across the target | six windows, 99 us |
| 4 | 3 trim | open, force, sel 0 then 2 | 20.5 us and eight windows at 0.4 VDD, the same at 0.6 VDD, then the code search | 303 us |
| 5 | 4 check | open | vtune predicted for the kept band, fault if outside 1/4 to 3/4 of VDD | 3 cycles |
| 6 | 5 locking | closed, cp_en | lock_detect qualifies lock | at most 200 us |
| 7 | 6 locked | closed | lock high | |

A band change settles for 16 cycles (128 ns) before its window. A trial band is
kept when its window count is at most the target plus 5 counts (half a band
step, 9.8 MHz). The band that the last bit leaves is then compared with its
neighbour on the far side of the target, and the one nearer the target is kept.
The trim sums eight windows at each tap and keeps the code whose product with
the difference lies nearest 0.8477 (64 N + K/2^11), which gives code 16 at
100 MHz/V, VDD 1.2 V and N 29.

Lock is declared after 512 consecutive reference cycles with short detector
pulses (up low at ref_late, dn low at div_late) and a clean monitor window.
Four consecutive long pulses, or a flagged window, drop it, and the sequencer
relocks (state 7) with the loop closed. Only a relock that fails within 200 us
recalibrates. The monitor flags a window when its count departs from
64 (N + K/2^17) by more than 0.2487 % of the target.

Every accepted write of RATIO restarts the monitor window. lock_detect then
ignores that window and ignores pulse length for 1024 cycles (8.2 us). The
sequencer predicts vtune as 0.5 + 0.2 (T - c) / (d/8) of VDD, from the kept
band's count c, the trim's difference d and the new target T in counts. In lock
it recalibrates only when the prediction leaves 1/4 to 3/4 of VDD, and a
recalibration that returns the same band and code is not repeated for the same
target. A write during the search, the trim or first lock restarts the band
search from its first bit, after a new 20.5 us preset wait where the tap moved.

Two watchdogs guard the clocks. In the mon domain, 16 mon cycles with no
reference edge raise "reference lost", which clears lock and cp_en at the
outputs directly, because the reference domain is then frozen. In the reference
domain, 32 cycles with no change of the monitor's count raise "monitor lost".
The sequencer holds (state 8) with the pump and the preset off, so vtune
holds, and relocks once both clocks run.

## Register map

Registers are written on the rising edge of ref_clk while write is high. rdata
is the read data of addr, combinational.

| addr | Name | Access | Bits |
|---|---|---|---|
| 0 | STATUS | read | [0] lock, [1] fault, [5:2] fault_code, [6] mon_flag, [11:8] sequencer state |
| 1 | RATIO | read, write | [21:17] N, reset 29; [16:0] K, reset 0 |
| 2 | CONTROL | read, write | [0] dither enable, reset 1 |
| 3 | MONITOR | read | [11:0] count of the last window, [12] mon_flag |
| 4 | CALIBRATION | read | [4:0] band, [9:5] icode, [23:12] trim difference d (signed, eight windows) |
| 5 | KEPT | read | [11:0] window count c of the kept band at 0.5 VDD |

Register 5 is added beyond the specification's four, so that the vtune
prediction can be read back. A write of N outside 28 to 30 is refused, the old
ratio is kept and fault code 1 is set.

## Fault codes

| Code | Cause | Loop afterwards | Cleared by |
|---|---|---|---|
| 0 | none | | |
| 1 | N outside 28 to 30 refused | unchanged | the next accepted write of RATIO |
| 2 | target outside every band (predicted vtune outside 1/4 to 3/4 of VDD) | open, nearest band, sel 1 | an accepted write, which recalibrates |
| 3 | trim code out of range (ideal code below 0.5 or above 31.5, or no gain) | open, nearest code, sel 1 | an accepted write, which recalibrates |
| 4 | no lock within 200 us of closing the loop | open, sel 1 | an accepted write, which recalibrates |
| 5 | reference lost | pump and preset off, vtune held | relock |
| 6 | monitor clock (div32) lost | pump and preset off, vtune held | relock |

## Logic in the model

For ngspice's d_cosim the logic is wrapped as `logic_cosim` (model/logic_cosim.sv,
built by `make cosim` into build/cosim/logic_cosim.so) with one input vector
din[49:0] and one output vector dout[59:0]. d_cosim garbles ports wider than
32 bits, so each vector enters as two ports, high half first (din_hi, din_lo,
dout_hi, dout_lo). A d_cosim instance takes each node list MSB first, so its
first node carries din[49] and dout[59]. Note that `ref`
and `force` are keywords of SystemVerilog, so the logic names them `ref_clk`
and `force_en`.

| din bits | Signal | dout bits | Signal |
|---|---|---|---|
| 49 | ref_clk | 59:55 | band[4:0] |
| 48 | div | 54:50 | icode[4:0] |
| 47 | mon | 49 | bias_en |
| 46 | ref_late | 48 | cp_en |
| 45 | div_late | 47 | force_en |
| 44 | up | 46:45 | sel[1:0] |
| 43 | dn | 44:41 | p[3:0] |
| 42 | rst_n | 40:39 | s[1:0] |
| 41 | write | 38 | lock |
| 40:37 | addr[3:0] | 37 | fault |
| 36:5 | wdata[31:0] | 36:33 | fault_code[3:0] |
| 4:0 | spare, tied low | 32 | mon_flag |
| | | 31:0 | rdata[31:0] |

## Loop model

The loop model (model/) is an ngspice loop averaged in the phase domain, run by
the `model` bench at each corner after the blocks have been characterised at
that corner. Three Verilog-A modules are compiled by OpenVAF into build/osdi/
(`make osdi`).

| Module | Contents |
|---|---|
| phase_vco | tank L C(band, vtune) from the corner's fit, oscillator phase by idt(), and a divider phase solved so that every cycle counts exactly 4P + S periods |
| phase_pump | reference phase, detector error held within one cycle by slipping, average pump current Icp(icode) times the error, fading within 0.15 V of either rail |
| loop_filter | R1, C1, C2, R3 and C3 of the lpf cell, and the varactor's capacitance on vtune |

vpreset enters as its Thevenin source at the four measured taps while force is
high. The logic runs through d_cosim. ref, div, mon, ref_late, div_late, up
and dn reach it as waveforms of the phases through adc_bridge, so no divider
edge passes through a bridge on its way to the detector. The model's div is
high for the first 0.70 of its cycle, and P and S act through a window of the
divider cycle that is zero where they change.

Bandwidth and peaking come from a linear .ac of the same modules about the
lock point, with Kvco taken at the lock vtune. The jitter budget is computed
by model/budget.py from the corner's device noise through the model's loop.

The figures below are from the model, on blocks characterised from the
schematics at the same corner, in one run of the `model` bench a corner
(`signoff sim signoff/kakariki.toml model --corner C`). The settling figures
were read again from the same records after the bench's settling windows were
corrected, so that a step is judged only until one running-mean span before
the next write.

| Figure | tt | ss | ff |
|---|---|---|---|
| Cold start to lock at N = 29, K = 45056 (us) | 441.9 | 441.9 | 441.9 |
| Band, icode, vtune at lock (V) | 16, 17, 0.563 | 17, 18, 0.541 | 17, 17, 0.693 |
| Kvco at lock (MHz/V), Icp at lock (uA) | 96.2, 169 | 95.6, 154 | 98.0, 200 |
| Bandwidth, peaking after trim (.ac) | 2.12 MHz, 0.74 dB | 2.13 MHz, 0.82 dB | 2.28 MHz, 0.76 dB |
| Random jitter, estimate (ps rms) | 1.26 | 1.10 | 1.68 |
| Oscillator, pump, filter, reference, modulator shares (ps) | 0.59, 0.22, 0.11, 0.20, 1.07 | 0.46, 0.30, 0.13, 0.28, 0.90 | 0.69, 0.16, 0.09, 0.15, 1.51 |
| Fractional spur at 3.906 MHz (dBc) | -61.5 | -62.5 | -59.4 |
| Settling of the worst of three 0.25 steps to 50 kHz (us) | 5.5 | 8.0 | 17.2 |
| Lock held and no monitor flag through the steps | yes | yes | yes |
| Monitor flags for +0.5 % and -0.5 % with the pump held | 2 of 2 | 2 of 2 | 2 of 2 |
| Monitor flags in lock at N = 28, 29 and 30 | 0 | 0 | 0 |
| Lock lost after the reference stops for 5 us | after 0.17 us | after 0.17 us | after 0.17 us |
| Relock after the reference returns (us) | 24.2 | 24.2 | 24.2 |
| Open-loop readback of a set offset, error (ps) | 0.44 | 0.46 | 0.41 |
| Mean counted ratio less N + K/2^17, 24,934 cycles | 7e-6 | 6e-6 | 1.0e-5 |

Random jitter and the fractional spur are estimates from simulated device
noise and sensitivities and the modulator's own sequence through the model's
loop. At ff the trim's icode 17 gives 200 uA, the bandwidth rises to 2.28 MHz
and the modulator's share to 1.51 ps, so the jitter row is unmet there. The
third step at ff comes within 50 kHz about 5 us after its write, but the
128-cycle running mean leaves the band once, 17.1 us after it.
