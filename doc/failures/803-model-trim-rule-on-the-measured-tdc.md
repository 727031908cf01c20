# model: on the measured TDC the logic's trim rule stops away from the full scale at tt and slow

## Seen
The model bench with the corner's transistor TDC in its plant (measured at 1600 MHz by the tdc
bench's short method), outside signoff, schematic: `SKAQPLL_CORNER=tt|slow|fast python3
benches/model.py`, run folders build/bench/model/tt, slow, fast.
- tt: the fit is at trim 12 (crossing gain 8.16 there, 8.99 at trim 16, seam -0.107 Tc, CKR
  357 ps after its edge inside the period). At the seam the crossing falls: residue -0.088 Tc
  reads code 4 at 1.815 ns with CKR 447 ps after its edge, -0.044 Tc reads code 3 at 1.350 ns.
  The logic's trim ends at 16 at FCW 32, 35, 36 and 37 (cal_fail set at 35 and 37: G_est
  under 8 at trim 16), at 13 or 14 at 33, 34, 38 and 39, at 10 at FCW 40.
- slow: five residues from -0.097 to 0.085 Tc all read code 3, crossing at 1.157..1.202 ns (the
  comparator's floor, about 0.2 Tc wide); the trim its crossing gain predicts is 11, and the
  logic's trim ends at 0..5 at every channel, cal_fail 0 at all nine.
- fast: the fit at trim 12, the logic's trim 10..14; nothing else odd.
DJ stayed within its row (worst 43.1, 52.1, 39.6 ps at tt, slow, fast).

## Cause
The rule's estimate G_est = (max - min - 1) + (h_min + h_max)/h_interior reads the end codes'
widths, and the seam makes them wrong (design review R11 and R12). Replayed on each run's fit
with a stand-in DCO law (the trim walk's codes do not depend on the law), the walk's histograms
read:
- slow, FCW 35: code 3 holds 8 of 32 samples at trim 16 (the floor): G_est 10.2 where the full
  scale (t(s + 1) - t(s))/Tc is 8.2; the rule steps on down to trim 3, where the full scale is
  6.4 codes a period;
- tt, FCW 32: the residues just past the seam read code 4, so code 3 holds 2 samples at trim
  16: G_est 8.0, and the rule stops at 16, where the slope is 9 codes a period and the full
  scale, with the late CKR at the seam, 7.3.
Trims below the fit's own are the measured trim-16 and fit-trim curves carried on linearly in
the trim (model.tdc.MeasuredTdc), so the slow figures at trims 0..5 lean on that extrapolation.

## Fix
Open, and not this bench's: the retimer's late band (R11) and the TA's floor (R4) set the end
codes; the rule (R12) reads them. The model bench now shows what the logic does with the TDC as
built, and prints each channel's trim and cal_fail (cal_fail_channels).
