# logic: odd channels sit nearer the seam than 1.5 LSB

**Seen.** `make logic-tb_seq` (tests/rtl/tb_seq.sv, case 9: cold starts on the bench's plant,
K_D 0.35 MHz a code, Kp 9, Ki 4/16) prints the least distance of REF from a CKC edge over 200
locked cycles: at FCW 33 1.756, 1.359 and 0.956 LSB for TDC end-bin offsets 0.1, 0.5 and 0.9
code; at FCW 40 3.763, 3.476 and 3.628 LSB. The design review (R7) holds 1.5 LSB at odd FCW
and 2 LSB at even FCW; the odd channel misses it at offsets 0.5 and 0.9.

**Cause.** The accumulator's low bits are seeded 2 (walking 2, 6 at odd FCW) as R7 says, but
the loop dithers theta about a code threshold, and that threshold lies the TDC's end-bin
offset c past the phase the code stands for: the DCO's phase sits at 2 + c and 6 + c LSB, not
at 2 and 6. At odd FCW the two interleaved phases also wander together by about +-1/2 LSB (one
error pattern serves a range of phases), which R7 counted as the dither. So the phase near 6
moves toward the next edge as c grows: the least distance falls from 1.76 to 0.96 LSB as c goes
from 0.1 to 0.9 (the trimmed gain, 7.75 or 8, moves the thresholds a little more). Even FCW
(seed 4) keeps more than 3 LSB either way.

**Attempts.** Seeding less an offset estimated from the last trim step's lowest bin (off2 =
round(2 c), c = 1 - h_min M / H), tried in the RTL and its Python reference: the least distance
over ten cold starts (offsets 0.1..0.9, two start phases, FCW 33) went from 1.03..1.89 LSB to
1.10..1.89 LSB. One step's bins hold four samples, so c reads to a quarter code and the
rounding is wrong about half the time; the change was not kept.

**Fix.** Open. A correction needs the end-bin offset to better than a quarter code (the sum
of the lowest bins over every trim step, about 300 samples, or a dedicated walk after trim);
the loop bench's locked distance at an odd channel (R7's run) is the figure that decides it.
