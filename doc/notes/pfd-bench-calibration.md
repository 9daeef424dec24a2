# PFD testbench: calibration lost between runs

## What failed

The first version of benches/pfd.sp measured the delay difference between ref and div in a first transient and kept it, with the mid-rail threshold, in ngspice vectors. Every later run lost both. Its measurements failed and the run was void (signoff sim at tt: "Wrong format in line 'alterparam off='").

## Cause

ngspice keeps a vector in the plot of the run that made it. After the next `tran` a new plot is current, and the old vectors are no longer found by name.

## Fix

Values that must outlive a run (the threshold, the pin skew, the zero-offset width difference and the running worst values) are kept in control variables with `set` and read back as `$name`. Measurement lines are also sent to /dev/null, so that only the figures reach the log. A failed measurement still prints its error and voids the run.
