# ta: the comparator's third start (tracking clamp, fold sources kept saturated)

## Seen
The block as committed before this change (three quarters of the pedestal cancelled, the
comparator with its clamp on a fixed bias and out held at vss until I_B starts), residue and TA
bench (benches/ta_pedestal.py, outside signoff, schematic), 1600 MHz, trim 8, in its own copy of
the tree (`python3 benches/ta_pedestal.py --corner slow`, 195 s): the bench failed, "crossing gain
0.916: the TA does not stretch the residue". t_x was 645..710 ps for every residue from the seam
to 105 ps past it (the comparator's start, as failure note "ta: with the pedestal cancelled in
full the comparator fired on its release" found at half cancellation), and the model bench's
transistor TDC at slow read the same floor (residues -0.097..0.085 Tc all code 3 at 1.18..1.20
ns; failure note "model: dj at slow rose to 82.5 ps on the TA with three quarters of the
pedestal cancelled"). At the two hot crossings this comparator fires on its release (failure
note "ta: the comparator fires on its release at fast transistors and 125 C"). The start that
mends that (attempt 1, that note's fix) lengthened the comparator's delay at slow by about 1 ns,
and a bias change (attempt 2, the cascodes' diode 0.5/0.52 um) took only 0.14..0.20 ns off it.

## Cause
The TA alone (a copy of the model bench's former TA-alone deck: TIN, PED 100 ps, CKR and pre from
sources through two kit inverters, trim 8, residues -40..560 ps; the crossing read where v(vb)
falls under v(va), t_cmp = cmp's rise after it; outside signoff, schematic), with 0 V sources in
series with the out node's devices and the second pair, at slow:
- With attempt 1's start t_cmp was 813 ps at every residue. The cascodes' gate vcp (0.45 V)
  left f1, f2 at 1.00..1.04 V, 0.10..0.14 V under vdd (1.14 V), so the fold sources XPF1, XPF2
  ran in triode: of the 19 uA by which the second pair's currents moved between 0.1 and 0.7 ns
  after the crossing, 5 to 7 uA reached out; the rest went into the fold sources' change of
  current as f1, f2 moved.
- out then rose at 0.2..0.3 V/ns over ~0.1 V (from its rest, where outb = out + Vgs(XNCL), to
  where outb passes the cmp gate's threshold), and the cmp gate (nor2_2) took 150..160 ps more.
- The former comparator's t_cmp in the same deck was -362 ps (it fired before the crossing) at
  residues up to 40 ps, rising to +352 ps at 200 ps and +516 ps at 560 ps: its clamp sits near
  the read-out threshold at slow, which makes it early at small inputs and no line at all near
  the seam.

## Fix
The comparator of failure note "ta: the comparator fires on its release at fast transistors and
125 C" (attempt 1: clamp follower XNCL gated by outb, fixed sink, reset sink through a switch on
bonb, feedback PMOS gated from cmp, preamp loads 5 kohm), with:
- the cascodes' diode XPCD W 0.5 um, L 0.52 um (vcp ~0.1 V at slow; f1, f2 ~0.3 V under vdd,
  the fold sources saturated): t_cmp 608..616 ps at slow;
- the fixed sink one unit (1.25 uA), not two: 581..591 ps;
- XNCL W 1 um, not 2 (its gate-source capacitance sits between out and outb, which move
  opposite ways): 567..575 ps.
Device count: XNR, XPVC, XNV1 and XCVC removed; XMK, XMKS, XMRTW, XMRT, XMRTS and XIFB added (+2).

Tried in the same deck and not kept: the second tail and the fold sources 150 and 180 uA (slow
436..454 ps, but at the fast, hot, low-supply crossing the smallest residues fired up to 180 ps
earlier than the largest), 120 and 150 uA (slow 496..513 ps, the same crossing 203..305 ps),
200 and 240 uA (fired on its release at slow); the reset sink 8 units (out still near the
read-out threshold at the next CKR at slow); the read-out inverter at half size (+67 ps); XNCL
W 4 um (+32 ps); the second pair W 10 um (+20 ps); the cmp gate nor2_1 (+38 ps). About 40 runs
of 30..60 s.

t_cmp of the block in the TA-alone deck, over residues 0..560 ps (the former comparator in the
same deck beside it):

| | slow | tt | fast | fast, hot, low supply | fast MOS, slow passives, hot |
|---|---|---|---|---|---|
| this block | 567..575 ps | 521..531 ps | not run (445..468 ps with two sink units and XNCL 2 um, or with an 8-unit reset sink) | 323..361 ps | 403..422 ps |
| former comparator | -362..+516 ps | 716..720 ps | 675..678 ps | fires on its release | fires on its release |

Residue and TA bench, 1600 MHz, trim 8, each run in its own copy of the tree, outside signoff,
schematic, 180..215 s each:

    python3 benches/ta_pedestal.py --corner slow|tt|fast
    SIGNOFF_TEMP=125 SIGNOFF_VDD=1.14 SIGNOFF_VCC=2.375 python3 benches/ta_pedestal.py --corner fast
    SIGNOFF_TEMP=125 SIGNOFF_VDD=1.26 SIGNOFF_VCC=2.625 SIGNOFF_RES=wcs SIGNOFF_CAP=wcs \
        python3 benches/ta_pedestal.py --corner fast

| figure | slow | tt | fast | fast, hot, low supply | fast MOS, slow passives, hot | tt, former comparator | slow, former comparator |
|---|---|---|---|---|---|---|---|
| gain (rs 30..150 ps) | 7.51 | 8.70 | 8.21 | 8.30 | 8.45 | 7.98 | 0.92, failed |
| t0_ps | 332 | 301 | 299 | -15 | 116 | 540 | |
| a_slope_mv_per_ps | 0.272 | 0.364 | 0.391 | 0.289 | 0.191 | 0.307 | 0.249 |
| pedestal_ps, ped_ps | 113.8, 128.5 | 77.0, 91.6 | 59.2, 69.8 | 98.6, 91.1 | 110.8, 80.6 | 77.0, 91.6 | 113.8, 128.5 |
| t_x off the TA's own line for rs = 0, 15, 30, 45, 60, 75 ps | 101, 203, 67, -5, -38, -47 | 132, 54, -5, -19, -7, 28 | 6, -11, -15, -3, 14, 6 | -28, 149, 70, 21, -12, -42 | 24, 81, 19, -11, -19, 2 | 153, 77, 22, -3, -15, -15 | no line |
| t_x of the top residues (rs 580..610 ps) | 4861..5071 | 4869..5097 | 4776..5006 | 4443..4671 | 4625..4854 | 4858..5075 | 4457..4655 |

"The TA's own line" is t_x against the drop of v(C_A) in the same cycle, fitted over rs 30..150
ps, as in failure note "ta: with the pedestal cancelled in full the comparator fired on its
release". No cycle fired on its release at either hot crossing: the top residues, 130..200 mV
"not crossed" at CKR, fire 4.4..4.9 ns after CKR, on the line's slope. The smallest residues
at slow and tt fall above the line by 54..203 ps, with the former comparator at tt by the same
amount: PED is 14..15 ps wider than TIN's pedestal there, so three quarters of PED's step
cancels the whole of the smallest residues' step, they cross at the start of I_B and read the
comparator's delay from it. That is the cancellation's share, not the comparator's (no
comparator that does not fire early can put a crossing before I_B starts); at fast, where PED
is 10 ps wider, the line holds to the seam within 15 ps.

The new preamp's input pair runs in saturation, so it loads C_A and C_B less (the drop of v(C_A)
per ps of residue 9 % higher at slow, 19 % at tt): the TA's gain at a given trim rises, and the
logic's rule trims lower. At equal drop of v(C_A) the top residues cross 69 ps later at slow and
168 ps earlier at tt than with the former comparator (interpolated on each run's top cycles).

Model bench at slow on this block (`signoff sim signoff/skaqpll.toml model --corner slow`, 218 s
wall), against the same bench on the former comparator (167 s): gain16 9.38 (9.06), ta_offset_ps
933 (626), the TDC fit at trim 10 (11), gain 8.02 (8.42), seam -0.119 Tc and CKR 501 ps (the
same); the residues -0.097, -0.050, -0.006, 0.041 and 0.085 Tc read codes 2, 3, 3, 3, 3 at 1.095,
1.165, 1.242, 1.345 and 1.706 ns (all code 3 at 1.18..1.20 ns before: the floor is gone); the top
row, 0.858 Tc, at 5.704 ns (5.364 ns at trim 11): 0.34 ns later at the trim the crossing gain
predicts, about 0.2 ns of it at the top rows' equal slope (5.13 and 4.98 ns a period). The
top code's margin to the time-out at FCW 32, (FCW/2 - 4) - t(s + 1)/Tc - 1.5 on these rows
extrapolated to s + 1 = 0.881 Tc, is about 1.2 counts (1.7 before). Rows: dj_tie_pp_ps 30.3 ps
(82.5), rj_rms_ps 6.48 ps (6.18), coldstart_us 7.82 us (8.60), drift_lock_held 0 (0, the DAC
span at slow, failure note "model: LOCK does not hold the drift between temperature and supply
ends at slow"), trims 8..12 at the
nine channels, cal_fail 0 (1 before, at FCW 38).

Not kept: the pedestal cancelled in full with this comparator (the replica 86 + 4n units, its
switch pair W 16 um, the ped input stage NMOS 4 um, PMOS 2 um and a kit inv_8), the same bench
at slow and tt: slow gain 2.61, t_x 504..672 ps for rs 0..120 ps (a floor), off the line by 146,
222, 121, 56 ps at rs 0..45 ps; tt gain 8.54, off by 299, 197, 88, 22 ps at rs 0..45 ps, t_x
436..587 ps for rs 0..75 ps. The top residues cross 186 ps earlier at tt (4565..4908 ps) and 275
ps earlier at slow (4586..4791 ps), but a floor of 75 ps of residue at tt and 120 ps at slow
(one to two codes) is not kept. Cancelling in full needs PED's step matched to TIN's (the
residue block's copy, R4), as the note on full cancellation says.

Still open: at slow the top code comes 0.2..0.34 ns later than with the former comparator (its
early firing at slow made its top code early too), which R18's budget has to carry; the tdc
bench (margin at 1600 and 1650 MHz) was not run on this block here.
