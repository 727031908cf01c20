# dco bench: no figure at slow and cold; the top bands' overlap at the limit

## Seen
The dco bench at the crossing slow and cold (mos_ss, res/cap/hbt wcs, -40 C, vdd 1.14 V,
vcc 2.375 V; schematic), at commit 75c64a7:

    signoff sim signoff/skaqpll.toml dco --corner slow --at temp=-40 --samples 0 -j 1

stopped after 23 s in its start-up run: "dco bench failed: only 4 settled crossings, 6 needed".
No row got a figure. The start-up run (band 0, code 0, both supplies ramped in 0.5 ns, 10 ns
long) held 19 cycles of 487..496 ps: the ring grows only from 2.8 ns, peaks at 0.494 V
(differential, peak to peak) at 4.4 ns, then droops to 0.418 V at 10 ns, and the bench's rule
(each cycle's amplitude within 1 % of the one before) holds from cycle 16 on.

A 40 ns copy of the same start-up deck (build/crossings/x1/diag_start) shows where it goes:
amplitude 0.404 V at 20 ns, 0.400 V at 40 ns; the dco and dac supply current 5.09 mA at
4..6 ns, 4.44 mA at 8..10 ns, 4.32 mA at 38..40 ns; the bias block's core off until ~6 ns (na
0.18 V, pb 2.17 V) and still settling at 40 ns (na 0.54, 0.68, 0.68 V and pb 2.03, 1.90,
1.80 V at 10, 20, 39 ns); the HBTs' thermal nodes 1.9 K up at 10 ns, 3.7 K at 40 ns.

The same bench in a copy of the tree with the start-up run lengthened to 20 ns (one constant,
T_START_NS; build/crossings/x1b) passed the start-up and then stopped in the point sweep: the
operating point of band 4 at code 0 failed ("Transient op failed, timestep too small"; gmin
and source stepping failed), the other 63 points ran. From those 63 points: band 0 at code 0
1750 MHz, band 31 at code 1023 4806 MHz, least overlap 19.99 % (bands 30 and 31: 4453.8..4657.2
and 4616.6..4805.7 MHz; the row's limit is 20 %), least DAC span 4.1 % (band 31), largest band
step 4.0 %, largest V_CE 1.254 V (xdco.x2.xqfn; kit rating 1.6 V). These are a diagnostic run's
figures, not the bench's.

## Cause
- No figure: the start-up run's length is fixed at 10 ns, not a count of cycles. At this
  crossing the ring's band 0 runs at ~2.05 GHz and the bias block's core starts late (its
  start-up leg's node s takes ~7 ns to rise with ss devices at -40 C), so the tail current
  and the swing settle after the ring has started and the 1 % rule is met only 4 cycles
  before the run ends. At the crossing of slow transistors and fast passives (also -40 C, a
  faster ring with bcs passives) the same run settles from cycle 16 of 25 and passes with 9
  settled crossings; at fast and hot at low supply from cycle 10 of 28.
- The failed operating point of one point is the bench's known weak spot (the whole bench's
  operating point converges only from the start-up run's .nodeset; failure note "dco: the kicked points' operating point failed at fast").
- The top bands' overlap: at -40 C with wcs passives and HBTs the top bands run where the
  latch's share of a stage's delay is least (failure note "dco: at fast the lowest band starts above 3.2 GHz and the top bands lose their DAC span"): band 30's DAC span is 4.6 %
  against a 3.7 % step to band 31, band 31's span 4.1 %.

## Fix
Not made: a mend is a design change for later, and no block or bench was changed here.
Candidates: the start-up run's length as a number of the corner's cycles (30 cycles would
hold 14 settled ones here), or the points started from a settled .nodeset at every corner;
for the overlap, the top bands' latch current or bank step (failure note "dco: at fast the lowest band starts above 3.2 GHz and the top bands lose their DAC span"). Until then the
dco rows at this crossing stand without a figure from the bench as committed.
