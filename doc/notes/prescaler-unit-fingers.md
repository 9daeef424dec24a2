# Mirror ratio of wide clock fingers

## What failed

The clocked tails were first drawn as 6u devices with 3u fingers against a single 0.4u reference finger. When they were redrawn with 0.5u fingers matching a 0.5u reference, the prescaler current fell from 3.0 to 1.8 mA at tt, and the ss and tt runs at 3.0 GHz with 67 % drive miscounted (exploratory run one.py in build/dev/prescaler/x1).

## Cause

At minimum length the current per micron depends on the finger width. The 3u fingers had carried about 60 % more than the width ratio to the narrow reference, so the design point found before rested on a mirror error that would move with the layout and the process.

## Fix

Every mirror in both cells now uses the finger width of its reference (0.5u), and the clock devices were resized to 24 unit fingers (12u, 240 uA at rest). The prescaler draws 3.3 mA at tt on the schematic netlist and passes the same margin runs.
