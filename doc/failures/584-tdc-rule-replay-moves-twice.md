# tdc: the rule's replay moved the trim twice and the bench stopped on a trim it had not run

**Seen.** CI run of commit 3cd9dda, tdc bench at fast, 1650 MHz, TA extracted: trim 16's
crossing gain 9.102 predicted trim 11; at 11 the logic's rule (replayed over eight start phases)
stopped at [9, 8, 8, 8, 10, 10, 10, 9], so trim 8 was simulated; at 8 it stopped at [9, 9, 9, 8,
8, 10, 10, 10], trim 9. The bench then read its figures at trim 9, which it had not simulated,
and crashed (`KeyError: 9`), so the run gave no figure for tdc_timeout_margin and trim_rule_ok
at fast 1650 MHz (both rows pending for tt and slow; met at fast 1650 MHz in the CI runs before
on the schematic TA). The top residues' margin read 1.020 counts at trim 11 and 1.675 at trim 8.

**Cause.** The bench simulated at most two trims, the predicted one and the rule's stop there,
and took the rule's stop at the second as if it were simulated. On the extracted TA at 1650 MHz
the rule's stops split over three trims (8, 9, 10) with the start phase.

**Fix.** Up to three trims are simulated while the rule's replay moves (RULE_TRIMS); if it still
moves after the third, the bench fails with the trims it went through. Outside signoff, `signoff sim signoff/skaqpll.toml
tdc --corner fast --at fcnt_mhz=1650 --samples 0` (TA extracted, 273 s): trims 11, 8, 9, the rule
at 9 stops at [9, 9, 8, 8, 8, 10, 10, 9], so 9 is judged: time-out margin 1.456 counts, full
scale 0.214 LSB, INL 0.348 LSB, trim_rule_ok 1, all met.
In the CI run of commit 2ef9170 the same figures: trims 11, 8, 9, margin 1.456 counts, INL
0.348 LSB, trim_rule_ok 1.
