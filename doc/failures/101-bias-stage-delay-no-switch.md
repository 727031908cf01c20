# bias sizing: an Nx = 1 buffer stage at 6 mA tail does not switch

## Seen
First run of the HBT sizing script at tt (tail currents 0.25..8 mA for every Nx): the stage
delay table stopped at Nx = 1, 6 mA with "no crossing found"; at 4 mA the stage still switched
but its swing had fallen to 292 mV of 300, and the same Nx = 1 device read fT = 65 GHz at
6.8 mA and 6.7 GHz at 10 mA (|h21| = 1, V_CE = 1 V) against 415 GHz at 2.2 mA.

## Cause
An Nx = 1 npn13G2 peaks in fT near 2 mA and is deep in high injection past 5 mA; its
follower and pair no longer pass a 300 mV step within the 500 ps half period.

## Fix
The delay sweep takes tail currents up to 4 mA per Nx (Nx = 1: 0.25..4 mA; Nx = 2 and 4:
0.25..8 mA), and the docstring says why. Run: HBT sizing script at tt, 24 stages all switch,
least delay 1.97 ps (Nx = 1, 4 mA), 2.02 ps (Nx = 2, 8 mA), 2.22 ps (Nx = 4, 8 mA).
