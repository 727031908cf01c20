# CI time

ngspice here spends about 8 us on one evaluation of a PSP transistor (the kit's MOS model,
loaded through OSDI): a ring of 202 inverter devices ran 10 ns in 12 s, 3.2 Newton iterations a
time point, 92 % of it loading the devices. Bench time therefore goes with the number of MOS
devices times the simulated time. The figures below were measured in CI's own `signoff run` on this machine (8 cores, all of them
busy with the run's other jobs), so they are upper figures; "runs" is what `signoff run` starts.

| bench | runs | what one run simulates | devices (MOS + HBT) | measured | minutes a run |
|---|---|---|---|---|---|
| dco | 3 (tt, slow, fast) | start-up, then 64 points (32 bands at codes 0 and 1023), 50 steps a DCO cycle, plus K_D and power points | ~260 (bias, dac, dco, div, 2 c2c) | 13.0 s a point (tt), 13.5 s (slow), 16.0 s (fast) | 15 / 15 / 19 |
| div | 13 (3 corners + 10 mismatch samples) | 18 ns at 4.0 GHz in | ~110 | 39 s (tt), 42 s (slow) | under 1 |
| tdc | 16 (3 corners x 2 counter clocks + 10 samples) | a short sweep at trim 16, then the sweep at the predicted trim | ~760 (bias, counter 634, residue, ta) | 1087 s for both transients at tt 2000 MHz (3.2 s a simulated ns with the 634-device counter; 5 s with the first counter of 1248); runs that stop at a failed check end sooner | 17..18 when both transients run, 0..6 when a check stops the run |
| loop | 3 | fit (9 dco points), offset run 0.15 us, then side by side the settling run 0.6 us (~270 PSP: TA, bias, 31 kit buffers) and the transistor run 0.17 us (~1100) | see the runs | settling run: 1715 s (tt), 1727 s (slow); transistor run: 1726 s (tt), 1550 s (slow), side by side; the fit and the offset run about 10 minutes before them | about 40 |

The whole transistor loop of 0.7 us with the 634-device counter would take about two hours a
corner, so the loop bench uses the specification's two-run form (benches/loop.py says why and
how). `.ci/run` prints its own time at the end; the last run took 66 minutes, of which `signoff run` 4003 s (its report).
