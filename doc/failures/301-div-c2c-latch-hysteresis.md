# div: the c2c's cross-coupled pair held a partial swing at the slow corner

## Seen
Div bench run outside signoff at the three corners (4.0 GHz in, schematic, rppd stand-in for the bias
block), first c2c: self-biased inverter, one more inverter, a cross-coupled inverter pair a
quarter of that inverter's size on its outputs, output inverter. ckc_duty_err_pct = 0.86 at tt,
0.90 at fast and 18.9 at slow. At slow the second-stage outputs swung only 0.09..0.91 V and
their means stood apart (0.67 V and 0.48 V) although both sides were driven alike.

## Cause
At ss, 125 C and vdd 1.14 V the second stage did not reach the rails at 2 GHz, and the
cross-coupled pair on those partial-swing nodes latched one way: hysteresis, not edge
alignment. The output inverter then cut an unbalanced waveform.

## Fix
A third inverter stage of the same P/N ratio, and the cross-coupled pair moved to its
full-swing outputs, sized 0.4 of that stage. Same bench outside signoff: ckc_duty_err_pct 0.10 tt,
0.78 slow, 0.21 fast; with the first stage later doubled (failure note "the c2c lost its
output above 2.25 GHz at the slow corner") and the bias block: 0.08, 0.61, 0.38.
