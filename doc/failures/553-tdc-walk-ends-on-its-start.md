# tdc: a 24-point walk over two periods read only 23 residues

## Seen
First plan of the chosen-trim walk: 24 cycles, residue step s = 25 Tc/288, meant to read 24
residues with the second period between the first one's. tests/test_bench_tdc.py
(test_code_by_residue_keeps_the_walks_interleaved_residues_apart) found 23 positions: the
last cycle's residue lay 1/288 Tc from the first one's, and the largest gap was 25/288 Tc.

## Cause
A walk whose second pass falls halfway between the first one's residues needs 12 s = 1 + s/2,
so s = 2/23 Tc and 23 steps make exactly two periods: a 24th cycle lands on the first residue
again. With an even count the two passes cannot interleave evenly.

## Fix
23 cycles at s = 2 Tc/23: 23 residues Tc/23 apart, the walk spans 1.91 Tc from a residue near
half a period, so it crosses two seams. The same test passes (23 positions, every gap Tc/23);
no simulation was run with the 24-point plan.
