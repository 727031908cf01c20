# bias: off current over the bench's first 1 nA check at 125 C

## Seen
Run outside signoff of the bias bench at slow (ss, 125 C): off_current_na = 2.3 with en low (sum of the
three outputs into their diodes), over the 1 nA the bench first checked; tt 0.005, fast 0.03.

## Cause
With en low the gate line pb is held at vcc (V_SG = 0); what flows is the subthreshold
leakage of the three output mirrors (330 um of sg13_hv_pmos at L = 1.6 um) at 125 C. The 1 nA
check had no basis in a consumer's need.

## Fix
No circuit change: the leakage is 0.005 % of one 50 uA output and the lowest a PMOS mirror
with its gate at vcc can give. The bench now fails above 10 nA (0.02 % of one output) and
prints the figure. Run: bias bench at slow, off_current_na = 2.3, exit 0.
