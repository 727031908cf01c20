# tdc: with three quarters of the pedestal cancelled the rule stops at trim 13 at fast, 0.92 count

## Seen
    signoff sim signoff/skaqpll.toml tdc --corner fast --at fcnt_mhz=1600 --samples 0
(schematic; the TA of commit 088fe59, three quarters of the pedestal cancelled, wire loads
estimated on the comparator's inner nodes; the bench's INL over every edge of the period.)
Trim 16: crossing gain 8.93, trim 12 predicted. At trim 12 the logic's rule stopped at
[14, 13, 13, 13, 12, 12, 12, 13] over its eight start phases, so trim 13 was simulated; there it
stopped at [14, 13, 13, 13, 12, 12, 12, 14], a tie that keeps the simulated 13. The margin from
the top code's CKT to the time-out read 1.126 counts at trim 12 and 0.917 at trim 13, where the
row is judged: tdc_timeout_margin missed (at least 1). The other rows were met: fullscale_err_lsb
0.023, inl_lsb 0.160, trim_rule_ok 1 (gain_crossing 8.27 at 13, gain_est 8). Seam -0.063 Tc,
seam gap 0.045 Tc, CKR 270 ps after its edge, 148 s. The same bench at 1650 MHz stopped at trim
12 ([13, 12, 12, 12, 11, 14, 13, 13]) and read 1.111 counts (met).

## Cause
The fixed part F = D + G p_left + t_cmp, read from the crossings at 0.257 and 0.506 Tc, is
1.15 ns at trims 12 and 13 (1.32 ns on the former TA, the design review's R18), against the
1.06 ns that FCW 32 allows with the seam on the CKC edge. The top code's CKT then comes 9.37
counts (trim 12) or 9.58 counts (trim 13) after CKR, against 10.5. One trim step moves the top
crossing by about 0.21 count, and the rule reads G_est to about half a code, so it leaves trim
12, 13 or 14 with the start phase. The margin also still rests on the seam at -0.063 Tc (R11):
with the seam on the CKC edge the top crossing moves out by about 0.5 count.

## Fix
Open; it is the circuit's, not the bench's. F must lose about 0.1 ns more at fast, and more once
R11's retimer puts the seam on the CKC edge: the items of R18 and of the design review's
measurement after R23 (the last quarter of the pedestal with a comparator that cannot fire on
its release, the comparator's delay, the clock branch). No circuit was changed here.
