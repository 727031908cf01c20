# model: the loop latency from the logic as built is not a delay the plant can take

## Seen
A form of the model bench with latency runs (`loop_latency`, on a side branch, not kept): the
bits that the step moves come from
kit flops (sg13g2_dfrbp_1) through sg13g2_buf_1. They drive the DAC, which takes the bias
block's current into ib. The DAC feeds the ring at FCW 40's setting, which starts as the ISF decks
start it. At an ideal CKR edge the code steps by -40. A twin run holds the code. The runs were
made outside signoff on schematic blocks: `SKAQPLL_CORNER=tt|slow|fast python3
benches/model.py`, with run folders build/bench/model/tt, slow and fast. Each run stopped before
the model:
- tt: band 21, code 474 to 434 (bits 3, 5 and 6 move). CKR reaches the last bit at vdd/2 in
  238 ps. The period change is half its final value in the cycle that starts 1.15 ns after CKR.
  It peaks at 1.35 ps 5.7 ns after CKR and reads 1.14 ps in the last cycles, 30 ns after CKR, still
  falling. The step over the last 8 cycles is -18.19 MHz; the same codes on the DCO law give
  -17.30 MHz. The bench's tau is -0.69 ns: an ideal step with the same final phase would come
  before CKR. The bench stopped there, because the plant takes a delay of 0 to 10 ns. From the
  same waves, the formula read 10 and 20 ns after CKR gives +0.31 and -0.54 ns, and -2.25 ns
  if the law's step is taken as the final one. A second run at tt read the same tau.
- slow: band 28, code 512 to 472 (bit 9 turns on; bits 3, 4, 6, 7 and 8 turn off). From about
  1.5 ns after CKR, the period first moves the wrong way, by up to 3.0 ps (the frequency up about
  50 MHz), for about 4 ns. This costs 30 ps of phase. The period then overshoots to 1.11 ps
  9.6 ns after CKR and falls to 0.85 ps at the end, still falling. The settle rule stopped the
  bench: the last 8 cycles' period change and that of 8 cycles 32 cycles earlier differ by
  93.9 fs, more than 10 % of the 847 fs step. From the waves, tau read 10, 20 and 30 ns after CKR
  is 14.5, 12.6 and 12.2 ns.
- fast: band 13, code 468 to 428 (bits 3 to 6 move). CKR reaches the last bit in 171 ps. The
  period change is half its final value 0.83 ns after CKR, peaks at 2.13 ps 2.9 ns after CKR and
  reads 1.50 ps at the end. The step is -23.86 MHz against -22.10 MHz on the DCO law. tau is
  -2.90 ns, or -5.5 ns if the law's step is taken as the final one.
At slow, a copy of the project outside the repository with the DAC fault's patch applied (bit 6
at half weight; run folder build/bench/model/slow in the copy) sets FCW 40 at band 28, code 511.
Its step 511 to 471 turns on bits 3 and 5. CKR reaches the last bit in 308 ps, the step is
-12.53 MHz (-13.05 MHz on the law) and tau is 2.07 ns: there the response is a delay, and the
bench ran to its end (dj_tie_pp_ps 131.2 ps).

## Cause
The DAC's step into the ring is not a delay. A fast part follows CKR by about a nanosecond: the
flops and buffers take 0.17 to 0.24 ns, then the DAC's mirror and the latch tails. An overshoot
follows, 18 % (tt), 31 % (slow) and 42 % (fast) of the step's last value, and it decays over
more than three reference cycles. At slow the step turns on bit 9, and that bit's first response
goes the wrong way, several times the step itself. The ideal-step delay weighs the whole excess
phase. With an overshoot that decays slowly it comes out negative (tt and fast). With a wrong-
way glitch it comes out beyond a reference cycle (slow). A plant with a pure delay can represent
neither.
The common gate nr of the DAC's unit sinks moves when the bits switch, and the reference diode
restores it slowly. The slow latency pair was run again with nr, the summing node s and itail
written: the bench's decks at band 28, codes 512 and 472, the period taken from the stepped
run's f_old, run folder build/latency_nr/slow. Against the twin, nr reads -13.5 mV 3 ns after
CKR, so every unit's current falls and itail's node falls 63 mV. That is the wrong-way glitch,
while bit 9's 512 units turn on from a drain at vss. It then reads +3.1 mV at 8 ns and +1.1 mV
at 29 ns, decaying over tens of ns, which is the overshoot's slow part. At gm/ID 15, 1.1 mV is
1.7 % of every unit's current, or about a quarter of this step's 40 units. The same run has no
thermal probe, so the HBTs' self-heating with the latch current (rth cth about 5 ns) is not
separated from this.

## Fix
Open. That form of the bench measured the latency (loop_latency_ns, latency_step_mhz,
latency_bits_ps, latency_step_dc_mhz, latency_s) and failed when the step had not settled by a
count rule, or when tau was not a delay of 0 to 10 ns; as it stopped at every corner, it was not
kept, and the model bench keeps LATENCY_S (2 ns), the logic bench's design value (pending
r15_model_tdc). Two changes would close this, and neither was tried here. First, a DAC
whose switched-off units stay in saturation, their current steered to a dump node rather than
cut, so that switching does not kick nr; then the latency runs again. Second, a plant that takes
the step response measured here (a fast delay and a slow part) instead of a pure delay.
