# dco: the PTAT reference stayed off after the supply ramp

**Seen.** First cut of the PTAT reference (Q1, Q2 at Nx = 8, R, PMOS mirror 22u/1.6u at 10 uA a
leg) with a start-up whose pull-down sensed the series diodes' voltage (2 V_BE). The dco
bench's start-up run (band 0, code 0, supplies ramped in 0.5 ns) at tt, slow and fast: "only
7 (2, 3) rising crossings: the ring did not oscillate". The run's node voltages at tt: the
start-up gate su at 6 mV from 1 ns on, the voltage on R falling from 18 mV to 5 mV (the core
heading for zero current), the diodes' node at 1.1 V. With the pull-down sensing the tail
diode instead, the dco's core came up at 4 ns, but the dac's copy (sensing its 200-unit DAC
diode) only at 9 ns, and the ring's amplitude at slow had not settled by 10 ns ("only 5
settled crossings, 6 needed").

**Cause.** Two diodes in series show 1.1 V even at nanoamperes, so a V_BE sense reads "on"
while the core is stuck; and the first PMOS mirror (12 units of 22u/1.6u) put about 1 pF on
the gate line, which 10 uA charges in ~100 ns. In the dac, the sense device on the 200-gate
DAC diode line loaded the start-up node with ~50 fF against a ~10 uA pull-up.

**Fix.** The start-up senses current: its pull-down is a mirror of the tail diode, ~100 uA at
full current against a ~10 uA pull-up, so it lets go only once the core carries about a tenth
of its current; a cap_cmim from vcc lifts the start-up node with the supply ramp. The core runs
at 51 uA with 10u/0.5u PMOS (gate line ~50 fF). The dac senses a leg of its own with the dco's
4-unit diode, so both start-ups are the same circuit. Run (explore deck, the bench's start-up
run, build/dco/x): start-up 2.4 / 3.4 / 1.7 ns at tt / slow / fast, every point settled.
