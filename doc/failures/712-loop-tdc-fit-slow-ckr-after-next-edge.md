# The loop bench's TDC fit at slow took the next CKC edge for CKR's own

**Seen.** Loop bench at slow outside signoff (`build/bench/loop/slow_run1`), fit stage: the
TDC fit (the tdc bench's short method at trim 8, 2000 MHz) stopped with "codes disagree with
their crossings: x = t/Tc - f spans -1.786..-0.177 counts, over one count", so the bench ran no
loop. Its residue decks near the seam read residues of 0.885, 0.930, 0.975, 1.020, 1.064 Tc
with CKR 86, 67, 49, 32 and 14 ps after their edge, against 497 ps at 0.224..0.725 Tc; the
extra batch that locates the seam was then placed from those residues (1.079, 1.119, 0.159 Tc)
and missed it.

**Cause.** At slow CKR comes about 0.5 ns after the CKC edge that makes it, a whole period of
the 2000 MHz clock, and later still near the seam (CKR follows REF there). The decode took E0
as the last CKC edge before CKR, which near the seam is the next edge: the residue then reads
one period more and CKR's delay one period less, and the crossing times no longer fit one
quantizer.

**Fix.** measure_tdc decodes with E0 the last CKC edge at least 0.15 ns before CKR
(tdc.CKR_MIN_DELAY_S; CKR's delay is 0.26..0.59 ns at every corner). The decks of the run above decoded again so: residues -0.118, -0.070,
-0.025, 0.020, 0.065 Tc with CKR 588, 567, 549, 532, 513 ps, one quantizer (beta -0.98, 0.39
counts wide), the seam at -0.196 Tc, CKR 505 ps away from it. The whole bench at slow with
the fix: `build/bench/loop/slow`.

**The tdc bench.** Its own decode took the same wrong edge at slow and 2000 MHz in CI (CKR
14..86 ps read at 0.885..1.064 Tc, the run stopped with the seam not walked). It now decodes
with the same least delay (the default of decode_cycle and Decks): nothing else moves, as
every other CI run of the tdc bench read CKR 260 ps or more after its edge. Outside signoff
(`build/bench/tdc/slow`, 2000 MHz): the seam residues read -0.118..0.065 Tc with CKR 588..513
ps, one code (3) across them; the run stops as the tt and slow runs at the other clocks do
(the seam not walked within 0.05 Tc on both sides, R11).
