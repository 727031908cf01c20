# The settling run at slow on the extracted TA at trim 8: pull-in 1.76 MHz

**Seen.** The CI run of commit 1e1b9a4 (the first with the TA's extraction in the loop bench,
its TDC fit and both runs still at trim 8): lock_pull_in read 1.7596 MHz at slow against the
row's 2 (the other two corners up to 5.84 MHz), a row met on the schematic TA before (4.25 MHz
at slow); CI failed on it.

**Cause.** The row reads the ring's frequency over the first whole reference cycle at band and
preset, and that cycle already carries the logic's first proportional step, whose size and sign
follow the first phase error that the settling run's placement leaves (2..4 LSB, either sign).
With the extracted TA at trim 8 the TDC fit (its seam, code edges and f0) moved, and with it the
placement; that run's first error and its step were not kept, so which of the two moved the
figure was not isolated.

**Fix.** The loop at the trim the logic's rule leaves (the design review's R20): the fit at the
trim that the crossing gain at trim 16 predicts (12 / 11 / 12 at tt / slow / fast, 2000 MHz) and
both runs forced to it. The same bench on the extracted TA, outside signoff, three corners side
by side (`signoff sim signoff/skaqpll.toml loop --corner C --out build/signoff/loop_C`): pull-in
4.20 / 3.38 / 7.23 MHz (tt / slow / fast), the settling run's first error predicted +2.5 / -2.5 /
+2.5 LSB.
