# The settling run placed clear of the seam: a response under 1 LSB, too small to compare

**Seen.** Loop bench outside signoff, three corners side by side (`build/bench/loop/tt_run3`,
`slow_run3`, `fast_run3`): the settling run with its first REF edge placed from the fit
(failure note "The settling run on the fitted counter: the model's seam-clear start comes after
most of the step") read step_err_pct 105.9 / 404.8 / 49.8 % (tt / slow / fast) on
model_step_lsb of 0.70 / 0.40 / 1.14: the run's phase error stayed within 0.7 LSB of its
settled value at tt, the model's within 1.5, so a difference under one LSB was the whole
figure. The same run at fast read pull_in_mhz 0.96 against the row's 2.

**Cause.** The logic seeds its accumulator at reset release, so the first error it sees is set
by where REF falls in the counter period; a start 2 LSB clear of the seam leaves it 1.5..2.5
LSB, and the preset's 5..7 MHz is taken within two or three cycles by the proportional path. The
comparison then has no step to compare. The pull-in was read over the fourth reference cycle
after the release (CONFIG_CYCLES), which is the second at the preset: the configuration applies
at the CKR of the second REF edge, and the logic's first correction had already brought fast's
ring within 1 MHz.

**Fix.** The specification's reference phase step: the settling run's REF comes 3 LSB (187.5
ps) later from its eighth edge after the release, five cycles after band and preset apply and
18 before the hold; the model takes the run's REF edges, so it sees the same step, and its start
(the first edge 2 LSB clear of the seam) must come before it. The pull-in is read over the first
whole cycle at the configured band and preset (from the first REF edge after the CKR that
applies them). Outside signoff (`build/bench/loop/tt`, `slow`, `fast`, settling runs only):
step_err_pct 12.95 / 29.96 / 11.93 % on model_step_lsb 4.28 / 3.80 / 4.14, lock_err_ps 47.3 /
34.0 / 44.3, pull_in_mhz (read again from the same runs) 5.46 / 4.25 / 5.46, REF 1.70 / 2.20 /
2.55 LSB from a CKC edge over the hold. Slow stays over the row's 20 % (pending
skaqpll:spec:model_agreement): the model settles 1.15 LSB from the run.
