# ta: the comparator fires on its release at fast transistors and 125 C

## Seen
Residue and TA bench (benches/ta_pedestal.py, outside signoff, schematic), 1600 MHz, trim 8,
half the pedestal's step cancelled, at commit 75c64a7, each crossing in its own copy of the
tree:

    SIGNOFF_TEMP=125 SIGNOFF_VDD=1.14 SIGNOFF_VCC=2.375 python3 benches/ta_pedestal.py --corner fast
    SIGNOFF_TEMP=125 SIGNOFF_VDD=1.26 SIGNOFF_VCC=2.625 SIGNOFF_RES=wcs SIGNOFF_CAP=wcs \
        python3 benches/ta_pedestal.py --corner fast

(fast and hot at low supply; fast transistors against slow passives, hot). In both, cmp rises
a fixed time after CKR whatever the residue: t_x 215.5..216.3 ps for rs = 0..165 ps (first
crossing), 262.3..264.0 ps (second); crossing gain 0.006 and 0.005 (7.60 at the fast corner,
failure note "residue and ta: the R4 run misses TIN's edges, the pedestal's spread and the 2 % line"); peak error of the drop of v(C_A) off its line 40 % and 55 %. The
cycles before the seam, with v(C_B) 190..204 mV above v(C_A) at CKR, fire too (t_x 304, 375,
438 ps, first crossing). The bench printed its figures and exited 0: nothing in it failed on a
gain of zero (it now exits non-zero on a crossing gain of 1 or less, after its figures).

A 45 ns copy of the first crossing's deck that also writes the comparator's nodes
(build/crossings/x2/diag_ta) shows, in a cycle before the seam (v(C_B) - v(C_A) = 200..270 mV,
the preamp's p1 - p2 = 80..260 mV, both of the "not crossed" sign): out sits at 0.36..0.37 V
while the reset device is on, rises to 0.47..0.49 V within 100 ps of CKR as the
reset lets go, the read-out inverter's outb passes mid-swing at ~200 ps with out at 0.48 V, and
the feedback PMOS then pulls out to 0.82 V by 1 ns: cmp high. The clamp's gate vc is at
0.93..0.94 V. Past the seam (input 5..30 mV) out passes the same level sooner and cmp rises at
216 ps. The same copy at the second crossing (build/crossings/x4/diag_ta): out 0.33 V with the
reset on, 0.48 V at 100 ps, outb through mid-swing at 250..300 ps with out at 0.53..0.54 V,
cmp high by 400 ps with v(C_B) 190 mV above v(C_A). The bias block alone (a copy of its bench
with this crossing's models, temperature and supplies) gives 71.0 uA at each output, 42 % over
its 50 uA; at the second crossing 55.2 uA.

## Cause
The same start as failure note "ta: with the pedestal cancelled in full the comparator fired on its release" (there at the slow corner), here from the other side: with
fast MOS at 125 C the clamp follower (XNCL) lets out rise to 0.47..0.54 V on the release, at or
above the read-out inverter's threshold (skewed low: ~0.55 V at typical by the block's header,
~0.48 V and ~0.53 V here, read where outb passes mid-swing), and out already sits at
0.33..0.37 V while the reset device is on. Once outb starts to fall the feedback PMOS latches
out high, so cmp fires on the release in every cycle and the TA gives no time gain. The 42 %
more bias current at the first crossing likely raises vc (a diode fed from the fold-source
mirror: 0.93 V there, 0.90 V at the second crossing) and with it the clamp.

## Fix
Not made: a mend is a design change for later, and no block was changed here. The clamp must
sit under the read-out threshold by a margin at every corner and crossing, fast and hot
included: a clamp level that tracks the read-out inverter's threshold (vc from a diode of the
read-out inverter's NMOS type and size ratio) rather than a fixed follower, a reset device that
overcomes the clamp's current, and a bias current that spreads less at the crossings. Note "ta: with the pedestal cancelled in full the comparator fired on its release"'s
open item at slow is the other side of the same margin. The residue and TA bench would also
need a check that fails on a gain near zero, so a comparator that fires on its release cannot
pass as a figure.
