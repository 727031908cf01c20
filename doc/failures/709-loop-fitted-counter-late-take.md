# The fitted behavioural counter skipped cnt_r when REF was taken after its CKC edge

**Seen.** The behavioural counter (behav/counter_gen.py) fitted to the transistor counter of
the tt corner (its retimer takes REF up to 66 ps after a CKC edge, CKR 357 ps after that edge),
against the Verilog reference counter_behav.v with the same two timings, through d_cosim and
Icarus in a separate run: 25 REF cycles of 10.013 ns at CKC 2.0 GHz, so that REF walks 13 ps a
cycle through the 66 ps after an edge. The Verilog reference stopped restarting its timer once
REF came after the CKC edge that takes it: CKT then came from the time-out in some cycles and
not in others (43 CKT edges against the gate-level copy's 50), and cnt_t's bits differed. In
both, cnt_r's load depended on REF itself ("REF low while CKR high at this edge"), so a REF whose
fall comes within the take after an edge (as its rise does, ten CKC periods earlier, when the
residue lies between the seam and the edge) sees neither condition and leaves cnt_r unloaded
for the cycle: in the gate-level copy on the same stimulus, cnt_r read at each CKR stepped 20,
20, 20, then 0 for five cycles (REF 7..59 ps after its edge), then 57. The logic holds such
samples (a count step outside FCW/2 +- 2).

**Cause.** Both models decided the timer's restart (Verilog) and cnt_r's load (both) from REF at
the CKC edge, which was right while the CKR register sampled REF at that edge. With the register
sampling later (the transistor retimer's seam) REF and CKR no longer change at the same edge.
The transistor counter takes neither from REF: its output latch loads cnt_r from CKR's fall for
one CKC period (CKR low, its copy one edge later high), its timer starts from CKR and its copy.

**Fix.** cnt_r loads at the edge after CKR's fall (CKR low and its copy high), and the Verilog's
timer restarts from CKR and its copy (the gate-level copy's jr already did), as the transistor
counter. The same comparison then: every edge of ckr, ckt, ovf, cnt_r and cnt_t in both (278
edges, and 281 in the same run without CMP), at most 1 ps apart; cnt_r steps 20 each cycle and 21
where REF passes the take. The loop bench's first whole run at tt (`build/bench/loop/tt_run1`) had
its settling run on the copy before this fix, and showed it: REF at 3.37 ns fell within the
take after its CKC edge, cnt_r's steps read 0 for the six cycles after the configuration
applied, the logic held those samples and started to act only at its eleventh CKR edge.
