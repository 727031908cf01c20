# Counter: wiring slips in the netlist (stuck count, wrong timer)

**Seen.** First typical run: the count stayed at 0 and the time-out never fired. Later, at slow,
the timer took random values and then the count's bit b4 never toggled.

**Cause.** Four slips: the counter_inv instances take (input, output) while the kit cells take
(output, input), and two instances were written in the kit's order (b0's next state and the
timer's upper-match inverter), so one drove its own input; the load pulse was named st1, the
name of cnt_t sample bit 1; the timer's toggle values were named x3 and x4, the names of the
count's.

**Fix.** The two instances turned round, the nets renamed (ld, xt3, xt4, qt4); a short check
that every net has exactly one driver came back empty, and the 16 ns slow run counted 1..34.
