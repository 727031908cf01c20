# ta: a mirror-loaded NMOS comparator has no gain at inputs near vdd

## Seen
First TA at tt, trim 8, tin pulses 63..806 ps (TA alone with real-edged stand-ins, schematic):
cmp rose 1.2 ns after v(C_B) crossed v(C_A), the comparator's output moved only 50 mV for a
50 mV input, and the gain read 3.3 to 5.7 across the range instead of 8.

## Cause
C_A and C_B are precharged to vdd and cross between 0.75 and 1.2 V. With the inputs that high
the pair's tail sits near 0.6 V, while a PMOS-mirror load holds the pair's drains at vdd less one
Vsg (~0.6 V): the pair runs in triode and the stage has a gain of about one.

## Fix
The pair's drains fold into PMOS cascodes held ~0.2 V under vdd (folded cascode, NMOS mirror at
the bottom), behind a resistor-loaded preamp. Run: same bench, the crossing-to-cmp delay is
constant over the range and the gain reads 8.2 at trim 8.
