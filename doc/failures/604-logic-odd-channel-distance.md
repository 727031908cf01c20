# logic: odd channels sit nearer the seam than 1.5 LSB

**Seen.** `make logic-tb_seq` (tests/rtl/tb_seq.sv, case 9: cold starts on the bench's plant,
K_D 0.35 MHz a code, Kp 9, Ki 4/16) prints the least distance of REF from a CKC edge over 200
locked cycles: at FCW 33 1.756, 1.359 and 0.956 LSB for TDC end-bin offsets 0.1, 0.5 and 0.9
code; at FCW 40 3.763, 3.476 and 3.628 LSB. The logic bench (`signoff sim signoff/skaqpll.toml
logic`, offset 0.5 unless named) gave 1.512 (FCW 33), 1.371 (35), 1.389 (37), 1.372 (39) and
0.971 (39, offset 0.9) LSB. The design review (R7) holds 1.5 LSB at odd FCW and 2 LSB at even
FCW.

**Cause.** The accumulator's low bits were seeded 2 (walking 2, 6 at odd FCW) as R7 says, but
the mid-rise loop dithers the DCO's phase about a code edge, not about a phase: the locked
phases sit on the edges of f - f0 = 2 and 6, which lie 8 (k - c) / G LSB after a CKC edge, c
the end-bin offset (phi_0 - f0) and G the trimmed gain. With G = 8 they sit at 2 - c and 6 - c,
so the phase near 6 moves toward the next edge as c grows. The dither about an edge is about
+-0.13 LSB here (Kp 9).

A second limit follows from the same fact: every edge lies at a whole LSB less c, so no seed
puts a locked phase between two edges. At c = 0.5 the nearest pairs of edges are 1.5 and 5.5
LSB or 2.5 and 6.5 LSB, each 1.5 LSB from a CKC edge before the dither; R7's "2 and 6 LSB,
>= 1.5 with the dither" is not reachable there. A seed of a half LSB moves the loop into a
one-LSB dead zone between two edges instead, which it wanders across.

**Attempts.**
1. Seeding less an offset estimated from the last trim step's lowest bin (off2 = round(2 c),
   c = 1 - h_min M / H), in the RTL and its Python reference: the least distance over ten cold
   starts (offsets 0.1..0.9, two start phases, FCW 33) went from 1.03..1.89 LSB to 1.10..1.89
   LSB. One step's bins hold four samples, so c reads to a quarter code and the rounding is
   wrong about half the time; not kept.
2. Every seed in half LSB, 0..7.5, at FCW 35, offset 0.5 (a copy of the reference with the seed
   set, closed around the logic bench's plant): whole-LSB seeds 1.37..1.38 LSB at best (edges at
   1.5 and 5.5 or 2.5 and 6.5 LSB, the dither below), half-LSB seeds 1.47..1.49 LSB (the dead
   zone from 1.49 to 2.51 LSB). Neither reaches 1.5; the dead zone is the one that the
   architecture's mid-rise detector is there to avoid, so not taken.
3. An end-bin walk after trim at odd FCW (kept, below), tried in a copy of the reference (the
   walk's rate, length and settling set, the walk at even FCW too) on the bench's plant at FCW
   33, 35, 36, 37, 39 and 40 and offsets 0.05..0.95: the error of its estimate of the distance
   difference (see the fix) over 60 cold starts was 0.19 LSB rms and 0.48 LSB at most with 64
   samples at 5/8 LSB a cycle, 0.23 rms with 64 at 9/8, 0.27 rms with 64 at 13/8, 0.10 rms and
   0.22 at most with 128 at 5/8 (kept), 0.08 rms and 0.17 at most with 256 at 5/8 (1.3 us more
   for little), 0.15..0.24 rms with 128 or 256 at 9/16 LSB a cycle. The estimate from the trim
   steps' lowest bins summed over every step (about 300 samples) read c within 0.1 where f0 was
   the same code in every step, but f0 is the last step's lowest code and is not known while the
   steps run (at offset 0.7 and 0.9 it is a code higher than in earlier steps), so the sum
   counts the wrong bin; not built.

**Fix.** Partial. After the trim's last step, at odd FCW only, the ramp runs on at 5/8 LSB a
cycle for 144 edges; of the last 128 used samples (ten counter periods, residues on an
eighth-LSB grid) the logic counts n_low with f - f0 <= 1 and n_high with f - f0 >= 6. The edges
of f - f0 = 2 and 6 then lie 8 n_low / n_all LSB after a CKC edge and 8 n_high / n_all LSB
before the next, and one code moves both by about 1 LSB, so the seed becomes 2 - s with
s = +1 where 8 (n_high - n_low) > n_all, -1 where 8 (n_low - n_high) > n_all, else 0
(rtl/skaqpll_logic.sv, the sequencer's TRIM; model/controller.py, bit-exact). Even channels
keep the seed 4 and run no walk; with the trim forced there is no TRIM and no walk, and odd
channels keep the seed 2. The walk costs 1.45 us of cold start at odd FCW.

Runs: `make logic-tb_seq` case 9 now gives 1.756, 1.356 and 1.755 LSB at FCW 33 for offsets
0.1, 0.5 and 0.9 (shift 0, 0, +1) and 3.763, 3.476, 3.628 LSB at FCW 40 as before. The logic
bench (`signoff sim signoff/skaqpll.toml logic`, with the sample window of the failure note on
the untrimmed TA gain as well) gives 1.512 (FCW 33), 1.373 (35), 1.503 (37), 1.364 (39) and
1.781 (39, offset 0.9; was 0.971) LSB, the even channels 3.367 (FCW 32), 3.357 (36), 3.362
(40) and 2.954 at FCW 40, offset 0.9, where f0 now reads 3 (was 3.775 with f0 read a code
high), all >= 2; failures 0, known misses 2 (FCW 35 and 39). `python3 benches/logic.py
--offset-sweep` (the reference alone on the odd channels' plants, offsets 0.05..0.95) gives
1.51..1.86 LSB for offsets up to 0.35 and from 0.75, and 1.32..1.56 LSB from 0.45 to 0.65
(under 1.5 only there); the same sweep with the reference before the walk (model/controller.py
of commit 75c64a7) gave 1.03..1.87 LSB, under 1.5 also at 0.75..0.95 (FCW 37 and 39) and 0.85
(FCW 33: 1.15).

**Open.** Offsets near half a code (0.45..0.65 in the sweep) stay under 1.5 LSB at odd FCW:
1.36..1.37 LSB at 0.5 on the logic bench at FCW 35 and 39 (listed as known misses; FCW 33 and 37
pass at 1.51 and 1.50 only because trim ends at G 7.75 there), because no code edge lies nearer
2 LSB than half an LSB there. Holding 1.5 LSB there needs the design review's R7 weighed again:
a TDC edge that can be placed (an offset of the comparator's delay by half a code at odd FCW); a
trimmed gain a step under 8 at odd FCW, which spreads the edges (G 7.75 puts them at 1.55 and
2.32 LSB at offset 0.5, as FCW 33 and 37 show) for 0.25 LSB of full-scale error; or a bound of
1.5 LSB less the dither. Less dither alone does not do it: at offset 0.5 and G 8 the edge itself
lies at 1.5 LSB; the retimer's metastability window (R7: under 0.5 LSB at slow) is what the
bound protects.
