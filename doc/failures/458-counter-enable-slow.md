# Counter: the count's enable too slow at slow, 2.2 GHz

**Seen.** First run of the count with every bit on clkd (failure note: a redundant state bit ran
the count backwards; the ripple level moved into the freeze) at slow, 2.2 GHz, FCW 40
(`signoff sim signoff/skaqpll.toml counter --corner slow --samples 0`): cnt_r words
[9, 11, 10, 11, 10], count_err_max 23; the time-out codes read 0. The same netlist counted right
at tt, 2.0 GHz (count_err_max 0, 258 s) and at fast, 3.0 GHz (count_err_max 0, 376 s). A 12 ns
run of the same deck with the count's inner nets saved showed the Johnson pair g0, b1 walking
right and g1..g5 stuck after the first steps: the upper bits never took their step.

**Cause.** Each upper bit's d came through three pass gates in series, d = g0 ? g : y,
y = b1 ? x : g, x = p ? g : not g (and one more for g3..g5), the last switched by g0's fall.
At slow g0 falls about 200 ps after clkd and d2 then fell slowly as its charge shared into the
chain: it crossed vdd/2 330 ps after clkd and was still at 0.23 V at the next edge (455 ps), so
stage 1 of the flop had charged n1 only to 0.53 V when the clock rose, and the flop held.

**Fix.** y is formed on the complements (y_n = b1 ? x_n : not g) and inverted by a 1/2 um
inverter, so the last pass gate, the only one g0 switches, is driven by an inverter or the flop
output (blocks/counter.sp, upper bits; 8 devices more). The rerun of the same command counted
right: cnt_r words [9, 31, 53, 11, 33], steps 22 every cycle, count_err_max 0; it then stopped on
the timer (failure note: timer loaded one edge late at slow, 2.2 GHz).
