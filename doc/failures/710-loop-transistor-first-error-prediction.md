# The transistor run's first phase error, predicted from the start-up runs alone, missed by 4 LSB

**Seen.** Loop bench at tt outside signoff, first whole run of the transistor run in lock
(`build/bench/loop/tt_run1`): the first REF edge was placed at 2.322 ns for a phase error of
-2.5 LSB at the logic's first used sample, predicted from the start-up run's last CKC edges, the
fit's frequency at the logic's reset band and code (band 16, code 512: 3456.1 MHz, scaled by the
warm ring's error at the fitted band, 0.9973) and the logic bench's latency of 2 ns. The logic
primed on REF edge 2 and saw +1.5 LSB, then +1.5, +1.5, +1.5, +1.5, +0.5 (five edges), -0.5,
-0.5: inside 2 LSB from the start, so the run showed a correction of the right sign (code +13
for +1.5 LSB) but not of the error the design review asks for.

**Cause.** The error is set by the CKC phase at the priming edge, 22 ns into the run, most of
it at the reset band, so the phase must be known to a tenth of a cycle over some 23 cycles.
The run's own CKC edges against the prediction: the ring at the reset band ran at 1706..1723
MHz (CKC) against 1723.4 predicted, the first CKC edge came 58 ps before the predicted one (the
whole deck's operating point is not the chain's end state exactly), and the frequency changed
about 0.08 ns after CKR 1, not 2 ns after it (the logic bench's latency is a budget for the
DAC's settling, while the band and code bits reach the ring within a buffer's delay). At the
priming edge the phase differed by 0.54 cycle, 4.3 LSB.

**Fix.** A pilot: the transistor deck from the same start to 8 ns after its second REF edge
(about a sixth of the run), at the REF edge the start-up runs place; straight lines through
its CKC edges before CKR 1 and from 1.5 ns after the switch give the phase at t = 0, both
frequencies and the switch's delay (`pilot_phase`), and the same prediction on them places
the transistor run's first REF edge. On the run above, the pilot's lines predict +1.5 LSB for
its own REF edge (what the logic saw) and place the edge at 2.286 ns for +2.5 LSB.

**Run that shows it** (`build/bench/loop/tt`, the bench as committed, tt outside signoff): the
pilot at 2.322 ns read the start-up's -2.5 LSB as +1.5 (0.083 ns from CKR 1 to the switch,
3445.9 MHz at the reset band against 3446.7 from the start-up runs) and placed the run's first
REF edge at 2.286 ns for +2.5 LSB; the logic primed on REF edge 2 and saw +2.5, +2.5, +2.5,
+1.5, +1.5, +0.5 (six edges), -0.5; its first correction moved the code by +23 (Kp 9 x 2.5);
tr_correction_ok 1 (mean |e| over the last three 0.5 LSB), tr_count_err_max 0 over 14 steps
(17..20 counts: the reset band's cycles count 17), tr_lock_cycles 8, ref_spur_dbc -45.6 dBc at
12.5 MHz resolution, power_mw 26.18, tr_ref_ckc_distance_lsb 2.55.

**Seen again at slow** (`build/bench/loop/slow`): the pilot at 2.218 ns read the start-up's
+2.5 LSB as +0.5 (switch 0.514 ns after CKR 1, reset band 2755.1 MHz against 2761.9) and placed
the first REF edge at 2.592 ns for +2.5; the logic saw +4.5 (five edges), +2.5, +2.5, +0.5 ...:
2 LSB past the prediction. In the same run: tr_count_err_max 0 (steps 14..21), tr_correction_ok
1 (code +41), tr_lock_cycles 4, ref_spur_dbc -5.6 dBc at 25 MHz resolution (four cycles with
the ring 8.4 MHz off: not a spur figure), power_mw 27.64, tr_ref_ckc_distance_lsb 2.22.

**Its cause** (read offline from the pilot's and the run's waveforms, no run added). Each part
of the prediction against the run's own CKC edges: the reset band's line 0.008 cycle off at the
switch, CKR 1 17 ps late (13.342 ns predicted, 13.325 in the run) and the switch's delay 0.514
ns against 0.517 on the run's own lines over the same span, so the phase at REF 2 (the priming
edge) was right to 0.002 cycle; the TDC fit (MeasuredTdc) on the run's own CKC phase gives the
words the logic read and its +4.5 exactly, seam and counts included. The preset's line is what
missed: 2018.5 MHz (CKC) through the pilot's edges from 1.5 ns after the switch to its end, 6.5
ns after it, where the ring, after the band's step of 1.2 GHz, still settled (2031, 2015, 2002
MHz over successive 2 ns); from 22 ns on it ran 2000.7 MHz, so from REF 2 to REF 3 the run took
20.007 cycles against 20.185 predicted: 0.178 cycle, 1.4 LSB, which moved REF 3 from a residue
of 0.79 Tc to -0.03 Tc, within the seam's wide code (code 3 from the seam at -0.150 Tc to 0.22
Tc and more), and the error read +4.5. REF's edges cross vdd/2 15 ps after the pulse's start,
0.25 LSB, the same at both edges, so no part of this miss. At tt the ring's settling after the
switch is smaller (2018, 2008, 1989, then 1996..2000 MHz) and the line's error there left the
prediction right.

