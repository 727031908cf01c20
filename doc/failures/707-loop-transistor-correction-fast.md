# The transistor run at fast reads no correction although its frequency error falls

**Seen.** CI's `signoff run` of this step, loop bench at fast, transistor run (every block as
transistors, started in lock from the start-up runs of the analog chain): the count was right
every cycle (tr_count_err_max 0) and the frequency error fell from 11.85 MHz in the last cycle at
the preset to a mean of 2.93 MHz over the last three cycles, but tr_correction_ok read 0, so the
locked row lock_transistors_correction failed at fast. The DAC code went from the preset 491 to
a mean of 467.7 over the last three cycles; the bench's estimate of the locked code was 479.7,
so the code ended 12.0 codes beyond it against 11.3 codes from the preset. At tt and slow the
same run read 1 (codes 502 -> 467.3 against 482.9; 519 -> 480.7 against 479.4).

**Cause.** Not established by a run; the likely one: the locked code is estimated as
preset - e0 / K_D, with K_D the warm slope that the bench takes from its two start-up runs of the
chain (at fast codes 485 and 497, 4005.6 and 4018.2 MHz: 1.05 MHz a code, against the dco
bench's 0.54 and the model bench's 0.51..0.56). The second start-up run continues the first for
20 ns at its corrected code, so the HBTs' warming between the two adds to the difference of their
frequencies, and the slope reads high at every corner (tt 0.69 against 0.42, slow 0.47 against
0.29). With the slope twice too high the estimate puts the locked code about half as far from
the preset as it is; with the dco bench's slope it would sit near 469, where the code ended.
The loop's own gain is set by the logic (Kp 9, Ki 1/4), and the fast corner's K_D of 0.54 lies
within the half to twice the architecture's 0.35 for which the design keeps >= 60 deg of phase
margin; the run (ten cycles) is too short to show the settled code.

**Fix.** Open. The locked code's estimate should come from a slope free of the warm-up: the two
start-up runs at the same length and warm state (both warm, from the first run's end), or the
frequency error at the end of the run itself (the error fell by a factor of four). This was not
changed after the run, and the row stands on the pending list with its figure until a bench run
with the mended estimate is recorded; a change of the estimate is a change of the measurement,
so it comes with its own test of known answers in tests/test_bench_loop.py.
