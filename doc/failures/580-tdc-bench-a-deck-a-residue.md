# tdc: a walk of reference cycles costs 43 s a cycle; one deck a residue, stopped at CKT

## Seen
The walk of note "tdc: the bench took about an hour a corner against a CI budget of 36 cycles"
ran 33.8 reference cycles a run, 1458..1764 s outside signoff; the design review's R16 asks 16
runs in CI at 8 minutes or less each. Three probes of the bench's deck at tt, 1600 MHz,
schematic (ngspice with `rusage all`, the machine otherwise idle):
- a 12 ns transient took 99 s: 44 s of it the operating point (4107 Newton iterations of gmin
  stepping), 51 s the transient (888 time points, 4.2 iterations a point, 87 % of it loading
  the devices): about 43 s a 10 ns reference cycle with 736 of the ~900 MOS devices in the
  counter;
- the same deck with a .nodeset of its own operating point: 47 s (the operating point in 5 s);
  with the CKC pulse source replaced by a sine squared by the same two kit inverters: 667 time
  points instead of 888, the transient 38 s; with KLU the operating point failed ("timestep too
  small"); a larger maximum step (60 ps, 150 ps) changed nothing (856 points);
- the first REF edge after the operating point is not a measured cycle: three equal residues
  (0.389 Tc) read t_cmp 2.410, 3.538 and 3.537 ns. The counter's timer runs free from the
  operating point (pre rose at 1.23, 2.48 and 3.73 ns before any CKR) and precharged the TA in
  the middle of the first residue; .ic on C_A and C_B did not change it.
On the way, reading cnt_r from its sample latches at CKT gave code 0 or 63 for residues past
0.7 Tc: the latches open again when CKR falls (REF's fall, 5 ns after its rise).

## Cause
A walk simulates the whole reference period for each residue, though a residue's code is
settled once CKT rises (2 to 8 ns after REF), and every deck pays its own operating point and a
lead-in cycle for the timer.

## Fix
benches/tdc.py: one lead-in deck (the operating point, one REF edge whose CKR loads the timer,
to a whole CKC period after the release) writes every node's voltage; each residue then has a
deck of its own that starts from them (.ic while its operating point is taken), places one REF
edge, and stops when CKT has risen (`stop when` on CKT through a 300 ps observation RC); three
decks side by side; cnt_r read from its sample latches 1 ns after CKR, cnt_t after CKT. The
lead-in deck's operating point goes straight to source stepping (`option gminsteps=0`): the
default dynamic and true gmin stepping both failed there before source stepping converged; the
same end state to 1e-13 V, the lead-in deck in 42 s against 83 s (tt, loaded). In the CI run of
this step mismatch sample 6 at tt then failed its operating point: dynamic gmin, true gmin and
source stepping all failed on the counter's dynamic nodes, which have no path at DC. With 1 Gohm
from every node (`option rshunt=1e9`, as the loop bench's transistor run) it converged by
source stepping alone in 32 s (by the default stepping also in 32 s); the lead-in deck now runs
with both options and falls back to the default stepping once. Code
edges come from the crossing times against the quantizer the codes imply (the
bench's docstring says how). Runs outside signoff, schematic, counter, residue and TA as committed,
the machine loaded with five to seven other ngspice processes:
- tt, 1600 MHz: 241 s wall, 372 s of CPU (lead-in deck 83 s, residue decks 15..33 s, 12
  residues); crossing gain 9.06 at trim 16 (the walk's 9.02), trim 11 predicted. It stopped
  on a code that falls: residue -0.088 Tc, taken by the CKC edge before it with CKR 84 ps
  late, crosses at 1.696 ns (code 4), -0.059 Tc at 1.232 ns (code 3): R11, note "tdc: a late
  CKR at the edge of the retimer's window is amplified by G + 1".
- slow, 1600 MHz (`signoff sim signoff/skaqpll.toml tdc --corner slow --at fcnt_mhz=1600
  --samples 0`): the residue at 0.095 Tc sat on the comparator's floor and lifted the trim-16
  slope to 10.8 (9.1 from the three above it), so the trim-16 residues now start at 0.3 Tc;
  REF 0.106 Tc after the CKC edge was still taken (CKR 95 ps late), so the seam lies past the
  bench's residues and the run failed on the seam's gap: R11 again.