**Fix.** `pilot_phase` keeps the pilot's own phase after the switch (its edges over the reset
line's phase there), moved with the switch to the run's CKR 1, and the settled preset's line
over its last 4 ns beyond; the pilot runs to 14 ns after its second REF edge (6 ns more, about
75 s at slow); REF's edges are taken where they cross vdd/2. On the runs that exist, with the
run's own edges to 14 ns after its REF 1 as a pilot: slow predicts +4.5 at 2.592 ns (seen +4.5;
the old lines on the same edges to 8 ns: +2.5) and places the first REF edge at 2.688 ns for
+2.5; tt predicts +2.5 at 2.286 ns and +1.5 at 2.322 ns from either tt run (seen +2.5 and +1.5)
and places it at 2.264 ns. Open until the whole run at slow shows it: the bench as committed at
slow outside signoff, then tt.

**The lock after the first correction** (estimated from the runs' own errors and the loop's
gains, no run): Kp 9 codes a LSB on K_D 0.73 (tt) and 0.54 MHz a code (slow, the warm ring's)
moves the ring 6.6 and 4.9 MHz for each LSB of e, and e moves 0.04 LSB a cycle for each MHz, so
the proportional path takes 26 % (tt) and 20 % (slow) of the error a cycle, the integrator (Ki
4/16) about 3 % (poles 0.77, 0.97 at tt; 0.84, 0.97 at slow). Stepped with the logic's bit-exact
reference on the TDC fit, from the runs' first errors and preset offsets (+0.6 MHz tt, +2.5 MHz
slow): at slow the ring is within 1 MHz of the channel from 16 cycles after a first correction
of +4.5 LSB (as run; 5 cycles, one out, then 24), from 8 cycles after one of +2.5 LSB (as the
fix places it; 32 cycles on end); at tt it is first within 1 MHz 9 cycles after, then e changes
by 1 LSB between -0.5 and +0.5 and the code by 9, so the ring steps between -1.6 and +5.0 MHz
(the tt run: +4.8 MHz over its last three cycles with e at +0.5): within 1 MHz a cycle is no
state of this loop on a 1 LSB TDC at tt, at any length. For 8 cycles within 1 MHz at slow after
a +2.5 LSB first error, TR_CYCLES 17 instead of 10: 7 reference cycles more at 121 (tt) and 128
s (slow) a cycle of this machine's ngspice analysis, about 15 minutes a corner, some 21 in CI
(40 % slower) on the loop bench's chain of 65..81 minutes. With the fix the lock rule (|e| <= 2
LSB) holds from about two cycles after the first correction at both corners, 8 or 9 cycles
within TR_CYCLES 10, as at tt (8).

**The whole run with the fix** (outside signoff, `build/bench/loop/slow_run3` and `tt_run3`,
three corners side by side): at slow the pilot at 2.202 ns, the first REF edge placed at 2.692
ns for +2.5 LSB, and the logic's first error came out +4.5 again (then +8.5, +4.5, +2.5, +1.5,
+0.5, +0.5, -0.5 ... -1.5): 7 cycles in lock, the count off by 1 on one cycle (the row allows
1), spur -43.3 dBc, power 27.6 mW, REF 1.74 LSB from a CKC edge. At tt the first error came out
+2.5 as placed (8 cycles in lock, count 0, spur -45.7 dBc, 26.2 mW, 2.86 LSB). The placement
moves REF 0.49 ns from the pilot at slow, where the ring at the reset band runs 623 MHz of CKC
below the preset: 0.3 CKC cycle, 2.4 LSB, that the prediction must carry through the switch;
it misses by 2 LSB there and not at tt (36 ps moved). Not mended: the first error at slow stays
outside R13's 2..3 LSB (pending r13_transistor_run_in_lock); a second pilot at the placed edge
would check it, at about 6 minutes more of the chain.
