# The settling run on the fitted counter: the model's seam-clear start comes after most of the step

**Seen.** Loop bench at tt outside signoff (`build/bench/loop/tt`): the settling run with the
residue former as transistors and the behavioural counter fitted to the TDC fit (REF taken up
to 66 ps after a CKC edge, CKR 356 ps after it) read lock_err_ps 56.6, pull_in_mhz 6.34,
ref_ckc_distance_lsb 1.54 and step_err_pct 38.6 % (limit 20 %), model_step_lsb 1.34. The logic's
phase error, replayed on the run's words, went -3.5, -3.5, -2.5, -2.5, -1.5 (six edges), -0.5
from its first sample and dithered between -0.5 and +0.5 over the hold; the logic's bit-exact
reference drove the run's code at all 58 edges. The model started at the eighth REF edge after
the preset (residue 0.124 Tc, 0.255 Tc above the seam at -0.131 Tc): the first seven lay within
0.25 Tc of the seam. The first whole run (`build/bench/loop/tt_run1`, with the counter before
the fix of failure note "The fitted behavioural counter skipped cnt_r when REF was taken after
its CKC edge") read 16.0 % on a step of 3.5 LSB, its start at the eleventh edge.

**Cause.** The settling run's first REF edge is fixed (3.37 ns), so where its first edges fall
against the seam is whatever the fitted ring and counter make of it; at tt they fall at the
seam, and by the first edge clear of it the loop has taken most of its step, so the response
left to compare is 1.3 LSB, and the same absolute difference is a larger share. The rule itself
is the design review's (a start at the seam lets one code move the logic's seed by a counter
period, failure note "The model's agreement with the settling run misses at slow"). Locked, the
settling run sits at f - f0 = 3 (e = -0.5) and 4 (+0.5) with f0 = 3, the lowest code the TDC
fit read, which is a dip at the seam (code 3 at -0.061 Tc between codes 4 at -0.105 and -0.014
Tc): one code lower than the floor elsewhere, so lock sits about one code nearer the seam,
1.5..2.4 LSB from a CKC edge.

**Fix.** Open. The settling run's first REF edge placed as the transistor run's is (the same
prediction, on a behavioural ring that needs no pilot), so that its first edges after the preset
lie clear of the seam with 2..3 LSB of error; not built in this step. Row model_agreement stays
on the pending list with these figures.
