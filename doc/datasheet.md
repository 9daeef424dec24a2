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
| vco | complementary cross-coupled core, 2.6 mA tail, 5-bit cap_cmim bank with 17 fF differential step, AC-coupled sg13_lv_nmos varactors | 3.1 mA | 66 |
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

The bank spans 3.39 to 4.05 GHz over the tuning window vtune 0.3 to 0.9 V at
tt, with band steps of 15 to 24 MHz and each band covering about 50 to 70 MHz,
so adjacent bands overlap by 160 % of a step or more (`vco` bench). The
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

Only the modulator is built so far. The logic to come must keep these rules,
which the review of the plan added:

- Every accepted write of N or K restarts the monitor window, and lock_detect
  ignores the monitor for that window.
- The band search compares each window with the target less half a band step.
- An accepted N or K write during the band search, the trim or first lock
  restarts the band search from its first bit.
- The sequencer stores the calibrated ratio and the measured Kvco, predicts
  vtune on every accepted write, and recalibrates when the prediction leaves
  0.3 to 0.9 V. At tt a step of 0.25 from vtune 0.7 V in band 15 needs about
  3.705 GHz, more than the 3.692 GHz that the band reaches at 0.9 V (`vco`
  bench), so without this rule the loop locks outside its window.
- lock_detect samples up at ref_late and dn at div_late, so it sees long pulses
  for either sign of phase error.
- div32 oscillates by itself at 190 to 360 MHz when its input stops
  (exploratory runs of the div32 schematic at tt with no input), so a watchdog
  on mon alone cannot see a dead oscillator; the monitor's count must flag it.
