# Unfiltered tail current

## What failed

The oscillator's 2.6 mA tail mirrors the 10 uA reference through two stages (M1 to M6)
with no capacitor on pbias or on the tail gate. In an exploratory .noise run of the
mirror alone at tt (ideal 10 uA input, tail drain held at 0.18 V, noise read as the
drain current) the tail carried 2.69 nA/√Hz at 10 kHz, 0.377 nA/√Hz at 1 MHz and
0.273 nA/√Hz at 10 MHz. The oscillator turns tail current into frequency at
−82 kHz/uA (band 15, vtune 0.6 V, `vco` bench at tt, schematic), so this noise reaches
the output as phase noise near and above the loop bandwidth.

## Cause

Every device of the chain adds its noise, and the reference is multiplied by 260 on its
way to the tail. The diode M5 drove the tail gate directly, so nothing limited the
bandwidth of that noise.

## Fix

- R16 (rppd, 250 kOhm) runs from the diode M5 to the tail gate, and C15 (cap_cmim,
  20 pF) holds the tail gate to vss. An AC analysis of the mirror at tt puts the
  filter's corner at 27.5 kHz, a time constant of 5.8 us.
- C16 (cap_cmim, 2.7 pF) ties pbias to vdd, so M4's gate follows the supply.

Tail noise from the same exploratory run, for the first cut of the filter and the one
drawn:

| Tail gate | 10 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| unfiltered | 2.69 | 0.377 | 0.273 |
| 125 kOhm, 12 pF | 3.18 | 0.149 | 0.027 |
| 250 kOhm, 20 pF (drawn) | 3.43 | 0.075 | 0.024 |

Noise in nA/√Hz. Above the filter's corner the thermal noise of R16 itself sets the
tail noise, and it falls as the resistor and the capacitor grow, so both were taken
larger than the first cut. At 10 kHz the same resistor noise passes unfiltered and adds
about a quarter, where the loop suppresses the oscillator's noise strongly. At 10 MHz
what remains is M6's own noise.

## Start from an operating point

Every deck that holds the oscillator starts from an operating point with an .ic on the
tank, so the filter starts at its DC value and does not delay the start. Each of the
`vco` bench's 70 transients started this way and oscillated at tt, ss and ff.

Once the tank oscillates, the tail's mean voltage rises by about 130 mV, and through
M6's gate-drain capacitance this lifts the filtered tail gate by 3.5 mV, which then
decays with the filter's 5.8 us. A run that starts from an operating point therefore
carries about 120 uA of extra tail current for microseconds and reads low. In
exploratory transients at tt (band 15, vtune 0.6 V, real loads) the frequency read
3.6567 GHz from the operating point and 3.6664 GHz with the tail gate preset 3.5 mV
low, so the `vco` bench's frequencies lie about 10 MHz below the settled ones. The
shift is common to every band, so overlap does not change, and both range rows keep
wide margins. A longer run, such as the whole transistor loop, sees the oscillator
drift up by about 1.7 MHz/us at its start, which the loop tracks.

## Core length

Twice the minimum length on the core does not fit the tank. Exploratory transients at
tt with the real loads of the `vco` bench gave:

| Core | Band 0 at vtune 0.3 V | Band 31 at vtune 0.9 V | Amplitude, band 0 | Pushing |
|---|---|---|---|---|
| both pairs L 0.13u (drawn) | 3.379 GHz | 4.028 GHz | 0.86 V | −82 kHz/uA |
| both pairs L 0.26u, W doubled | 2.642 GHz | 2.902 GHz | 0.66 V | not run |
| NMOS pair L 0.26u, W 240u, C1 removed | 3.403 GHz | 4.036 GHz | 0.82 V | −123 kHz/uA |

With both pairs longer the tank capacitance nearly doubles and band 31 falls far below
3.75 GHz. The NMOS pair alone fits once the 350 fF fixed capacitor is removed, but its
pushing is 50 % higher, which raises the part of the tail noise that reaches the
output, and its amplitude is lower. Whether the lower flicker noise of its fourfold gate
area outweighs that can only be judged with the jitter budget, which is not built yet,
so the core stays at L 0.13u.

## Pushing

The `vco` bench adds 0.5 uA to the oscillator's reference in a second run at band 15,
vtune 0.6 V, and divides the frequency change by the change of M6's current. The current
is read at each run's operating point (tail_ma and tail_step_ua), because the kit
device's ids, saved through the transient, kept its first value.

| Corner | Pushing | Tail current at the operating point | Step |
|---|---|---|---|
| tt | −81.8 kHz/uA | 2.323 mA | 90.0 uA |
| ss | −89.0 kHz/uA | 2.429 mA | 54.4 uA |
| ff | −92.2 kHz/uA | 2.439 mA | 104.7 uA |
