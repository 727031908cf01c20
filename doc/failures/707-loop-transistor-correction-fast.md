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

**Fix.** The locked code now comes from the run itself: the least-squares line of each cycle's
frequency error against its code, from the last cycle at the preset to the end of the run,
crosses zero at the locked code, and its slope must be positive (the frequency rises with the
code); the start-up runs' estimate is printed beside it for comparison
(`tr_code_locked_startup`). tests/test_bench_loop.py has known answers for it: the fast
corner's case (0.54 MHz a code in the run, a preset 22 codes above), a slope of the wrong
sign, a single code after the preset, and the earlier cases of the right and the wrong sign.

Runs of benches/loop.py with the mended estimate (the same analog decks as CI's; schematic):
at fast (`signoff sim signoff/skaqpll.toml loop --corner fast`) tr_correction_ok 1: the run's
own slope 0.581 MHz a code, locked code 470.4, the code from 491 to 467.7 (2.8 codes past it
against 20.6 from the preset), the error 11.85 -> 2.93 MHz (the start-up runs' slope would put
the locked code at 479.7); at tt and slow (`python3 benches/loop.py --transistor-only`,
SKAQPLL_CORNER tt and slow) 1 and 1: slopes 0.386 and 0.321 MHz a code, locked codes 469.2
and 453.2, codes 502 -> 467.3 and 519 -> 480.7, errors 13.18 -> 2.01 and 18.50 -> 9.27 MHz.
