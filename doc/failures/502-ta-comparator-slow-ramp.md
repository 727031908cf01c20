# ta: the comparator slews 0.7 ns on the 50 mV/ns crossing ramp

## Seen
TA at tt, trim 8 (TA alone, sharp tin pulses 20..300 ps, schematic), folded-cascode comparator:
cmp rose 700 ps after the crossing, the same for every residue; the DR1 budget
(8 p + t_cmp + 2 Tc <= 2 ns at slow) leaves about 0.43 ns at 1.6 GHz. A preamp in front alone
gave 640 ps.

## Cause
The ramp at the crossing is I_B/C_B = 50 mV/ns, so the output current grows as gm s t and out
(about 15 fF) needs sqrt(2 C dV / (gm s)) to move the dV from its low rail (~0.1 V) to the
read-out threshold (~0.55 V). A first clamp biased from a 0.72 V divider conducted right where the
gain was needed and made it worse.

## Fix
Preamp gain raised to ~4 (8 kohm rppd loads), smaller cascodes and mirror at out, out clamped at
~0.47 V by an NMOS follower from its own bias (vc ~0.96 V), a small PMOS feedback from outb, and
out held low until I_B starts. Run: same bench, 430 ps from the crossing to cmp, constant to
10 ps over the range.

## Seen again (slow)
TA behind the residue block at slow (ss, 1.14 V, 125 C), trim 8: the clamp held out at 0.51 V,
above the read-out inverter's threshold there, and cmp fired as soon as I_B started (codes at
the floor for most residues). Fix: the clamp's bias diode widened (W 0.5 to 0.8 um), out now
clamps at 0.29 V (tt), 0.39 V (slow), 0.23 V (fast). Runs (same set-up, trim 8): crossing to
cmp 600 ps tt, 540 ps slow, 500 ps fast. The delay is over the DR1 budget: open.
