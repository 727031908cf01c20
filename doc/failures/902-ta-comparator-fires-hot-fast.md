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

## Seen again: the comparator alone, at DC
The comparator of this block with v(C_A) and v(C_B) brought out and held by sources (v(C_A) =
vdd - 50 mV, v(C_B) swept 30 mV either side, I_B started, the feedback PMOS left out so that no
latch hides the transfer), at tt, slow, fast and the two crossings above: with a "not crossed"
input of 20..30 mV, out sat at 0.51 V (slow), 0.60 V (fast and hot at low supply) and 0.58 V
(fast transistors, slow passives, hot), above the read-out inverter's threshold (0.48, 0.45 and
0.49 V, that inverter's input tied to its output): cmp high whatever the input. The preamp's
gain was 3.1 (tt), 3.9 (fast), 1.0 (slow) and 0.24 at both hot crossings: its 8 kohm loads
dropped 0.4..0.5 V, p1 and p2 sat at 0.62..0.80 V while its tail sat at 0.57..0.71 V, and the
pair ran in triode with its drains 40..140 mV over its source.

## Cause (added)
Two parts. The clamp's level is a follower's Vgs under a bias diode's, neither tied to the
read-out inverter's threshold, so the clamp crossed the threshold with fast devices at 125 C.
And the preamp's load drop (8 kohm at 50..71 uA a side) left the input pair no headroom for an
input near vdd at 125 C, so the comparator lost its gain where the clamp lost its margin.

## Fix
- Out stage: the clamp follower XNCL (W 2 um) takes its gate from the read-out inverter's own
  output outb, so out rests where outb = out + Vgs(XNCL), a few tens of mV under that
  inverter's threshold whatever the corner; a fixed sink of 2 units (2.5 uA) keeps XNCL on at
  a balanced input. The bias of the old clamp (XPVC, XNV1, XCVC) is gone.
- Reset: a sink of 24 units (30 uA) through a switch on bonb replaces the switch to vss, so out
  is held on the same clamp until I_B starts and the release moves it by a few mV only.
- Feedback: the PMOS that latches out high takes its gate from cmp through a kit inverter, not
  from outb, so it is off until cmp has fired and cannot latch a release.
- Preamp loads 8 to 5 kohm (rppd w 1 um, l 29 to 18 um): gain 1.8..3.2 at every corner above.
The same DC runs (first cut of this fix in failure note "ta: the tracking clamp's first cut
needed 10..23 mV of crossed input to trip"): at 2 mV "not crossed" outb sits at 0.94 (tt), 0.85
(slow), 0.98 (fast), 0.74 and 0.80 V (the two hot crossings) against the cmp gate's threshold of
0.60, 0.57, 0.64, 0.57 and 0.63 V; cmp trips at 2.0, 0.5, 3.0, 2.5 and 5.0 mV crossed.

Residue and TA bench, 1600 MHz, trim 8, half the pedestal's step cancelled, each run in its own
copy of the tree (build/before/ at commit 50a50e0, build/after/ with this fix):

    python3 benches/ta_pedestal.py --corner tt|slow|fast
    SIGNOFF_TEMP=125 SIGNOFF_VDD=1.14 SIGNOFF_VCC=2.375 python3 benches/ta_pedestal.py --corner fast
    SIGNOFF_TEMP=125 SIGNOFF_VDD=1.26 SIGNOFF_VCC=2.625 SIGNOFF_RES=wcs SIGNOFF_CAP=wcs \
        python3 benches/ta_pedestal.py --corner fast

| figure | tt before | tt after | slow before | slow after | fast before | fast after | hot, low supply, before | after | fast MOS, slow passives, hot, before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | 7.82 | 8.19 | 1.28 | 6.77 | 7.59 | 8.01 | -0.006 | 6.74 | 0.005 | 7.19 |
| t0_ps | 802 | 827 | 569 | 1077 | 745 | 682 | 217 | 647 | 262 | 720 |
| x_seam_ps | 45.5 | 28.1 | 61.2 | 178.4 | 126.9 | 148.1 | -1.1 | 517.1 | 0.8 | 703.2 |
| t_x off the TA's own line at the seam, largest over rs 0..45 ps (ps) | 13 | 17 | 60 | 6 | 17 | 9 | no line | 13 | no line | 16 |
| a_lin_pct | 4.47 | 4.75 | 14.3 | 14.4 | 7.48 | 7.77 | 40.1 | 39.9 | 54.6 | 53.8 |
| pedestal_ps | 77.0 | 77.0 | 113.8 | 113.8 | 59.2 | 59.2 | 98.6 | 98.6 | 110.8 | 110.8 |
| dv_ckr_mv | 2.24 | 1.66 | 2.43 | 1.86 | 2.95 | 2.37 | 4.60 | 2.27 | -5.33 | -8.68 |
| flat zone past the seam | none | none | 0..120 ps (t_x 605..718 ps) | none | none | none | all (t_x 216 ps) | none | all (t_x 263 ps) | none |
| seconds | 366 | 353 | 352 | 388 | 348 | 383 | 317 | 422 | 362 | 351 |

"The TA's own line" is t_x against the drop of v(C_A) in the same cycle, fitted over rs 30..150
ps: it takes the residue block's share (TIN's growth in the retimer's window, a_lin_pct) out
of the crossing, so what is left is the comparator's. The rows x_seam_ps and t0_ps are against
the line in rs and carry TIN's share: at both hot crossings the cycle at rs = 0 has a TIN 20..30
ps wider than the next (pedestal_ps), a residue matter (failure note "residue and ta: the R4 run
misses TIN's edges, the pedestal's spread and the 2 % line"). The bench now exits 0 at both hot
crossings. The gain at trim 8 rose 3..5 % at tt and fast: the input pair no longer runs in
triode at an input near vdd, so its gate loads C_A and C_B less (the drop of v(C_A) per ps of
residue rose from 0.31 to 0.36 mV at tt). The TA's average vdd current over a 5 ns cycle (the
TA alone with its 50 uA bias, one crossing) went from 619 to 581 uA at tt, 646 to 613 uA at
slow, 863 to 809 uA fast and hot at low supply: the old clamp's 20 uA bias is gone and the reset
sink's 30 uA flows only between pre and the start of I_B.
The slow and cold crossing's operating point fails in this bench (failure note "residue and TA
bench: the operating point fails at slow and cold"): not run.

Model bench at tt (`signoff sim signoff/skaqpll.toml model --corner tt`, 413 s wall, the TA's
part 45 s), on this fix: gain16 9.35 and ta_offset_ps 1762 (the TA alone at trim 16, half the
pedestal cancelled), against 8.93 and 1699 before it (the same bench at tt on the previous TA);
the model's rows at tt all met (dj_tie_pp_ps 28.5, rj_rms_ps 7.70, coldstart_us 7.43 against
32.6, 7.70 and 6.67 before). The gain at full trim is 5 % higher (the input pair's smaller load
on C_A, above), so the top code at trim 16 and 1.6 GHz comes ~0.33 ns later (G16 Tc +
ta_offset 7.61 ns against 7.28 ns): the time-out margin at full trim that the design review's
R3 asks for is shorter still; the logic's trim reads those codes as too much gain and steps down.

