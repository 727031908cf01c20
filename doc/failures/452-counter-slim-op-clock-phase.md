# Counter: no operating point with the count on CKC's falling edge

**Seen.** First run of the reduced counter (Gray count clocked on clkb, the inverse of CKC) on
the counter bench at typical, 2.0 GHz, FCW 40: ngspice stopped before the transient with
"Transient op failed, timestep too small"; dynamic and true gmin stepping and source stepping
all failed. An operating-point-only copy of the same deck failed the same way with the latch
keepers removed, and converged (source stepping) with the count flops moved to clk.

**Cause.** CKC is low at time zero, so clkb is high: the count's single-phase clock flops sit in
their evaluate phase, where stage 1 and stage 2 hold their state only on gate capacitance. In
the Johnson pair (g0 next = not b1, b1 next = g0) those floating nodes close a loop, and the
operating point has no unique solution. On clk every flop is in its precharge phase at time
zero, as in the earlier block.

**Fix.** The count is clocked on clkd, clk delayed by an even number of inversions (four; six
were tried later for a slow-corner failure), which is low at time zero and lets
the sample latches freeze (two gates after CKR or CKT) before the count moves. Only rl, a flop
with no loop, stays on clkb. The operating point then converged and the typical run passed
(`counter_check.py --corner tt --fckc-ghz 2.0 --fcw 40`).
