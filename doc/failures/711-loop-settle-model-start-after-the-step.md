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

**Fix.** The settling run's first REF edge placed from the fit (`choose_settle_t_ref0`): its
behavioural ring follows its law (at the reset band 1687.586 MHz of CKC against the law's
1687.588 at tt, 1171.15 against 1171.34 at slow; CKC's phase at t = 0 -0.095 and -0.105 cycle;
the code's switch 75 and 87 ps after CKR), so the prediction of the transistor run serves
without a pilot. Checked at the fixed 3.37 ns on the two settling runs: residues at the first
two REF edges after band and preset apply 0.014, -0.011 Tc predicted against 0.001, -0.023 (tt)
and 0.491, 0.473 against 0.476, 0.460 (slow); the logic's first error -2.5 against -3.5 (tt:
that edge at the seam's dip, code 3 where the fit's line gives 4) and -0.5 against +0.5 (slow:
the settling run read codes 8, 7, 7 at 0.476, 0.460, 0.440 Tc where the fit reads 6). The
logic's first error is set by the residue's place in the counter period, so |e| of 2 LSB or more
needs that edge within about two codes of the seam: the two rules (2 LSB from the seam, e of
2..4 LSB) overlap on 4 ps at tt and 48 ps at slow (with the margin too), none at tt once the
prediction's 0.03 Tc margin is kept; there the seam rule comes first. The choice: 2.594 ns at tt
(e -1.5 LSB, the edge 0.327 Tc from the seam), 2.096 ns at slow (-2.5 LSB, 0.443 Tc). The
comparison replayed offline on the settling runs from their present start reads 38.56 % at tt
(step 1.34 LSB from edge 8) and 86.63 % at slow (step 1.73 LSB, edge 0, residue 0.476 Tc: clear
of the seam from the start, so the start is not slow's cause). Suspect there, not established:
the fitted behavioural counter takes the fit's seam and CKR delay, but its CMP retimer (CKC's
falling edge, then the rising) sets a quantizer's offset of its own, not fitted to the
transistor counter's beta (-1.30 at tt, -1.14 at slow), and its codes read one or two higher
than the fit's at slow (model_settled_offset_lsb 0.52 and 1.49). Row model_agreement stays on
the pending list until the settling runs from the new placement at tt and slow show what it
reads.
