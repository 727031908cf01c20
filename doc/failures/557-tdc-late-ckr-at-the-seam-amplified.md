# tdc: a late CKR at the edge of the retimer's window is amplified by G + 1

## Seen
    signoff sim signoff/skaqpll.toml tdc --corner tt --at fcnt_mhz=1600 --samples 0
(schematic; counter of 0a984d5, residue and TA of 98777cc: half the pedestal cancelled.)
Trim-16 walk of 8 cycles: residues 0.014..0.889 Tc read codes 4..12 in order, crossing gain 9.02,
no crossing off its line at the smallest residue (0.014 Tc: t_cmp 1.650 ns, the line 1.71 ns);
the top code's margin to the time-out at trim 16 read -1.70 counts (note "tdc: at trim 16 the top code cannot clear the time-out by one count at FCW 32"). Step 12 predicted
(G 8.12). The 23-cycle walk at trim 12: crossing gain 8.17, G_est 8.76 (trim_rule_ok 0), f0 3,
seam gap 0.040 Tc, margin at trim 12 0.10 count; then the bench stopped on a code that falls:
residue -0.092 Tc read code 5 (t_cmp 2.279 ns) where -0.050 Tc read 3 (1.254 ns) and -0.003 Tc
read 4 (1.581 ns). 1764 s (566 s and 1198 s), 33.8 reference cycles simulated.

## Cause
At -0.092 Tc (57 ps) REF reached the retimer after the CKC edge and was still taken (the window
of note "tdc: the REF retimer's CKR follows REF for ~75 ps past the seam", which reaches ~75 ps at typical); at that edge of the window the flop decides late.
TIN ends at CKR and I_B starts at CKR, so a CKR late by d moves the crossing by (G + 1) d: the
crossing sat 1.24 ns above the line through its neighbours, which puts CKR ~0.13 ns late (read
from the crossing; CKR's own edge was not saved against the CKC edge in this run). The pedestal copy cannot
follow it: it is a late decision of the counter's flop, not a delay of its stages.

## Fix
Open; it is the retimer's (note "tdc: the REF retimer's CKR follows REF for ~75 ps past the seam"): a flop whose output follows its clock once it has decided
would leave only a metastable band a few ps wide. Nothing in the residue or TA can take the
lateness of CKR out of both TIN's end and I_B's start.
