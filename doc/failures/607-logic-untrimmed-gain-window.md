# logic: a TA gain of 12 at trim 16 never trims

**Seen.** The logic bench (`signoff sim signoff/skaqpll.toml logic`, commit 17071b5), cases
trim_from_gain12 (G16 = 12, which trim can bring to 8.1 at trim 3) and calfail_high (G16 = 14.5,
still 8.7 at trim 0): LOCK never set in 2000 cycles, trim 16, cal_fail 0. The reference on the
same plant (trim_from_gain12) shows ACQUIRE at trim 16 from cycle 91 and BAND again at 191,
379, 566, ... (band search 90 cycles, ACQUIRE about 98), never TRIM.

**Cause.** At trim 16 a gain of 12 spans f - f0 = 0..12 over a counter period. ACQUIRE at full
gain settles where theta = 8 n - (f - f0) sits at the seed, 4 LSB: f - f0 = 4, or, on the far
side of the seam, f - f0 = 12. The pull-in reached the second (f = 15 with f0 = 3), but the
fine-code window [f0 - 1, f0 + 9] holds every sample above f0 + 9, so the loop coasted there,
16 held samples in a row reran band search, and the same came again. The window is the one for
a trimmed TDC (G = 8: f0..f0 + 8 and one code of margin); before trim the TA runs at trim 16,
and a gain that trim can still bring to 8 (G(0) = 0.6 G16 <= 8, G16 up to 13.3) reaches
f0 + 13.

**Fix.** The window is [f0 - 1, f0 + 13] until the trim is done (not trimmed, trim not
forced), [f0 - 1, f0 + 9] after it and with the trim forced (rtl/skaqpll_logic.sv and
model/controller.py, fine_ok; the loop bench's forced trim keeps the narrow window). A wrong
sample before trim is still bounded by the error's clamp at 16 LSB; in lock the window is as
before (the design review, DR4). Window tops of f0 + 10 to f0 + 14 gave the same checks on the
reference around the bench's plant (f0 + 12..14 the same cycles).

Runs: the logic bench gives trim_from_gain12 trim 2 (G 7.8, full-scale error 0.2 LSB), LOCK at
8.56 us, REF 3.45 LSB from a CKC edge; calfail_high cal_fail 1 at trim 0 and LOCK at 9.18 us;
failures 0, known misses 2 (the odd channels at offset 0.5, failure note on the odd channels'
distance). The other cold starts move by a trim unit where the pull-in no longer holds samples
(FCW 40: trim 7 to 8, LOCK 6.93 to 6.66 us, distance 3.475 to 3.362 LSB). At offset 0.9 (case
endbin_9) f0 now reads 3, the true code; the rule f0 = the lowest code of the last trim step
still reads a code high where that step misses a 0.1-code bin (about once in five seam
crossings), which this run no longer shows.
