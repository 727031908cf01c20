# Counter: count four ahead a cycle at 3.0 GHz

**Seen.** Counter bench at fast, 3.0 GHz, FCW 40 (`counter_check.py --corner fast --fckc-ghz 3.0
--fcw 40`) on the reduced counter with clkd six inversions after clk: cnt_r steps [34, 34, 34]
instead of 30 (words [3, 37, 7, 41]); CKT, pre, the release and ovf were right. With clkd four
inversions after clk the same case counted 30 a cycle.

**Cause.** Not yet established. Four counts are one extra step of the ripple upper bits, once
a reference cycle, so something that happens once a cycle (the sample latches opening onto the
Gray bits, ckr1 or rl) is suspected of disturbing b1 or g0 near a clkd edge.

**Fix.** None yet; the change proposed in the failure note "cnt_r one count off in every other
cycle at slow, 2.2 GHz" (upper bits on clkd with an enable) removes the ripple clock; rerun here.

**Later.** The cause is in the failure note "Counter: a redundant state bit ran the count backwards;
the ripple level moved into the freeze", with the new count and its runs.
