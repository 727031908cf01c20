# tdc: the time-out margin was read at the largest sampled residue, not at the top

## Seen
The trim-16 walk of 16 cycles at tt, 2.0 GHz (schematic; counter and ta as they stood at
09:07 UTC), decoded again with the bench's functions: the latest crossing came at the largest
sampled residue, 0.825 Tc (t_cmp 6.565 ns), and the margin read 0.87 count. The lowest sampled
residue was -0.113 Tc, so residues run up to -0.113 + 1 = 0.887 Tc before the seam; one sample
spacing (Tc/16) of residue was never seen, worth G/16 ~ 0.6 count at G = 9.

## Cause
timeout_margin took the largest sampled t_cmp. The residues fill [a, a + 1) Tc and the walk
samples it every s, so the largest sampled residue lies up to s below the top: the figure was
optimistic by up to G s counts, more so on a shorter walk.

## Fix
top_crossing_s moves the latest sampled crossing along the measured crossing gain to
r_top = min(r) + 1, a bound on every residue; the margin is taken on it. The same raw file
reads 0.32 count (tests: test_top_crossing_moves_the_latest_to_the_top_of_the_range). The
figure of the present bench's run is in note "tdc: the bench took about an hour a corner against a CI budget of 36 cycles".
