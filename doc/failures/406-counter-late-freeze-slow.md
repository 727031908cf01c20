# Counter: cnt_r one count low at the slow corner, 2.2 GHz (open)

**Seen.** `python3 benches/counter_check.py --corner slow --fckc-ghz 2.2 --fcw 40` (build/counter/
slow_2.2ghz_fcw40): cnt_r steps [23, 22, 21] against 22 with REF at the same phase every cycle.
No word was split (each was one count off), as the Gray sample registers promise; typical at
2.0 GHz and fast at 3.0 GHz counted exactly.

**Cause.** First taken for a late freeze (the freeze came through three inverters after the
retimer): moving it to the flops' own outputs gave the same words. A 16 ns run with every node
saved showed the sample registers' d settling only 60..100 ps before the CKC edge at slow, inside
the flop's setup (about 100..130 ps there). The misses are the counts whose changing Gray bit
comes through a count bit's complement (g_i = b_(i+1) ? not b_i : b_i): flop, complement
inverter, pass-gate XOR, freeze pass gate, then the sample flop's setup.

**Fix.** Tried: freeze from the flop outputs (ckrq, ckq) with complements 2/4 um and pass gates
0.8/1.2 um. Rerun (build/counter/runall3.out): steps [23, 21, 23], still one count low in two
of four cycles; the freeze change also loaded CKR's port path (typical pedestal 114 ps against
56 ps), so it was taken back and the wider complements and pass gates kept. Open. Next: register the Gray code (one flop stage, the sample registers then
take a flop output through one pass gate), or a faster flop stage 1 for the sample registers.
