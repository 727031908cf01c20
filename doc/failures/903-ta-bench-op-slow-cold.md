# residue and TA bench: the operating point fails at slow and cold

## Seen
Residue and TA bench (benches/ta_pedestal.py, outside signoff, schematic), 1600 MHz, trim 8,
at the crossing slow and cold (mos_ss, res/cap/hbt wcs, -40 C, vdd 1.14 V, vcc 2.375 V),
commit 75c64a7, in its own copy of the tree:

    SIGNOFF_TEMP=-40 python3 benches/ta_pedestal.py --corner slow

stopped after 14 s: "Transient op failed, timestep too small; The operating point could not be
simulated successfully" (dynamic and true gmin stepping and source stepping all failed; every
node's last voltage NaN). No figure. The same bench converged at the crossing of slow
transistors and fast passives (the same MOS, temperature and supplies, bcs resistors and
capacitors), and the counter bench, which presets every flop by .ic, ran at this crossing.

An operating point alone of the same deck (build/crossings/x1/diag_ta) fails the same way; with
`option rshunt=1e12` (1 pA/V from every node to ground) it converges, with the REF retimer's
stage-3 node xfr.qb at 0.42 V, between the rails. The whole bench in a copy of the tree with
only that option added (build/crossings/x1c; not the bench as committed) ran in 414 s:
crossing gain 9.24, t_x at rs = 0 on the line 1038 ps, the first ~40 ps past the seam 760 ps
(the comparator's start, x_seam -276 ps), drop of v(C_A) off its line 18.6 %, TIN's slowest
edge 44.6 ps, pedestal 99.5 ps, PED 118.1 ps, v(C_B) - v(C_A) at CKR +0.5 mV: the TA works
here as at the crossing of slow transistors and fast passives (gain 9.01, 18.0 %).

## Cause
Likely the bench's operating point, not the blocks: the retimer's TSPC flops (counter_tspc)
leave their stage-3 nodes without a DC path at the operating point (the counter bench presets
them for this reason), and with ss devices at -40 C the leakage that otherwise fixes them is
too small for the solver. The node that stops it was not isolated; the rshunt run shows that a
small conductance to ground is enough.

## Fix
Not made: a mend of the bench is a change for later, and no bench or block was changed here.
Candidates: preset the retimer's flops by .ic as the counter bench does, or start the run from
a .nodeset. The TA's own misses at this crossing (the line's 18.6 % against the design review's
2 %, TIN's edges against its 20 ps, the comparator's start near the seam) are those of failure
notes "ta: with the pedestal cancelled in full the comparator fired on its release" and "residue and ta: the R4 run misses TIN's edges, the pedestal's spread and the 2 % line", larger here.

## Cause found and fix
The node that stops the solver is the TA's: pre is low at the start of the run, so C_A and C_B
(xta.va, xta.vb) have no DC path. The bench now presets them by .ic at vdd (precharged), with
CKR low and the single-phase flops' qb high as the counter bench does (benches/ta_pedestal.py);
no rshunt.
Run with the preset and the comparator start that was tried and not kept (failure note "ta: the
comparator fires on its release at fast transistors and 125 C"; `SKAQPLL_CORNER=slow
SIGNOFF_TEMP=-40 python3 benches/ta_pedestal.py --corner slow`, schematic): the operating point
converges and the transient runs to its end; the bench then stops on its second cycle (REF at
18.5 ns, a residue near the top of the range, just before the seam): cmp did not rise before
pre (6.8 ns after REF), so the TA's crossing for the top residues comes later than the bench's
pre at this crossing. At tt the preset changes no figure (with that comparator: gain 8.19, t0 827 ps, x_seam 28.2 ps,
as without the preset). Open: the TA's top crossing at slow and cold against the time-out (the design
review's R3; failure note "at trim 16 the top code cannot clear the time-out by one count at
FCW 32").
With the block as committed (the former comparator start), the same command: the bench runs
to its end and prints its figures (950 s, the machine loaded): gain 9.28, t0 1029 ps, x_seam
-268 ps (the first ~40 ps past the seam read the comparator's start, failure note "ta: with the
pedestal cancelled in full the comparator fired on its release"), drop of v(C_A) off its line
18.7 %, TIN's slowest edge 44.6 ps, pedestal 99.6 ps, PED 118.1 ps, v(C_B) - v(C_A) at CKR
+0.49 mV: the rshunt diagnostic's figures above within 1 %.
