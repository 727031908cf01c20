# ta: the smallest residues reach the TA as runts and read the floor code

## Seen
TA behind the residue block at tt, trim 8, ckr 260..600 ps after ref (development run,
schematic): for the two earliest ckr the residue's tin peaked at 0.56 V and 0.81 V, v(C_A) did
not move and cmp fired at the floor (~540 ps after ckr); from the third step on the TA followed,
with a gain of 13 to 8 over the next four steps before settling at ~7.5.

## Cause
When ckr follows REFd closely the residue's NOR output starts to fall before it has risen: a runt
that the TA's input stage (threshold ~0.45 V) sees late or not at all. The TA's own dead zone for
sharp pulses is ~20 ps.

## Seen on the counter
tdc bench, tt, 2.0 GHz, trim 16, 16-cycle sweeps (bias, counter, residue, ta, schematic). With
the clamp bias of note "ta: the comparator slews 0.7 ns on the 50 mV/ns crossing ramp"'s first fix, the three smallest residues (of 16) read a floor code
(crossing ~1.0 ns after the CKC edge; codes 12 12 11 10 10 9 9 8 8 7 6 6 3 3 3 13, peak INL
1.56 LSB). With the present TA the floor is gone but the crossing moves only 0.17, 0.03 and
0.04 ns over the three smallest residues against 0.26..0.31 ns elsewhere (codes 14 13 12 12 11
11 10 10 9 8 8 7 7 7 7 14, peak INL 0.40 LSB at this sweep's resolution of ~0.25 LSB).

## Fix
Open. The input stage was made lighter (NMOS 1 um, PMOS 0.5 um), which widened the residue's
pulses by ~14 ps but did not remove the runts. Whether they fall inside one counter period
depends on the pedestal p at r = 0: on the counter they do (3 of 16 residues). A latch in the TA
(set by tin past 0.35 V, cleared by ckr 80 ps late, so the on switch always gets a clean pulse)
was tried in the same development set-up: two more residues responded, but the window still grew
faster than the residue for the next four, since a runt crosses 0.35 V late, and it cost G x 80 ps
of time-out margin; it was not kept. A larger p, or a faster pull-up of tin in the residue block,
is the fix; its cost is 8 p of the DR1 budget.
