# ta: with the pedestal cancelled in full the comparator fired on its release

## Seen
Residue and TA bench (benches/ta_pedestal.py, outside signoff, schematic), 1600 MHz, trim 8,
REF walking 15 ps a cycle across the seam; t_x = CKR's rise to cmp's rise; rs = residue past
the seam.
- Full cancellation (x4 copy, 86 + 4n units; note "residue: the first replica of REF's data path gave a 300 ps pedestal and a copy 21 ps slow"), tt: v(C_B) 1.7 mV above v(C_A) at CKR
  for the smallest residue; t_x 531, 524, 551, 602, 650 ps for rs = 0, 15, 30, 45, 60 ps, then
  the line t_x = 8.57 rs + 196 ps (least squares over rs >= 30 ps). The first ~45 ps past the
  seam read the comparator's start (~0.52 ns), not the line; the linear fit's residue on v(C_A)
  over 0..150 ps was 9 % (the dead zone of the TA's input for TIN under ~70 ps with 35 ps edges).
- The same at slow: t_x 524..640 ps for every rs up to 165 ps (gain read 0.7 over 0..150 ps).
- Comparator reset by pre instead of the start of I_B (so it is live at CKR): slow, t_x 203 ps
  in every cycle, the top residues too: after pre's fall, with both inputs at vdd, out drifted
  up and the feedback device latched it. Not kept.
- Half cancellation (x2 copy, 43 + 2n units, 59 at trim 8 against I_A's 32), tt: t_x 844, 944,
  1078, 1165, 1242, 1358, 1505, 1636 ps for rs = 0..105 ps in 15 ps steps: monotonic, ~7.8 ps
  a ps past the retimer's window (note "tdc: the REF retimer's CKR follows REF for ~75 ps past the seam"), no floor. Slow: t_x 605..686 ps for rs = 0..105 ps,
  722, 782, 883, 1055 ps above: the first ~100 ps past the seam still read the comparator's start.

## Cause
The comparator's out node is held at vss until I_B starts and then released toward its clamp
(0.29 V typical, 0.39 V slow) just under the read-out inverter's threshold; with a small "not
crossed" input at that moment (the pedestal cancelled) the release overshoots the threshold and
the feedback device holds it: cmp fires ~0.5..0.6 ns after CKR whatever the residue. Before
cancellation the pedestal itself gave every residue ~25 mV of "not crossed" at CKR. At slow the
clamp sits closer to the threshold, so it takes more.

## Fix
Half the pedestal's step is cancelled (the copy of I_A twice over, not four times): at tt that
removes G p/2 (~0.37 ns) from every crossing and keeps the crossing on its line down to the seam;
at slow the first ~100 ps past the seam still read the comparator's start. Open at slow: the
comparator needs a start that does not overshoot (clamp further under the threshold at slow, or
out released before CKR at a level the clamp holds) before the rest of the pedestal can go.

## Second attempt: a comparator start that cannot fire on its release, then the pedestal in full
The comparator's out stage was redesigned (failure note "ta: the comparator fires on its release
at fast transistors and 125 C", its fix): out now rests on a clamp that follows the read-out
inverter's own threshold and is held there through the reset, not at vss, so the release puts
no step on out; the preamp's loads went from 8 to 5 kohm so it keeps its gain at 125 C.
With that comparator the copy of I_A four times over (86 + 4n units, its switches and the ped
input stage four times A's) was run again. Residue and TA bench (benches/ta_pedestal.py, outside
signoff, schematic), 1600 MHz, trim 8, each run in its own copy of the tree under build/after/:

    python3 benches/ta_pedestal.py --corner tt|slow
    SIGNOFF_TEMP=125 SIGNOFF_VDD=1.14 SIGNOFF_VCC=2.375 python3 benches/ta_pedestal.py --corner fast

| pedestal cancelled | in full, tt | in full, slow | in full, fast and hot at low supply | half, tt | half, slow | half, fast and hot at low supply |
|---|---|---|---|---|---|---|
| gain (rs 30..150 ps) | 8.53 | 5.90 | 6.75 | 8.19 | 6.77 | 6.74 |
| t0_ps | 291 | 406 | 138 | 827 | 1077 | 647 |
| x_seam_ps | 253 | 254 | 485 | 28 | 178 | 517 |
| t_x off the TA's own line (t_x against the drop of v(C_A), fitted over rs 30..150 ps) for rs = 0, 15, 30, 45, 60, 75 ps | 196, 114, 37, -5, -29, -31 | 125, 220, 101, 29, -17, -49 | -39, 128, 67, 30, 4, -23 | -17, 2, 0, -2, 0, 3 | 2, -6, 3, -1, 1, -1 | -7, 13, 6, 3, 2, 0 |

t_x against rs in full, tt: 544, 581, 634, 678, 731, 852, 1061, 1204 ps for rs = 0..105 ps
(3.1 ps a ps over the first 60 ps, then the line of 8.6); slow: 660, 623, 670, 710, 746, 784,
832, 927, 1126 ps for rs = 0..120 ps; fast and hot at low supply: 623, 477, 500, 520, 539, 575,
684, 852 ps for rs = 0..105 ps. The start itself held: no cycle fired on its release (the
top residues, 190 mV "not crossed" at CKR, crossed on the line at every corner run), but the
smallest residues crossed at the start of I_B: the copy's step on C_B is larger than TIN's own
step on C_A at the seam (PED 88..124 ps wide against TIN's pedestal 77..114 ps at tt and slow,
and TIN's slow edges, 36..53 ps, lose more of the pulse in the TA's input stage than PED's),
so about 35 ps of residue at tt and more at slow read the comparator's delay from the start of
I_B (~0.5 ns) instead of their line. The line's intercept there fell to 0.14..0.41 ns, under the
comparator's own delay.

The TA alone (a deck of this block with TIN and PED from sources through two kit inverters,
equal sharp edges, slow, full copy) shows the same from the other side: t_x 469, 729, 913, 1108,
1250, 1366, 1568, 1824, 2134, 2431 ps for TIN 60, 80, 90, 100, 110, 120, 140, 170, 210, 250 ps
against PED 90 ps: 19 ps a ps just past TIN = PED, 7.4 far from it.

## Fix (this attempt)
Half the pedestal's step stays cancelled (the copy twice over): with the new comparator start
the crossing then stays on the TA's own line down to the seam at every corner run (table, right:
within 17 ps at tt, 6 ps at slow, 9 ps at fast, 13 ps fast and hot at low supply, 16 ps with
fast transistors and slow passives, hot; failure note "ta: the comparator fires on its release
at fast transistors and 125 C", its fix). The slow corner's flat zone of this note's first part (t_x 605..718 ps
for the first 120 ps past the seam, crossing gain 1.28 over rs 30..150 ps with the old
comparator) is gone: t_x 1256, 1106, 1291, 1408, 1496, 1569, 1642 ps for rs = 0..90 ps (the
cycle at rs = 0 has a wider TIN, 114 ps against 111 at rs = 15, and a larger drop of v(C_A)).
Cancelling in full needs PED's step on C_B to match TIN's effective step at the seam to ~10 ps
at every corner (the residue block's copy of the pedestal, R4), or a copy ratio below four;
open, with the top code's margin to the time-out that it would buy (R3).

Not kept: the comparator start of failure note "ta: the comparator fires on its release at fast
transistors and 125 C" lengthened the comparator's delay at slow by about 1 ns, and the model's
cold start at FCW 33 at slow then never locked (that note has the runs); the block keeps the
former start and half the pedestal cancelled.
