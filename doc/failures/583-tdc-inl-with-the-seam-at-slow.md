# tdc: counted with the seam's edge, the floor at slow makes the INL 1 LSB or more

## Seen
    signoff sim signoff/skaqpll.toml tdc --corner slow --at fcnt_mhz=1600 --samples 0
(schematic; the TA of commit 088fe59.) Trim 16: crossing gain 9.06, trim 11 predicted. At trim
11 the residues -0.097, -0.050, -0.006, 0.041 and 0.085 Tc all read code 3 and crossed at
1.180..1.199 ns, the comparator's floor; 0.245, 0.495 and 0.745 Tc crossed at 2.113, 3.559 and
4.803 ns. The run stopped on the seam (residues span -0.097..0.745 Tc, R11), so no INL was
printed. Its trim-11 cycles, fed by hand to the bench's own functions with the seam placed at
five points of its interval (-0.255..-0.097 Tc): the INL over every edge of the period read 1.00
to 2.00 LSB (the bottom code 2.2..3.5 LSB wide), the former figure through the inside edges
alone 0.11..0.21 LSB. An estimate from a run that stopped, not a figure of the bench.

## Cause
Residues up to about 0.09 Tc above the seam cross at the comparator's floor, so the bottom code
spans the floor and the retimer's late window together (the design review's R21). The inside
edges lie near their own line, and the former INL left the seam's edge out.

## Fix
The bench now counts the seam's edge (the design review's R21; its docstring, "INL"), so this
TDC fails tdc_inl at slow once the run gets past the seam. The floor itself is the TA's and the
window the retimer's (R11): open, no circuit changed here.
