# Counter: setup failures of the carry and timer paths at the slow corner

**Seen.** After the clock tree fix, the 16 ns slow run at 2.2 GHz (every node saved) still showed
the carry e firing once in sixteen counts, the timer skipping (11 -> 14, 15 -> 28) and the
time-out never firing. At each miss the flop's d settled 20..40 ps after the clock rose (e.g.
timer bit 1: d fell at 5.83 ns, n1 reached only 0.85 V when the clock rose at 5.95 ns).

**Cause.** Paths of a flop, a loaded 0.5 um complement inverter, a pass gate and then a kit gate
(nor2, nand2, nor3) took 400..500 ps at slow against a 455 ps period; the timer's load signal
came through the retimer's late output and a gate; the time-out compare ended in a three-input
nor whose inputs changed every cycle.

**Fix.** Every one-cycle path is now one flop output, a complement inverter (1 um) and at most two
pass gates: the carry e = (b0 ? 0 : b1); the timer loads L = 39 - F (static) from a registered
load pulse ld and counts to 31, so the match is (tm4..tm2 = 111 ? et : 0), whose upper part has
three periods to settle; CKT's and done's next states are pass-gate chains. The typical run
(build/counter/runall4.out) times out at 16 and releases at 17 with these paths. At slow, 2.2 GHz
the timer has not been checked since: the full bench stops at its count check first (note:
cnt_r one count low at the slow corner), so this fix is shown at typical only.
