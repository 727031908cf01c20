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
2 LSB past the prediction, so the error is not yet placed within 2..3 LSB at slow. Cause not
established (the pilot's switch line at slow, where the preset moves the ring by 1.2 GHz, is
the first suspect). Open. In the same run: tr_count_err_max 0 (steps 14..21), tr_correction_ok
1 (code +41), tr_lock_cycles 4, ref_spur_dbc -5.6 dBc at 25 MHz resolution (four cycles with
the ring 8.4 MHz off: not a spur figure), power_mw 27.64, tr_ref_ckc_distance_lsb 2.22.
