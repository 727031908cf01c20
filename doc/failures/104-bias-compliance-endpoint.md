# bias: the compliance point at vcc - 1.0 V was outside its own sweep

## Seen
Runs outside signoff of the bias bench at slow, fast and at tt with vcc at 2.375 and 2.625 V: "meas dc
ipin_hi find i(vpin) at=1.625 failed! ... out of interval", the bench exited 1.

## Cause
The sweep ended at vcc - 1.0 V in steps that did not land on it; rounding put the last point
just short of the end, so the end point of the compliance range had no data.

## Fix
The sweep runs one step past vcc - 1.0 V (120 steps from 0.3 V). Run: bias bench at tt, slow,
fast and both supply ends, all exit 0, compliance_err_pct 0.27..0.43.
