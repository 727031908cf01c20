# bias: the first bias bench printed empty figures and exited 0

## Seen
First run outside signoff of the bias bench at tt: every figure line read `ib_dac_ua = ` with no number,
the start-up meas lines read "failed!", and ngspice still exited 0.

## Cause
Vectors made by `let` after `op` live in the op plot; after the dc and tran analyses the
current plot changed and `$&name` found nothing, and the failure counter was checked in a plot
where it did not exist, so no check fired.

## Fix
Each figure is echoed in the plot that made it; values needed later (thresholds, the
operating-point currents, vcc - 1.0 V) are carried in `set` variables; every meas is preset
to -1 in its own analysis' plot and checked; the first failed check quits with 1. Run: bias
bench at tt, all figures printed, exit 0; an out-of-range meas (note "bias: the compliance point at vcc - 1.0 V was outside its own sweep") exits 1.
