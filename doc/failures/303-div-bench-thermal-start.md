# div: the bench read a start-up skew of I against Q from self-heating

## Seen
Div bench outside signoff with the clock source as a PULSE starting at a rail: iq_err_deg 0.29..0.45
with 30 ps edges and 1.05..1.82 with 100 ps edges at tt, slow and fast (schematic), falling
as the run went on. In a 40 ns run at fast (100 ps edges, 0.3 V swing) the delay from the
ckp rise to I's edge and from the ckn rise to Q's edge differed by 2.9 ps at the start, 1.5 ps
at 10 ns and 0.14 ps at 35 ns.

## Cause
At the operating point of t = 0 the clock stood at one rail: the ckn side of each clock pair
carried the whole tail and the ckp side none. npn13G2 Nx=1 self-heats (rth * cth near 5 ns,
about 15 K at 1.3 mW), so the two sides started at different temperatures and V_BE, and the
master and the slave switched at different points of the clock until the running clock evened
them out. Not the divider's steady state: a start-up of the bench.

## Fix
The clock is a repeating PWL that starts at its common mode, mid-edge, so each device starts at
its running average power; same 40 ns run: the two delays agree within 0.01 ps from 3 ns on,
iq_err_deg 0.0013. The c2c's AC-coupled self-bias then settles with about 3 ns time constants
(ckc duty 50.49 % at 4 ns, 50.07 % from 13 ns on), so the bench measures from 12 ns.
