# residue: the first replica of REF's data path gave a 300 ps pedestal and a copy 21 ps slow

## Seen
Residue and TA bench (benches/ta_pedestal.py, outside signoff, schematic), tt, 1600 MHz,
trim 8, with the residue block's first cut of the data-path replica (refd_b tapped two stages
into the copy of XRB1..XRB4, a x4 copy of I_A (96 + 4n units) into C_B during PED):
- TIN at the seam 298 ps, PED 298 ps: the pedestal was 230..300 ps, not 80..100; v(C_A) fell
  181 mV for the pedestal alone;
- v(C_B) stood 11 mV below v(C_A) at CKR: the copy's step on C_B was 6 % over the step on C_A,
  so every residue up to ~65 ps past the seam crossed before I_B started (t_x 524..529 ps).
Second cut (refd_b from the flop's d through three inverters; flop first stage copied with its
clock low): PED 89.7 ps, but TIN at the seam 64.5 ps, and in a short run of the same deck with
both flops' nodes saved the copy's CKR came 21 ps after the counter's (ckr 372 ps, copy 393 ps
after REF, the flop's d 1 ps after its clock): the copy's first stage pulled n1 down against its
own p pair (clock low there) in 39 ps, the counter's flop (clock already high) in 29 ps.

## Cause
Stage delays here are ~34 ps at typical (not the 15 ps of the gm/ID estimate), so ten of them
between refd_b and CKR made 300 ps. The node ratio C_B/C_A is ~3.8, not the capacitors' 4: the
comparator's input gates and the switches' junctions load both nodes alike. At the seam the
counter's flop takes a d that comes after its clock (note "tdc: the REF retimer's CKR follows REF for ~75 ps past the seam"), so its first stage works with
its p pair off.

## Fix
refd_b from the copy of the flop's d through three inverters (0.34, 1.5, 6 um); the copied first
stage's p gate on the clock copy (high before d rises); the x4 copy reduced to 86 + 4n units
(3.69 at trim 8). Run (tt5, same bench): PED 84.4 ps, TIN at the seam 66.5 ps, v(C_B) 1.7 mV
above v(C_A) at CKR for the smallest residue. The remaining 18 ps between PED and TIN at the seam
is the window of note "tdc: the REF retimer's CKR follows REF for ~75 ps past the seam" (TIN grows at 0.2..0.3 of the residue there).
