# residue and ta: the R4 run misses TIN's edges, the pedestal's spread and the 2 % line

## Seen
Residue and TA bench, 1600 MHz, trim 8, half the pedestal's step cancelled (the design as
committed; outside signoff, schematic), residue walked 15 ps a cycle from 70 ps before the seam
to 155 ps past it; rs = residue past the seam (the smallest residue the retimer takes):

    python3 benches/ta_pedestal.py --corner tt|slow|fast [--no-cancel]

| | tt | slow | fast | tt, not cancelled |
|---|---|---|---|---|
| seam (REF to CKC edge at the ports) | -45.8 ps | -69.7 ps | -36.7 ps | -45.8 ps |
| PED width (the pedestal's copy) | 92.2 ps | 129.2 ps | 70.4 ps | 92.8 ps |
| TIN width at the seam | 76.9 ps | 113.7 ps | 59.2 ps | 77.0 ps |
| TIN's slowest edge, 20..80 % | 36 ps | 57 ps | 26 ps | 36 ps |
| drop of v(C_A): peak off its line over rs 0..150 ps | 4.0 % | 13.7 % | 7.4 % | 3.9 % |
| the same over rs 75..150 ps (past the retimer's window) | 2.7 % | 6.1 % | 1.3 % | 2.7 % |
| t_x (CKR to cmp) at the seam | 844 ps | 631 ps | 868 ps | 1416 ps |
| crossing gain, rs 30..150 ps | 7.85 | 1.84 | 7.60 | 7.58 |
| the line's t_x at rs = 0 | 804 ps | 534 ps | 741 ps | 1373 ps |

t_x against rs, tt: 844, 944, 1078, 1165, 1242, 1358, 1505, 1636, 1756, 1873, 1986 ps (cancelled)
and 1416, 1520, 1644, 1722, 1791, 1903, 2048, 2175, 2294, 2405, 2516 ps (not cancelled) for
rs = 0..150 ps in 15 ps steps: the cancellation takes 0.57 ns off every crossing and leaves the
slope. Slow: 631, 605, 623, 636, 646, 656, 667, 686, 722, 782, 883 ps: flat for ~100 ps (note
509). Run time 380..515 s a run (16 reference cycles of 8.1 ns, ~300 MOS devices).

## Cause
- The pedestal is a chain of gate delays, so it moves with them (x1.4 at slow, x0.76 at fast):
  80..100 ps holds at tt only.
- TIN's edges: TIN ends through the nor's n device as ckr (the counter's port, ~40 ps edges)
  rises, and starts through its series p pair. Two inverters after the nor sharpen the edges
  but shrink the narrowest pulse to a runt (29 ps, peak 0.08 V at tt; note "residue: the first replica of REF's data path gave a 300 ps pedestal and a copy 21 ps slow"'s run).
- Most of the line's error lies in the retimer's window (note "tdc: the REF retimer's CKR follows REF for ~75 ps past the seam"), where TIN grows at 0.2..0.3
  of the residue and its peak rises from 1.08 to 1.24 V (tt); past it the drop is linear to
  1.3..2.7 % at tt and fast, 6.1 % at slow, where the comparator's start also flattens t_x.

## Fix
Open for TIN's edges (<= 20 ps at slow), the pedestal's spread and the 2 % line. Tried: the nor
alone (series p 4 um, n 1.3 um: 34..39 ps at tt, as committed); the nor followed by two
inverters (runts, above). Not yet tried: ckr sharpened by an inverter pair inside
the residue (its copy in ckr_rep alike) so the nor's end edge no longer follows ckr's slope, and
a retimer without the window (note "tdc: the REF retimer's CKR follows REF for ~75 ps past the seam").
