# ta: the tracking clamp's first cut needed 10..23 mV of crossed input to trip

## Seen
First cut of the comparator's new out stage (failure note "ta: the comparator fires on its
release at fast transistors and 125 C", its fix): the clamp follower's gate on outb, a fixed
sink of 8 units (10 uA) on out, the 30 uA reset sink, the preamp's 8 kohm loads kept, and the
pedestal cancelled in full. Residue and TA bench (benches/ta_pedestal.py, outside signoff,
schematic), 1600 MHz, trim 8, fast and hot at low supply, in its own copy of the tree:

    SIGNOFF_TEMP=125 SIGNOFF_VDD=1.14 SIGNOFF_VCC=2.375 python3 benches/ta_pedestal.py --corner fast

crossing gain 1.39, t_x 2.16..2.42 ns for rs = 0..165 ps past the seam (the bench exited 0:
its check asks a gain over 1). The comparator alone at DC (v(C_A) = vdd - 50 mV, v(C_B)
swept, the feedback PMOS left out) tripped only at 9 mV (tt), 23 mV (slow), 8 mV (fast) of
crossed input and not within 30 mV at 125 C with fast devices (both crossings); out rested
under the read-out threshold at every corner, as meant.

## Cause
The comparator's transconductance into out is only ~1 mS (preamp gain x second pair), and it
must source the fixed sink's current before out leaves the clamp: 10 uA asked for ~10 mV, a
quarter of a ns of the 50 mV/ns ramp. At 125 C with fast devices the preamp had no gain at all
(0.24: its loads' 0.5 V drop put the input pair in triode), so nothing overcame the sink.

## Fix
Preamp loads 5 kohm (gain 1.8..3.2 at every corner), fixed sink 2 units (2.5 uA): cmp trips
at 0.5..5 mV of crossed input at tt, slow, fast and the two hot crossings, with outb still
0.16 V or more above the cmp gate's threshold at 2 mV "not crossed". Runs: the same DC deck,
and the residue and TA bench at the corners (failure note "ta: the comparator fires on its
release at fast transistors and 125 C", its fix).
