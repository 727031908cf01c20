# Counter: wrong counts at the slow corner, 2.2 GHz

**Seen.** `python3 benches/counter_check.py --corner slow --fckc-ghz 2.2 --fcw 40` failed with cnt_r
steps [61, 3, 61] instead of 22. A 14 ns run of the same deck with every node saved showed the
main clock reaching only 0.88 V of 1.14 V, and the flops' qb stopping half way (0.6 V) when the
clock fell again: bit b1 and the carry e were lost.

**Cause.** The clock tree (1, 2.5, 5, 15 um) was sized for 230 fF, but the flops' clock gates are
about 7 fF each (1.9 fF/um from gm and fT of the gm/ID table, not the 1.4 fF/um first taken), so
the load was near 350 fF; at slow its last stage could not swing the net in half a 2.2 GHz
period. The flop's three-high stage-3 pull-down was then too slow to finish while the clock was
high.

**Fix.** Tree 1, 3, 10, 32 um (fanout about 3 a stage); stage 3 of the flop two-high (1.2 um each,
see the glitch note for why the n2 device could go); stage 1 widened (1.5 um p, 1.2 um n) so its
setup fits. The same 16 ns run then counted 1..34 without a miss at slow, 2.2 GHz.
