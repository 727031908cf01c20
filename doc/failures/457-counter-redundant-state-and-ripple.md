# Counter: a redundant state bit ran the count backwards; the ripple level moved into the freeze

**Seen.** Three failures of the former count (Johnson pair g0, b1, then g1, and g2..g5 clocked by
b1's fall) whose cause the notes left open or put elsewhere:
- CI's tdc bench counted 44 or 48 a cycle where FCW/2 is 20 or 16, at fast, slow, tt 1600 MHz and
  in five mismatch samples (failure note: the lighter counter counts 44 or 48 a cycle at slow,
  fast and in mismatch samples);
- the counter bench at fast, 3.0 GHz, FCW 40 stepped 34 a cycle instead of 30 with clkd six
  inversions after clk, and 30 with four (failure note: count four ahead a cycle at 3.0 GHz);
- the counter bench at slow, 2.2 GHz, FCW 40 stepped [23, 21, 23] instead of 22 (failure note:
  cnt_r one count off in every other cycle at slow, 2.2 GHz).
The design review (R1) gives the first case by hand: at tt, 2.0 GHz, from g0 = 0, b1 = 1,
g1..g5 = 0 the word runs 63, 62, 61, ... and cnt_r steps 44.

**Cause.** R1: seven state flops held a six-bit word. The upper bits took their parity from g1
(b2 = not g1 at their count), and nothing tied b1 to g1..g5, so the 64 start states with
b1 != parity(g1..g5) walk the Gray sequence the other way for ever: a step of -N, that is
64 - N. 44 and 48 are -20 and -16, and 34 is -30: the fast case was this reversal, not four
counts ahead, and the change of clkd between its two runs changed only the start state. The
operating point leaves each single-phase flop's stage-3 node free while CKC is low, so the
start state, and with it the direction, is arbitrary from run to run and netlist to netlist.
R2: the slow case is the ripple level. From a clk edge E at slow, clkd comes about 230 ps
later, b1 about 130 ps after that, b1n 30 ps and the upper bits about 130 ps more: settled near
E + 520 ps against a 455 ps period (the design review, R2), so they moved inside the next cnt_r freeze, while the low
bits moved well before it; a count carried by an upper bit was read one low.

**Fix.** A new count in blocks/counter.sp (the design review, R1 and R2):
- all seven count flops (g0, b1, g1..g5) on the one count clock clkd; no flop is clocked by
  another flop, so every bit of a count moves within one clock-to-Q of clkd;
- the upper bits g2..g5 are a 4-bit Gray counter with their own parity p = g2^g3^g4^g5, stepped
  when (g0 b1) = (0 1) by two pass gates on g0 and b1 in front of each flop;
- g1 is not free state: g1 next = g0 ? not p : g1, its own next value on the count cycle, so an
  inconsistent g1 is overwritten at the first edge with g0 = 1. Every one of the 128 start
  states is on the count cycle within three clocks and counts up by one a clock from then on
  (tests/test_counter_states.py walks all 128 through the equations and through the netlist's
  own gates; the old bad state takes three clocks, the most);
- rstn (new port, active low) clears every count flop asynchronously: a p device lifts each
  flop's stage-3 node and a series n device gated by rstn cuts its pull-down;
- the benches start the count from a defined state: the counter bench by .ic from the old bad
  state (and from a state drawn from each mismatch sample's seed), the loop through rstn.
clkd stays six inversions after clk: with all bits on it, the count moves at least 0.23 of a
period (100 ps at slow) from CKR's rise, where cnt_r freezes, at each corner's fastest clock.
Two more failures came up on the way (failure notes: the count's enable too slow at slow,
2.2 GHz; timer loaded one edge late at slow, 2.2 GHz).

Runs of the block as committed (736 MOS devices; schematic; from g0 = 0, b1 = 1, g1..g5 = 0;
`signoff sim signoff/skaqpll.toml counter --corner C --samples 0 -j 1 --out build/counter/so_C`
at slow and fast, and at tt the nominal run of `--corner tt --samples 10 -j 2`):

| corner, CKC | count_err_max | cnt_r steps | timeout / release count | release margin | ngspice |
|---|---|---|---|---|---|
| tt, 2.0 GHz | 0 | 20, 20, 20, 20 | 16 / 17 | 0.87 ns | 311 s |
| slow, 2.2 GHz | 0 | 22, 22, 22, 22 | 16 / 17 | 1.47 ns | 293 s |
| fast, 3.0 GHz | 0 | 30, 30, 30, 30 | 16 / 17 | 3.88 ns | 400 s |

Each run also held every count flop low from 1.5 ns after rstn fell (clear_high_bits 0).
Ten mismatch samples at tt, 2.0 GHz (the same tt command, `--samples 10`), each from a start
state drawn from its seed (g0 b1 g1..g5: 0000100, 1000000, 1001110, 0110100, 0011111, 0001011, 0000101, 1100110, 1011010, 1100100):
count_err_max 0 in every sample; ckr_tcq_ps 344.5..360.1, release_margin_ns 0.863..0.878,
timeout and release counts 16 and 17 in all; ngspice 270..346 s a sample.
