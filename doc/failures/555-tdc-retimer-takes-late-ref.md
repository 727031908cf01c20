# tdc: the REF retimer's CKR follows REF for ~75 ps past the seam

## Seen
Residue and TA bench (benches/ta_pedestal.py, outside signoff, schematic), tt, 1600 MHz, the
counter's REF retimer as the counter builds it (XC1..XC4R, XRB1..XRB4, the retimer flop, XKB1,
XKB3 and their loads), REF walking 15 ps a cycle against CKC. CKR after REF for the residues
just past the seam (r = REF to the CKC edge that CKR follows, port to port):

| r (ps) | -45.8 | -30.8 | -15.7 | -0.8 | 14.2 | 29.2 | 44.2 | 59.2 | 74.3 |
|---|---|---|---|---|---|---|---|---|---|
| CKR - REF (ps) | 372.3 | 374.2 | 377.3 | 379.9 | 382.9 | 389.3 | 401.2 | 415.4 | 429.9 |

For the first ~75 ps past the seam CKR moves 0.2 ps a ps of residue; from there on it follows
the clock (slope 1). In the same run, at the seam, the flop's d (refi) rose 1 ps after its clock
(clkr) and was still taken: n1 fell 29 ps after d, n2 never discharged, qb fell 98 ps after d.

## Cause
The retimer is a single-phase clock flop: after its clock rises, n2 takes ~50 ps (typical) to
discharge through XM5 and XM6, and a d that pulls n1 down before that is still taken; CKR then
comes from d (d, n1, nn1, third stage, output inverter, XKB1, XKB3), not from the clock. TIN
ends at CKR, so across that window TIN grows 0.2 ps a ps instead of 1: about 75 ps of residue
(~1 LSB at 1600 MHz, Tc/8 = 78 ps) read one code, and the crossing measured from the CKC edge
moves backwards there (the falling code near the seam of note "tdc: the bench took about an hour a corner against a CI budget of 36 cycles").

## Fix
Not in the residue or the TA: the retimer decides it (the counter's flop, which the counter
keeps). The residue block copies REF's data path and the flop's first and third stages as they
stand in that window (clock already high), so its PED pulse equals TIN's width there and the
cancellation holds across it (note "residue: the first replica of REF's data path gave a 300 ps pedestal and a copy 21 ps slow"). A retimer whose output follows only its clock once it
has decided (a sense-amplifier flop, or a latch pair) would remove the window; that is for the
counter. Open.

## Attempt: a sense-amplifier retimer (not kept)
The retimer was remade as a sense-amplifier flop (a sense amplifier on d and its inverse,
clocked from ck2, into a set-reset latch of two nand gates; 21 MOS) with the residue block's
copy remade to match (REF's data path with the flop's load, a clock copy two light stages from
REF, the sense amplifier with its reset input at vss, a three-inverter tap). Counter bench
(`signoff sim signoff/skaqpll.toml counter --corner tt|slow|fast`): count_err_max 0 and
clear_high_bits 0 at every corner, ckr_tcq 347 / 532 / 252 ps, cnt_r hold 5.24 / 5.70 /
5.18 ns. Residue and TA bench at trim 8, with the TA of this step (the comparator start of
failure note "ta: the comparator fires on its release at fast transistors and 125 C"):
- CKR less its CKC edge at tt for residues 0, 15, 30 and 120 ps past the seam: 373, 355, 353
  and 351 ps (before: 420, 407, 395, 358 ps): past ~15 ps CKR follows its clock; walked alone
  in 3 ps steps, CKR is 53, 28, 14 and 7 ps late at 3, 6, 9 and 12 ps past the seam, a band
  of about 10 ps;
- at fast the seam cycle decided 218 ps late (x_seam 1587 ps, line 68 %), and at slow CKR
  came up to 47 ps earlier a period past the seam than at it (528 against 483 ps), a timing
  error that grows with the residue;
- the pedestal from TIN's line 83.5 / ~168 / ~51 ps (tt / slow / fast) against the copy's
  79.2 / 109.2 / 59.2 ps: the copy tracks at tt only, and the TA's cancellation (sized for the
  former 92 ps copy) left the fixed part at 1427 ps at tt (802 before), against R3's time-out
  budget.
Not kept: the band at fast and the drift at slow are new faults, and the loop and tdc benches
have not run on it. Open, with the next steps named: the sense amplifier's precharge devices
(0.3 um) restored within half a period at slow, the band walked at slow and fast, the copy's
tracking across corners, and the TA's cancellation resized to the new copy.
