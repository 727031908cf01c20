# Counter: timer loaded one edge late at slow, 2.2 GHz

**Seen.** The count right at slow, 2.2 GHz, FCW 40 (count_err_max 0, cnt_r words
[9, 31, 53, 11, 33]), the counter bench then stopped on the time-out: codes [17, 17] for 16,
release after 18 CKC edges for 17 (`signoff sim signoff/skaqpll.toml counter --corner slow
--samples 0`, build/counter/so_slow). tt 2.0 GHz and fast 3.0 GHz gave 16 and 17. The timer had
not been run at slow, 2.2 GHz before (failure note: setup failures of the carry and timer paths
at the slow corner, whose fix was shown at typical only).

**Cause.** A 14 ns run of the same deck with the timer's nets saved (build/counter/dbg_slow),
times from the clk edge E that CKR follows: ckrn falls at E + 129 ps, start (kit nor2_1, loaded
by startn and five pass-gate selects, about 25 fF) rises at E + 324 ps, startn falls at
E + 447 ps, against the next clk edge at E + 455 ps. The timer's flops took the shifted state
at E + 455 and the load at the edge after, so every count of the timer came one edge late.

**Fix.** First tried: the nor driving only an inverter (startn, 1.5/3 um), which drove the load
selects' complement side and a second inverter for their other side, with ckrn moved to the
nor's B pin (the p device next to the output). The same 14 ns run then loaded at the right edge,
but the timer's inputs settled 12 ps before it (start at E + 251 ps, its complements at 350 and
404 ps): no margin for mismatch. Kept: the timer loads at the second edge after CKR from ld,
start registered on clk (a glitch-free flop), so its selects are a flop output and an inverter a
whole period ahead of the edge; the load value is one step of the register on, L' = (not L1, L0,
L1, L2, L3), so the window, the time-out at F - 4 and the release at F - 3 stay where they were
(tests/test_counter_states.py steps the register from the netlist's load value for F = 16..20).
The nor now drives two gates; ckrn stays on its B pin (the same pin capacitance, so the CKR
buffers' load that the residue block copies is unchanged in value). The rerun of the counter
bench at slow, 2.2 GHz (`signoff sim signoff/skaqpll.toml counter --corner slow --samples 0`,
build/counter/so_slow) gave timeout_count 16, release_count 17, release_margin_ns 1.47, with
count_err_max 0.
