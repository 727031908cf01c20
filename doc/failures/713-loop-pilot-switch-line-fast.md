# The transistor run's pilot at fast: three CKC edges on the switch's line

**Seen.** Loop bench at fast outside signoff (`build/bench/loop/fast_run3`): the pilot ran (26.9
ns of the whole transistor deck), then its calibration stopped with "pilot: 3 CKC edges after
the switch, 4 needed", so no transistor run followed; the settling run beside it went on. The
pilot's CKC edges: the reset band at 2.19 GHz (0.456 ns) up to 13.396 ns, an early edge at
13.797 ns (+0.13 cycle off the reset line, the ring's step at the band's switch), then the
preset at 0.50..0.51 ns.

**Cause.** The switch's line takes the edges over PILOT_SWITCH_S = 2 ns from 1.5 ns after the
first edge that leaves the reset line. At a 0.51 ns period a 2 ns window holds three or four
edges depending on where the first edge falls; at tt and slow it held four.

**Fix.** PILOT_SWITCH_S = 2.5 ns: four edges or more for periods up to 0.62 ns. On the pilots
already run, tt's switch moves from 0.296 to 0.236 ns after CKR 1 and slow's from 0.583 to
0.576 ns; the prediction takes the pilot's own phase after the switch, so the first REF edge it
places moves little. Fast's switch reads 1.59 ns after CKR 1 (the early edge's line). A test
replays fast's edges (tests/test_bench_loop.py). The fast transistor run with the fix:
`build/bench/loop/fast_tr`.
