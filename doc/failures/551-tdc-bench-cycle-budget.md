# tdc: the bench took about an hour a corner against a CI budget of 36 cycles

## Seen
tdc bench as it stood (note "ta: a tdc sweep takes 15 to 35 minutes, not 6"): a trim-16 walk of 16 cycles, then a 32-cycle walk at the
predicted step and often a second step, each with a warm-up cycle: 51 to 85 reference cycles a
corner and fcnt, ~1000 s for each 16-cycle walk at ~5 s a simulated ns; CI runs the bench 16
times in about an hour on 8 shared cores, which leaves at most ~36 cycles a run.

## Cause
The step was found from codes: 16 quantized points of one period place the gain only to about
half a code, so the step had to be confirmed by a second 32-cycle walk, and the 32-cycle walk
read its 16 residues twice.

## Fix
The bench takes the gain from the crossing times, which are not quantized: 8 cycles at trim 16
predict the step from G proportional to (24 + n); one 23-cycle walk over two seams at that step
reads 23 different residues (G_est, codes per period, INL, margin, trim_rule_ok). 33.7 cycles
in all. Run (schematic, tt, 2.0 GHz, counter of 09:37 UTC, ta of 09:06): 328 s and 850 s,
~20 minutes; crossing gain 8.97 at trim 16, step 12 predicted (G 8.07), crossing gain 8.10 at
12, G_est 8.94 (trim_rule_ok = 0), f0 4, margin 2.45 counts. The bench then stopped, as it
should, on a code that falls at the bottom of the range: residue -0.137 Tc read code 5
(t_cmp 2.18 ns), -0.095 Tc read 4 (1.24 ns); the crossing near the seam is not monotonic, and
from about 0.04 Tc down the crossings fall faster than the line, which inflates G_est. That
is a residue / ta matter; the bench measured it and stopped on it.
