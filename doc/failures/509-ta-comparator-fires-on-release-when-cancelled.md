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
