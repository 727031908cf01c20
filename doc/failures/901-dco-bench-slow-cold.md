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

## Fix (the bench)
- The start-up run now lasts START_CYCLES = 36 rough periods of band 0 at the corner (20.3 ns
  at slow, 16.5 ns at tt, 13.4 ns at fast), a count of cycles, not a fixed time.
- Three points' operating points still fail at this crossing, from the start-up run's
  .nodeset: band 2 at code 1023, and band 4 and band 15 at code 0 ("Transient op failed,
  timestep too small"; gmin and source stepping failed). Now each point's run writes its end
  state. A point whose operating point fails is run again in its own process, started from
  the end state of the nearest complete point at the same code, with every node held there
  while its operating point is solved (.ic). The figure ic_start_points counts these points,
  and stderr names each with the point it started from.
  - Only the same code serves. In a trial, band 2 at code 1023 started from band 3 at code 0
    read 2026.7 MHz where its neighbours give ~2140 MHz: the DAC's output settles far slower
    than a point lasts, yet passed the 1 % rule.
  - Started from the band below and from the band above, band 4 at code 0 reads 1913.9 and
    1919.2 MHz (0.3 %, the bench's settling accuracy).
  - The start-up run's own end state does not serve either: at this crossing its amplitude
    is still falling, and points started from it read a code-1023-like frequency at code 0.

Run at commit d148767 (the blocks as before):

    signoff sim signoff/skaqpll.toml dco --corner slow --at temp=-40 --samples 0 -j 1

33 minutes (point_s 27.1). Every row met:
- dco_fmin 1750.2 MHz, dco_fmax 4966.7 MHz, dco_band_overlap 53.53 %, dco_vce 0.346 V
  (largest V_CE 1.254 V, xdco.x2.xqfn).
- band step <= 4.00 %, least DAC span 7.58 % (channels 8.82 %), K_D 0.311 MHz a code at the
  4.0 GHz setting (band 26, code 504, 3988.2 MHz), start-up 3.46 ns, power 10.84 mW.
- ic_start_points 3: band 2 code 1023 from band 1 (2137.9 MHz), band 4 code 0 from band 3
  (1913.9 MHz), band 15 code 0 from band 14 (2586.2 MHz).

The diagnostic run's overlap of 19.99 % above is not reproduced: the least overlap here is
53.5 %. Bands 30 and 31 read 4453.5..4807.8 and 4616.5..4966.7 MHz (spans 7.96 and 7.59 %).
Their code-0 ends agree with the diagnostic's within 0.3 MHz, but their code-1023 ends are
150..160 MHz higher. The diagnostic's tree is not at hand, so the difference is not explained.
The blocks are those of commit 75c64a7.

The drift estimate at this crossing is large: 4.85 %.
- Supply: vcc + 5 % moves the 4.0 GHz setting -1.9 % (3915.0 MHz), the other way from slow's
  +0.9 %.
- Temperature: -40 -> -15 C moves it -3.0 % (3867.8 MHz). The same run with the header at
  -15 C gives the same 3867.8 MHz, so `option temp` is not the cause. At band 28, code 414,
  the same step moves only -0.13 % (4126.1 -> 4120.6 MHz).
- So the DAC span margin estimate is -9.5 % here (failure note on the DAC span at slow). Not
  looked into further: at -40 C the ring slows as its current rises (tail V_DS 0.42 V at the
  end of the nominal run). An observation, not a cause found.
