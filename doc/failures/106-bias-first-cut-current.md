# bias: first-cut resistor gave 52.6 uA, and a 1/R trim undershot

## Seen
Bias bench at tt with R = rppd 2 um x 46 um: ib_dac_ua = 52.6. Lengthened by the 1/R ratio
to 48.4 um: ib_dac_ua = 49.1.

## Cause
MN1 sits at gm/ID 14.7 (moderate inversion), so dV_GS rises with the current and I0 goes as
about R^-1.4, not 1/R.

## Fix
l = 47.8 um from the two runs' slope. Run: bias bench at tt, ib_dac_ua = 49.98,
ib_div_ua = 49.98, ib_ta_ua = 50.08.
