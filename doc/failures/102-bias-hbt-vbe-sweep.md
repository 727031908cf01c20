# bias sizing: I_C of an Nx = 1 device falls above V_BE = 1.33 V

## Seen
HBT sizing script at tt: the DC sweep first ended at V_BE = 1.2 V and missed 10 mA at Nx = 1
("outside the V_BE sweep"); extended to 1.6 V, the new monotonic check stopped the run:
I_C of Nx = 1 peaks at 11.1 mA at 1.328 V and then falls (Nx = 2: 22.2 mA at 1.324 V).

## Cause
Self-heating and base and emitter resistance at V_CE = 1 V: past the peak one I_C has two
V_BE values and an interpolation on log I_C would pick either.

## Fix
Sweep 0.6..1.3 V, below every peak; the check that I_C rises monotonically stays. Run: HBT
sizing script at tt, all 39 points of the fT table measured (10 mA at Nx = 1: V_BE 1.201 V).
