# ta layout: the steering switches' gates carried 14 to 43 fF of wiring

## Seen
The layout of commit 7768afb (the comparator of the third start, drc, lvs and pex passing) was
extracted with `make extract`, and each net's capacitors in build/extracted/ta.spice were summed
(capacitance only). The switches' gate nets read a 28.5 fF, r 21.1, tinb 14.3, pedb 22.9, bon 19.2
and bonb 42.5. Most of it was coupling between them: a to pedb 11.9 fF, a to r 10.3, bon to bonb
11.7 and bonb to preb 15.1. The sources' drain nodes read xa 44.2 fF (18.8 of it to xr, 10.9 to
xb), xr 49.6 and xb 19.9. The ta bench on that extraction,

    signoff sim signoff/ta.toml ta --corner tt --at fcnt_mhz=1600

read inl_lsb = 1.915 (the row allows 0.75), t0_ps = 2384 and gain = 10.39. On the schematic
(`--schematic`) the same run read 0.196, 940 ps and 7.72.

## Cause
The drive cells stood in two rows at the top left, above the arrays and about 45 um from the
switches. Each gate net ran on a Metal2 level 0.5 um from the next one across the arrays to channel
A. It then ran down an M3 track 0.6 um from the next one to its switch in the column's middle, with
a beside pedb and r and bon beside bonb. bonb then ran on down to the comparator's reset and its
nor. In the two trim rows xa's drain run lay 0.5 um from xr's, and in the A/B row from xb's, over
the rows' whole length.

## Fix
In commit 924f8b1 the drive cells stand beside the switches, in three rows between channel A and
the column. The tin pair (XNT1/XPT1, XIT2) is at XSA, XNB and XIB are at XSB, and the ped pair
(XNT2/XPT2, XIT3) is at XSR. The flop and XIP sit in a row above the column. The switches' runs to
the sources' tracks and to vdd now cross the cells on Metal4. tin, ped, ckr and pre come down from
ports on the top edge. tin's route and ckr's are both 25.65 um long, and their tracks are more than
2 um apart: in a trial with tin's track 0.8 um from ckr's, the two nets coupled 1.2 fF. xa's drain runs now lie
1.1 um from xr's and xb's. The same extraction reads:

| net | commit 7768afb | commit 924f8b1 |
| --- | --- | --- |
| a, r | 28.5, 21.1 | 2.5, 4.1 |
| tinb, pedb | 14.3, 22.9 | 3.2, 4.6 |
| bon, bonb | 19.2, 42.5 | 2.8, 9.1 |
| xa, xr, xb | 44.2, 49.6, 19.9 | 24.4, 36.1, 13.7 |
| tin, ped, ckr | 4.8, 2.3, 3.6 | 3.5, 3.7, 4.2 |
| va, vb | 6.0, 23.0 | 6.0, 23.1 |

The node ratio with wiring stays at (388 + 23.1) / (97 + 6.0) = 3.99, and ta.area_um2 falls from
7322.8 to 5731.3. The same ta bench reads inl_lsb = 0.618, t0_ps = 1305 and gain = 8.14 (extracted
layout, tt, 1600 MHz, 1 min 44 s).
