# logic: the trim's stop rule lands up to one step below G = 8

**Seen.** `make logic-tb_seq` (tests/rtl/tb_seq.sv, case 3: cold starts at FCW 40 on the
bench's plant, TA gain 6 + trim/4, end-bin offsets 0.1, 0.5 and 0.9 code) ends trim at trim 8
(G 8.00), 7 (G 7.75) and 7 (G 7.75). The rule is "the first step with G_est <= 8 + half a
step" (the architecture, "Logic"; the design review, DR2), which would stop within 8 +- 1/8.
The same rule replayed in Python on the histograms of each step (model/controller.py,
gain_estimate) gave, at trim 8 and offset 0.1, codes 3..11 with counts 3, 4, 4, 4, 4, 4, 5, 2, 2:
G_est = 7 x 32 / 27 = 8.30, so trim 8 was passed over and trim 7 (G_est 7.68) taken.

**Cause.** A step is 32 cycles with the residue walking half a code a cycle: four samples a code,
so each end bin is read to one sample in four (a quarter code), and G_est = M N / H moves by
about G / H = 0.3 for one sample, more than the 1/8 the rule resolves. At exactly half a code
a cycle the second seam crossing of a step also lands on the residues of the first (the walk
repeats every 16 cycles), so the two crossings add no resolution; the loop's own dither moves
single samples between neighbouring bins.

**Fix.** None in the logic: the ramp (half an LSB a cycle) and the step (32 cycles) are the
architecture's. The result stays within the specification's full-scale row (G within 8 +- 1/4
here, a full-scale error of 0.25 LSB against 1). Ways to reach 1/8 for the architecture to weigh:
a quarter-LSB offset of the ramp at mid-step, so that the two crossings interleave; or 64-cycle
steps with that offset (0.3 us more trim).
