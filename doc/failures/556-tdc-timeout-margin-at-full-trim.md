# tdc: at trim 16 the top code cannot clear the time-out by one count at FCW 32

## Seen
By the bench's own arithmetic (no new run at 1600 MHz on the counter): the margin is
(FCW/2 - 4) - 2 - t_top/Tc with t_top the top code's crossing after the CKC edge that made
CKR, t_top = D + G Tc + t_x0 (D: CKC edge to CKR, 0.36 ns at typical in the residue and TA bench; t_x0: CKR to cmp at the
seam's end of the line). At FCW 32 that is 10 - G - (D + t_x0)/Tc counts. The crossing gain at
trim 16 read 8.97 at tt, 2.0 GHz (note "tdc: the bench took about an hour a corner against a CI budget of 36 cycles"). With half the pedestal cancelled the residue and TA
bench read t_x0 = 0.84 ns at tt (note "ta: with the pedestal cancelled in full the comparator fired on its release"), so with G16 = 9 the margin is about -0.9 count;
one count needs G16 <= 9 - (D + t_x0)/Tc, about 7.1.

## Cause
The architecture's time-out budget (G Tc + t_cmp + 2 Tc + 1 count within the time-out at slow,
"One reference cycle of the TDC") is written for G = 8; trim 16 is the top of the trim range
(G = 6 + n/4 = 10 by design), where the architecture expects the top codes may read ovf ("which
trim reads as too much gain"). Cancelling the pedestal removes G p from t_top but not the G Tc
of the top residue itself.

## Fix
Open. The bench prints the margin at trim 16 (timeout_margin_counts, the row
tdc_timeout_margin, min 1 at 1600 MHz) and at the chosen trim (timeout_margin_trim_counts),
where G is ~8 and the margin is 2 - (D + t_x0)/Tc counts, ~0.1 at tt with half the
pedestal cancelled: the comparator's delay and CKR's own delay (1.9 counts together) are what
is left to win. Whether the row's figure
belongs at trim 16 or at the chosen trim is for the design review to settle; the limit is not
eased here.
