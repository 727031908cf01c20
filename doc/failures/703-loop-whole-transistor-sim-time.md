# The whole transistor loop would take hours a corner

**Seen.** Loop bench at tt, first whole-transistor try with the first counter (1248 devices):
after 6 minutes the run had reached 1.8 ns. The counter bench alone took 378 s for 50 ns. A
ring of 202 PSP inverter devices ran 10 ns in 12 s: 6374 Newton iterations, 10.4 s of device
loading, about 8 us an evaluation of one PSP device.

**Cause.** The deck holds about 1700 MOS devices (counter, TA, the 31 kit buffers after the
logic's bridges, bias, dac, band switches, c2c); every device is evaluated at every iteration,
and the 4 GHz ring keeps the time step near 3 ps. 0.7 us of loop is some 230 000 time points:
hours, against the specification's 30 minutes a corner.

**Fix.** The specification's two-run form (benches/loop.py): a settling run with the
oscillator, DAC and dividers (div, c2c, and the counter with its residue former) behavioural
and fitted at the corner, the TA and bias on transistors, 0.6 us in 24 to 26 minutes at tt
(settling run of the loop bench, lock_err_ps 19.3 ps); and a ten-cycle run on transistors
alone, side by side with it. The counter was redrawn with half the devices (failure note "Counter: too slow to simulate in the TDC and loop benches").
