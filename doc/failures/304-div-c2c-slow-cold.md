# div: the c2c runs out of speed at slow transistors and -40 C

## Seen
Div bench run outside signoff at the crossing slow and cold (mos_ss, res_wcs, cap_wcs, hbt_wcs, -40 C,
vdd 1.14 V, vcc 2.375 V, schematic, bias block): ckc_duty_err_pct 3.3 at 4.0 GHz in, 5.5 at
4.4 GHz, and at 5.0 GHz ckc stops after two edges (the divider itself stays exact:
iq_err_deg 0.002). At the slow corner (125 C) the same c2c reaches 6.0 GHz in.

## Cause
With vdd 1.14 V and both thresholds at their slow, cold values, the self-biased first stage
carries 8 uA at its switching point (47 uA at tt): each stage gains about 1.5 at 2.2 GHz, the
third stage no longer reaches the rails, and the cross-coupled pair on it latches instead of
following (as in the failure note "the c2c's cross-coupled pair held a partial swing at the
slow corner").

## Fix
Not made. Tried on the same crossing: cross-coupled pair halved (8.2 % at 4.4 GHz, 25 % at
5.0 GHz), removed (32 % at 4.4 GHz, ckc stops at 5.0 GHz), one more 1u/2u stage a side (6.2 %
at 4.4 GHz, stops at 5.0 GHz; tt worse, 0.88 %). The c2c's own range, 1.6..2.0 GHz, and the
band search's 2.2 GHz at slow are met; what would mend the cold corner is a larger swing at
the first stage (an HBT gain stage on vcc ahead of the AC coupling), about 0.5 mW more a c2c.
