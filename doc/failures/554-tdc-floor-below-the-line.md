# tdc: a crossing below the line moved the predicted trim from 12 to 6

## Seen
Lean tdc bench, tt, 2.0 GHz, first try (schematic; counter as it stood at 09:29 UTC, ta of
09:06): the trim-16 walk of 8 cycles read t_cmp 1.273 and 1.255 ns at residues 0.010 and
-0.116 Tc, far below the line through the other six (2.884 ns at 0.137 Tc, slope 8.99), with
codes 4 and 3 under the 7 at 0.137 Tc. The crossing gain left out only points whose slope to
the next was under 0.7 of the median; the point at 0.010 Tc (slope 25 to the next) stayed in,
the fit read 10.81 and predicted trim 6 (G 8.11) where the six give 8.99 and trim 12. The
23-cycle walk at trim 6 was stopped unfinished.

## Cause
The floor was taken to be crossings that stop falling (as in the trim-16 walk of 09:07, note
552). With this TA, when TIN all but vanishes cmp fires early instead (~1.26 ns after the CKC
edge), below the line, so the one-sided test kept it.

## Fix
crossing_gain leaves out leading points (by residue) whose slope to the next point is off the
median slope by over 35 % either way. The same eight cycles now read 8.99 and trim 12
(test_crossing_gain_leaves_out_a_floor_below_the_line). The bench's run on the present
counter is in note "tdc: the bench took about an hour a corner against a CI budget of 36 cycles". The early crossing itself (codes 5 and 6 never read at the bottom of
the range) belongs to the residue and ta blocks.
