# Late output edge from a kicked vref

## What failed

On the first extraction of the drawn prescaler, the prescaler bench at ff failed in its mc window search. With mc falling (divide by 5 to divide by 4) between 153 and 192 ps after the reference edge of out, the converter's output gave the periods 5, 3, 4, 4 instead of 5, 4, 4, 4, and the search stopped with "new modulus not held" (`signoff sim signoff/prescaler.toml prescaler --corner ff`, extracted). At 145 ps the switch was clean, and the same search on the schematic was clean up to about 400 ps.

## Cause

The prescaler's own output (the crossing of outp and outn) still counted 5, 4, 4, 4. One of its edges came 95.6 ps after the clock instead of 51.5 ps, and the converter moved that edge of out past the next input edge. At ff the delay from the clock to out is 205 ps against an input period of 222 ps, so 17 ps of extra delay is enough to move an edge of out into the next input period.

The extra delay came from vref. Its Metal3 track lay between the tracks of q3p and mcb, and the extraction gave 19.1 fF from q3p and 20.5 fF from mcb into vref, against about 190 fF that holds it (CR and wiring). When mc fell, mcb rose by the full supply and lifted vref from 1.08 V to 1.24 V, level with a CML high. The NOR in FF1 master compares q2p and q3p with vref, so it was left with almost no input and resolved late. With either coupling capacitor taken out of the deck, vref stayed within 1.06 to 1.13 V and the periods were right (exploratory decks in build/work/P2/diag).

## Fix

vref now runs on its own track between two vdd lines, which are stitched to the vdd rail every 8 um. mcb moved to a track above the upper vdd line. The next extraction gave 0.19 fF from mcb and 0.15 fF from q3p into vref, and in the same deck vref stayed within 1.08 to 1.10 V and every edge came 51 ps after the clock. In the bench at ff, mc falling up to 313 ps after the edge then switched cleanly (build/work/P2/ext_ff1). The one error left there, at 316.9 ps, came from FF3's metastable aperture and is described in its own note. vref now has 45 fF to vdd. It moves with vdd, as its load resistor does. The cell grew by 1.05 um in height (8886 um2).
