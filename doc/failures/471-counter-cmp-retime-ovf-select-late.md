# Counter: with the falling-edge CMP retimer, ovf read 0 after a time-out at slow, 2.2 GHz

## Seen
The CMP retimer bench at slow (`SKAQPLL_CORNER=slow python3 benches/cmp_retime.py`,
build/cmp_retime/slow_2200, since rerun in place) stopped on "time-out cycle: f 12, ovf 0; 12
and 1 expected"; its code steps were right (4 to 5 to 6, a complete code 8 steps of Tc/8 wide).
The counter bench at slow, 2.2 GHz (`SKAQPLL_CORNER=slow python3 benches/counter_check.py`,
build/counter/slow) counted right (count_err_max 0, ckr_tcq_ps 487.9) and then stopped on
"cycle 2: no crossing but ovf = 0". At slow, 1600 MHz and at tt (1600 and 2000 MHz) the retimer
bench read ovf 1 at its time-out. The block then loaded ovb = ckq or q1 at the time-out edge as
ovb next = selv ? q1 : sv, selv = mto and not ckq (kit nor2_1 on mton and ckq), sv = mto ? 1 :
ovb, so that q1, which now has half a period, passed one pass gate.

## Cause
A run of the same deck to 17 ns with the ovf nets saved (build/dbg_ovf), times from the clk
edge E before the time-out edge at 15.031 ns: mto rises at E + 127 ps, selv (after mton's
inverter and the nor's series p pull-up) at E + 287 ps, and dov falls through the pass gate
at E + 376 ps, 77 ps before the time-out edge (455 ps period): inside the flop's setup, so ovb
stayed high. The select had been decoded from mto through two gates where the block before took
mto itself as the select.

## Fix
ovo = ckq ? 1 : q1 (a pass gate in place of the kit or2_1) and dov = mto ? ovo : ovb as before:
mto is again the last select, and q1 reaches the flop's d through two pass gates. The same
17 ns run (build/dbg_ovf, rerun on the mended block) holds ovb at 0 from the first time-out and
reads ovf 1 at the second. The reruns on the mended block: the retimer bench at slow (build/cmp_retime/slow_1600
and slow_2200) read ovf 1 at the time-out and met every check, codes stepping once a CKC period
of cmp delay (a complete code 8 steps of Tc/8 wide), CKT 1.22..2.10 Tc after cmp (mean 1.68) at
1600 MHz and 1.47..2.32 Tc (mean 1.87) at 2200 MHz, clkb to the next clk edge at least 416 and
330 ps; the counter bench (`SKAQPLL_CORNER=slow|fast|tt python3 benches/counter_check.py`,
build/counter/<corner>) read count_err_max 0 and clear_high_bits 0 at all three corners, with
timeout_count 16, release_count 17 and cmp_to_ckt_edges 2 everywhere and release_margin_ns 1.44
(slow), 3.87 (fast), 0.859 (tt), against 1.47 at slow in the note "timer loaded one edge
late at slow, 2.2 GHz" and 0.863..0.878 at tt in the mismatch runs of the note on the redundant
state bit: the release now reaches the ckt flop's d through two pass gates (torn, then s), where
it passed one. The retimer bench at tt (1600 and 2000 MHz) and fast (1600 and
3000 MHz) on the mended block also read ovf 1 at the time-out and met every check: CKT
0.95..1.82 Tc (mean 1.40) and 1.12..1.99 Tc (mean 1.57) after cmp at tt, 0.89..1.76 Tc (mean
1.37) and 1.09..1.96 Tc (mean 1.51) at fast; clkb to the next clk edge at least 382, 320, 365
and 219 ps; q1's rise at least 94 ps before the clk edge that reads it (fast, 3000 MHz).
