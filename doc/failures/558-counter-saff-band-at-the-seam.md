# counter: the sense-amplifier REF retimer still takes a late REF for ~60 ps, and CKR drifts

## Seen
Attempts 1 and 2 ran in a deck of the retimer alone (hand-run, not kept: the residue and TA
bench's CKC and REF sources and the counter's clock tree, REF path, flop, XKB1 and XKB3 with
30 fF on ckr; REF walked 3, 5 or 25 ps a cycle, period 4 Tc, 1600 MHz), tt unless named. "Late"
is CKR's delay after its CKC edge (port to port) less the same delay with REF a period ahead.

1. Sense amplifier (tail 2 um, pair 1 um, latch nand gates with the sense node on the upper n
   device) on the former retimer branch (four stages from CKC), db = refd: CKR 567, 535, 516,
   503, 494, 490, 488, 486, 484 ps after its edge at 0..24 ps past the seam against 458 ps far
   from it: still 26 ps late 24 ps past the seam. With db straight from refd, db fell a stage
   before d rose and both inputs were low: the flop waited for d. A variant with clock-only
   pull-downs (2 um on x1, x2) beside the pair never set at all (rn fell first whatever d: the
   latch's upper n device loads the sense node by the state the latch holds).
2. Tail 4 um, pair 3 um, cross-coupled n 2 um, latch with the sense nodes on the lower n device,
   db through an always-on transmission gate (d rises as db falls), clocked from ck2: 469, 442,
   427, 417, 410, 405, 402, 399, 397, 395 ps at 0..27 ps past the seam, 382 ps far: late by more
   than 5 ps for ~45 ps. At the seam d rose 60 ps after the flop's clock and was still taken
   (sn fell 63 ps after d). Tried alongside, all worse: the pair's tail cut one inverter after
   the clock with clock-only pull-downs to regenerate (far 404..425 ps, 33..36 ps late 25 ps
   past the seam); inputs held by transmission gates that close on the clock (far 441 ps, late
   from 86 ps down to 5 ps over 55 ps); clock-only pull-downs of 1 um beside the pair (late
   76 ps down to 10 ps over 45 ps).
3. The flop as kept (attempt 2's sizes, latch 2 um, clocked by its own two inverters from the
   CKC port), in the residue and TA bench, seam walk, 1600 MHz, trim 8:

       python3 benches/ta_pedestal.py --corner tt|slow|fast --walk seam --seam-ps S

   CKR's delay after its CKC edge against rs (the residue past the seam):
   - tt (branch 1 um, 1 um; S = -5, the seam came at +13.3 ps, so the walk read only five
     cycles past it in 3 ps steps): 435.7, 402.7, 385.7, 374.6, 366.8 ps at rs = 0..12 ps,
     344.9 at 33 ps, 332.5, 331.9, 331.7 at 63..123 ps: ckr_delay_ps 331.9, late_seam_ps 104,
     13 ps late at 33 ps past the seam: band_ps between 33 and 63;
   - fast (branch 0.5 um, 1 um, as kept; S = 8): seam -2.0 ps; 339.4, 301.5, 286.1, 277.2,
     271.2, 267.2, 264.8, 262.5, 260.4, 258.1, 256.1, 254.3, 253.0 ps at rs = 0..36 ps, 249.9
     far: ckr_delay_ps 249.9, late_seam_ps 89, band_ps 33;
   - slow (as kept; S = 6): seam 1.2 ps; 619.8, 584.3, 566.1, 553.7, 544.3, 536.9, 531.0,
     526.1, 522.3, 519.4, 516.9 ps at rs = 0..30 ps, 505.7 at 45 ps, 491.6 at 75 ps, 489.9 far:
     ckr_delay_ps 489.9, late_seam_ps 130, band_ps 75 (CKR still 16 ps late at 45 ps past the
     seam); the first ~30 ps past the seam crossed at the comparator's start (t_x 939..946 ps),
     x_seam_ps 1767, gain 12.9 read through the band. (A first slow walk with S = -30 missed
     the seam: every fine cycle came before it.)
   With the single-phase clock flop the same window was ~75 ps at tt (CKR following REF at
   0.2 ps a ps); here the crossing at the seam still sat 636..1767 ps off the line (x_seam_ps)
   and C_A's drop 58..79 % off its line over 0..150 ps (a_lin_pct), both from the seam's late
   cycles.

## Cause
The sense amplifier integrates its input for about two stage delays after its clock (its sense
nodes cross half the supply ~60 ps after the clock at tt), and a d that comes in that time still
wins; the closer d comes to that limit, the longer the contest. Past it, d still rising while the
pair conducts sets how fast the winning side falls, so CKR moves 0.3..0.5 ps a ps for a further
~30 ps. Halving the distance to the seam adds a near-constant ~13 ps: the late part follows d's
arrival, not a regenerative time constant of a few ps, so more regeneration alone (attempt 2's
variants) did not narrow it.

## Fix
Open: R11's band (<= 15 ps) is met at no corner (33..63 ps at tt, 75 at slow, 33 at fast).
Attempt 3 is the best of the three, its band narrower than the single-phase clock flop's ~75 ps
window and its CKR following its clock past it, but it is not kept in blocks/counter.sp and
blocks/residue.sp: the tdc bench on it (an earlier cut of attempt 3, its first clock inverter
1 um; outside signoff, schematic, with the CMP retimer of 1.5 periods) still read a code that
falls at the seam at tt, 1600 MHz (residue 0.008 Tc, CKR 52 ps late, crossing at 2.311 ns;
0.054 Tc at 2.172 ns) and at slow (0.003 Tc, CKR 123 ps late, 2.856 ns; 0.048 Tc at
1.824 ns), and its top code cleared the time-out by -0.38 (tt) and -0.40 (slow) count, about
0.3 count less than the committed retimer's (1.22 and 1.51 on the same bench). The blocks keep
the single-phase clock flop and its copy; this attempt's netlist is described above. Not yet tried: a latch pair
(a transparent-low master that the clock cuts off from d, then the sense amplifier or a slave
latch), and a sense amplifier whose pair is driven from a squared d with edges of ~10 ps.