Loop bench at slow (`signoff sim signoff/skaqpll.toml loop --corner slow`, schematic, 57.5
minutes wall: fit 336 s, offset 563 s, settle 2545 s and the transistor run 2417 s side by
side), on this fix, against the same bench before it: lock_err_ps 43.9 (42.0; at most 150),
pull_in_mhz 2.09 (2.06; at least 2), tr_count_err_max 1 (1; at most 1), tr_correction_ok 1 (1;
at least 1), ref_spur_dbc -54.2 (-47.8; at most -35), power_mw 27.6 (26.2), step_err_pct 55.8
(127.4; at most 20, on the pending list); model_gain_trim 7.88, model_tx_ps 1926. Every row met
before is met.

## Not kept in the block as committed
The change above ran through CI's configuration once (a `.ci/run` stopped after the model bench
failed): with it the TA alone at trim 16 (the model bench's deck) crosses about 1 ns later at
slow, t_cmp 2973, 4044, 4996 and 5947 ps for residues of 80, 182, 282 and 382 ps (gain 9.81,
intercept 2.22 ns) against 1902, 3363, 4342 and 5255 ps before (10.97, 1.17 ns); at tt the
intercept is 1.76 ns (1.70 before) and at fast 1.28 ns. At slow the model's cold start at
FCW 33 then never locks: with the fixed part ~6 counts (Tc 0.61 ns) the top codes after trim
reach the time-out at floor(FCW/2) - 4 = 12 counts (the design review's R3), every such sample
is held, and the model bench stopped ("the run ends out of lock"), so rows dj, rj and
cold_start got no figure at slow. The same CI run's data with the former TA's fit (gain 10.97,
1.17 ns) locks every channel (dj 24.3 ps, cold start 9.32 us, rj 6.35 ps). The block was put
back to the former comparator; the new start stays a design to take up again together with a
shorter comparator delay at slow (the preamp's gain there and the read-out's level against
the clamp), so that the time-out budget holds.
Read again afterwards, with the comparator's nodes written (the TA alone at trim 16, the model
bench's deck, outside signoff): the former comparator's 1.17 ns intercept at slow is no delay a
comparator that does not fire on its release can match: its first cycle fired 191 ps before
v(C_B) crossed v(C_A), and its delay grew with the residue (278..408 ps), which lifted its
fitted gain to 10.97. In that deck the crossing itself lies at 1.46 ns at slow, because its PED
(80 ps, 40 ps edges) peaks at 0.78 V there and hardly passes the TA's ped input stage: the
replica takes 1.2 mV off v(C_B) at slow against 18..40 mV at the other corners, so the deck
cancels no pedestal at slow while the residue block's PED (about 128 ps there) does. A bias
change (the cascodes' diode 0.5/0.52 um) took 0.14..0.20 ns off the new comparator's intercept
at every corner (slow 2.015 ns, tt 1.596, fast 1.139), with the cycle nearest the "not crossed"
side firing 47..88 ps under the line; not in the block as committed.
