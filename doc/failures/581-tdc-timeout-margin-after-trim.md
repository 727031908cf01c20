# tdc: after trim the top code cleared the time-out by 0.1..0.4 count; CMP retimed in 1.5 periods

## Seen
The design review's R10: at the trim the logic's rule leaves (G ~ 8), FCW 32, the top code's
CKT came 0.10 count (tt) and 0.44 count (slow) before the time-out, against one count; the row
was judged at trim 16, where the plan lets top codes read ovf. The tdc bench of this step
(one deck a residue, counter with two rising-edge CMP stages) read, outside signoff, schematic:
tt 1600 MHz trim 11: 0.29 count at the top of the residue range (the margin
(FCW/2 - 4) - t_top/Tc - 2, t_top on the crossing curve at the seam), and -0.83 at trim 16.

## Cause
The budget D + G (Tc + p_left) + t_cmp + t_retime + 1 count <= (FCW/2 - 4) Tc: at FCW 32 the
time-out is 12 counts; G Tc is 8 of them, the fixed part D + G p_left + t_cmp (CKC edge to
CKR 0.35..0.50 ns, the uncancelled half pedestal, the comparator's delay) about 1.5..2, and
t_retime 2 from the two rising-edge stages that retime CMP, which leaves 0..0.5 count.

## Fix
The counter's CMP retimer takes CMP on CKC's falling edge and then on the next rising edge
(failure notes "counter: the CMP retimer bench's first run" and "counter: the falling-edge
CMP retimer's ovf select", blocks/counter.sp): t_retime 1.5 Tc in the budget (CKT 0.27..0.42
Tc earlier on average at the corners' clocks, the CMP retimer bench). The tdc bench's margin
uses N_RETIME = 1.5. Runs outside signoff, schematic, the retimer as committed (its late-data
window still open, R11): the margin read on the two top residues, extrapolated to the seam,
before the bench's seam checks stopped the run:

| corner | fcnt | judged trim | margin (counts) |
|---|---|---|---|
| tt | 1600 MHz | 12 | 1.215 |
| tt | 1650 MHz | 12 | 1.174 |
| slow | 1600 MHz | 11 | 1.505 |
| fast | 2000 MHz | 13 | 4.29 (a whole run) |
| fast | 1600 MHz | 12 | 0.82 (a whole run, this step's CI run) |
| fast | 1650 MHz | 12 | 0.79 (a whole run, this step's CI run) |

The row tdc_timeout_margin is judged at the trim the logic's rule leaves, at 1600 and 1650 MHz;
the margin at trim 16 is printed as timeout_margin_trim16_counts. At tt and slow the bench's
runs still stop at the seam (R11), so signoff gets no figure there yet.

Still open at fast, and the tt and slow figures are flattered by R11: the top of the residue
range is the seam, s + 1, and the retimer's late-data window puts the seam ~0.12 Tc below the
CKC edge at tt and slow (REF taken up to ~75 ps late) against ~0.07 Tc at fast, so the top
residue, and with it t_top, is about 0.05 Tc x G = 0.4 count earlier there. A retimer with the
15 ps band of R11 would leave tt and slow near fast's 0.8 count. The count left to win (about
0.2..0.3) is in the fixed part: CKC to CKR (270..480 ps), the half pedestal left uncancelled,
the comparator's delay. Three attempts recorded:
1. the comparator start that cannot fire on its release, with the whole pedestal cancelled
   (not kept: the comparator's delay grew by ~1 ns at slow; failure note "ta: the comparator
   fires on its release at fast transistors and 125 C");
2. this CMP retimer (kept): fast 0.82 / 0.79 count at 1600 / 1650 MHz;
3. three quarters of the pedestal cancelled: the TA's replica of I_A half as large again (65
   fixed units and trim units of three, its switch pair 12 um), the comparator as it stands.
   tdc bench outside signoff, schematic, with the CMP retimer of attempt 2: fast 1600 MHz a
   whole run, trim 12, margin 1.20 counts, full scale 0.20, INL 0.08 LSB, trim_rule_ok 1, the
   smallest residues on the line (-0.040 Tc crossed at 0.988 ns, code 2: no firing on the
   release); tt 1600 MHz trim 12, margin 1.73 on the two top residues, slow 1600 MHz trim 11,
   2.31 (both runs then stopped at the seam, R11; at slow the smallest residues at the
   comparator's floor, 1.10..1.13 ns, as before). Not carried into blocks/ta.sp in this step:
   the TA also runs in the loop bench's transistor run and, alone with a PED of its own, in the
   model bench, whose figures (and the DAC fault's catch on dj) this change would move, and
   no CI run was left in this step to show them.
