# counter: the REF retimer's new clock branch moved the count, then CKR came too early for cnt_r

## Seen
Counter bench at slow, 2.2 GHz (`SKAQPLL_CORNER=slow python3 benches/counter_check.py`, outside
signoff, schematic), the sense-amplifier REF retimer of failure note "counter: the
sense-amplifier REF retimer still takes a late REF for ~60 ps, and CKR drifts":
- flop clocked from ck2, latch nand gates 1 um: count_err_max 0, clear_high_bits 0, but
  ckr_tcq_ps 542.5 against 488.9 for the single-phase clock flop (the same bench on the
  committed blocks): the time-out budget's D grew by 54 ps;
- flop clocked by a 2 um inverter from ck1, latch 2 um: ckr_tcq_ps 490.9, count_err_max 1
  (cnt_r words 8, 30, 51, 10, 32: steps 22, 21, 23, 22); clkd came 20 ps later against CKC
  than with the committed blocks (the branch put 6 um more on ck1);
- flop clocked by its own two inverters from the CKC port (1 um, 2 um), ck1 as committed:
  clkd as committed, ckr_tcq_ps 456.8, count_err_max 1 (words 9, 31, 52, 11, 32): g0 rising
  110 ps before CKR's rise was read as before its change (cycles 3 and 5); 114 ps before was
  read right, and the committed blocks give g0's rise 147..151 ps before CKR.

## Cause
The count clock clkd is timed against CKR (the counter's header: the count moves 0.23..0.32 of
a period before CKR's rise at slow, 2.2 GHz), so CKC to CKR may neither grow (the time-out
budget) nor shrink by much (the cnt_r sample latches need the count's last change about 110 ps
before CKR's rise at slow, a rising bit through the latch's pass gate against its keeper). The
ck1 branch moved clkd; the faster branch moved CKR 32 ps earlier.

## Fix
The branch from the port as 0.5 um, then 1 um (XC1R, XC2R), which puts CKC to CKR back under the
committed flop's (a 1 um first stage gave ckr_tcq_ps 464.7 and count_err_max 1 again). Counter
bench at slow, 2.2 GHz: count_err_max 0, clear_high_bits 0, ckr_tcq_ps 484.1 (488.9 committed),
cnt_r_setup_ns 4.68, cnt_r_hold_ns 5.28, release_margin_ns 1.46, power_mw 2.47 (2.38).
The same bench at tt (2.0 GHz) and fast (3.0 GHz): count_err_max 0 and clear_high_bits 0 at both,
ckr_tcq_ps 339.0 and 245.4, cnt_r_setup_ns 4.77 and 4.82, cnt_r_hold_ns 5.20 and 5.15,
release_margin_ns 0.87 and 3.88, power_mw 2.61 and 4.34.
This branch is not kept in blocks/counter.sp, with the retimer it clocks (failure note
"counter: the sense-amplifier REF retimer still takes a late REF for ~60 ps, and CKR drifts").
