# Counter: cnt_r one count off in every other cycle at slow, 2.2 GHz

**Seen.** Counter bench at slow, 2.2 GHz, FCW 40 (`counter_check.py --corner slow --fckc-ghz 2.2
--fcw 40`) on the reduced counter (Gray count on clkd, latch sample registers): cnt_r steps
[23, 21, 23] instead of 22, with clkd four inversions after clk (words [11, 34, 55, 14]) and
again with six (words [19, 42, 63, 22]). The words read one count low are those of the
time-out cycles, where the count's step at the CKR edge's predecessor is carried by an upper
bit (the ripple on b1's fall); the earlier block gives the same steps in its run of this case.

**Cause.** A 36 ns run of the same deck with the internal nodes saved
(build/counter-slim/dbg_slow) shows, against the clk edge E that CKR follows: the sample
latches start to shut at E + 230 ps (wln) and are shut at E + 290 ps (wl); the low count bits
of the previous clkd edge move at E - 25 to E + 50 ps (clkd plus clock-to-Q is nearly a whole
period at slow), and the ripple upper bits one clock-to-Q and an inverter later, at
E + 256 ps (g2) and E + 314 ps (g5): inside or after the freeze. The delayed count clock and the
ripple together spread a count's change over most of a 455 ps period.

**Fix.** None yet. The next step is to clock the upper bits on clkd with an enable (the
registered carry, as the earlier block does), so every count bit moves within one clock-to-Q,
and to shorten clkd's delay to what the freeze needs.

**Later.** The cause is in the failure note "Counter: a redundant state bit ran the count backwards;
the ripple level moved into the freeze", with the new count and its runs.
