# div32 latch hold gain below one

## What failed

After the change to clocked tails the divider was still dead with 2u track and hold pairs and 1.1 kohm loads in stage 1. In an exploratory transient of the schematic at tt and 4.5 GHz the stage 1 differential swing was 0.5 mV, and a forced logic state died within one input cycle at 1 GHz as well.

Later, with 3u pairs and 2.2 kohm loads (0.5u x 4u rppd) in stage 2, stage 2 divided from 2 to 7.5 GHz input at tt and ff but not at all at ss. Its differential swing stayed between 20 and 60 mV at 2, 3, 4.2, 5 and 6 GHz (exploratory transients of the schematic at ss, 1 mV start imbalance), and a forced logic state at 4.2 GHz decayed to 27 mV.

## Cause

Both are a hold pair whose loop gain gm R is below one. The 2u pairs ran at about 55 uA/um, where gm/Id is near 6, which gives gm R of about 0.8 with 1.1 kohm. In stage 2 at ss the gain of the 2.2 kohm version is lower than at tt because of the 125 C mobility loss, and it fell below one.

## Fix

- Stage 1 pairs went to 6u (two fingers), its loads to 1.36 kohm and its clocked tails to 12 fingers. The pairs then run at about 26 uA/um, where gm/Id is near 9 (DC sweep of the device with its source at 0.45 V, tt).
- Stage 2 loads went to 3.2 kohm (0.5u x 6u). With 3u pairs at 107 uA a side the hold gain is about 2.9 at tt.

With these sizes both stages divide at every input tried from 1.5 to 9 GHz at tt and ff (1.5, 2, 3, 4.5, 6, 7.5, 8 and 9 GHz) and from 1.5 to 7 GHz at ss (1.5, 2, 3, 4.2 and 7 GHz), where 8 GHz fails. These were exploratory transients of the schematic from a 1 mV start imbalance.

Once stage 1 had its 1.9 kohm loads (see the note on the stage 1 swing), 2.2 kohm in stage 2 divided again at ss with the nominal input. It still failed at 7 GHz and with 70 % input at 3.0 and 4.2 GHz, and the div32 testbench at ss reported ratio_errors_low_swing = 23 for that variant (schematic). The 3.2 kohm loads stay.
