# The fitted code puts the warm ring tens of MHz off the channel

**Seen.** Start-up run of the analog chain as wired in the top (loop bench, outside signoff,
`build/loop-tr`), band and code from the loop bench's fit (the dco bench's functions), the code
set 12 MHz above the channel by the fit's K_D, 40 ns from the operating point:

| corner | band, code | fit says | chain at 4..8 ns | chain at 36..40 ns |
|---|---|---|---|---|
| tt | 20, 624 | 4012 MHz | 4021.6 MHz | 4039.8 MHz |
| slow | 31, 702 | 4012 MHz | | 3990.2 MHz |

At tt the thermal node of the ring's first HBT (xdco.x1.xqp) rose from 0.93 K at the operating
point to 5.63 K at 36 ns, still creeping (about 10 ns a time constant), and the frequency with
it. A transistor run preset at the fitted code would have started 28 MHz (tt) or -22 MHz
(slow) from where the fit puts it: 1.1 LSB a cycle of phase walk, not a start in lock.

**Cause.** The dco bench reads each point about 3 ns after its operating point, where the HBTs
sit at the balanced point's dissipation; the oscillating ring dissipates more and warms over
some 10 ns. The K_D between two such cold points differs too: the warm chain's slope between
codes 624 and 537 at tt was 0.385 MHz a code against the fit's 0.318. The settling run is fitted
to the same cold points, so it is consistent with itself; the transistor run is not.

**Fix.** The transistor run's preset comes from the start-up runs themselves
(benches/loop.py, warm_start): the first start-up run at the fit's code, its frequency f1 over
its last reference cycle, a second run of 20 ns from its node voltages at the code moved by
(f1 - target) / K_D, its frequency f2, then the preset from f2 and the warm slope between the
two runs. Run at slow: f1 3990.2 MHz at code 702, f2 4020.3 MHz at code 776, warm slope 0.406
MHz a code, preset 756 (target 4012 MHz).

The offset of the preset, 12 MHz, comes from the logic's arithmetic: the first sample after
reset primes the reference accumulator to the DCO's count with its low bits seeded, so the
first phase error is anything from -3.5 to +4.5 LSB, and its proportional kick (Kp = 9, up to
40 codes) can move the code away from the locked code for the first cycles. A per-cycle model
of the logic's PI arithmetic (floor, mid-rise, clamps) on a linear DCO with the run's latency,
over 64 priming phases, K_D 0.25..0.5 MHz a code, ten cycles of correction (a script run
outside the bench, not kept): at 8 MHz off, 54 to 63 of the 64 phases showed the error fallen
and the code moved toward the locked code for K_D up to 0.33 (all 64 from 0.41); at 12 MHz all
64 did at every K_D, the end error at most 0.85 of the first.

The dco bench's frequencies are those of a ring not yet warm; its rows (range, band step, K_D)
carry that error. Open for the dco bench.
