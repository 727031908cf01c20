# ta: short tin pulses did not steer I_A, or steered it with a long tail

## Seen
TA at tt, trim 8, tin pulses from two kit inverters (TA alone, schematic):
- on switch driven through two internal inverters, dummy through one: a 54 ps pulse moved
  v(C_A) by 0 mV, a 97 ps pulse by 21 mV (dead zone ~45 ps, soft knee to ~110 ps);
- dummy gate at a fixed 0.72 V instead: a 61 ps pulse took 62 mV (23 mV expected), and the
  charge per ps fell from 0.82 to 0.39 mV/ps over the first 130 ps.

## Cause
First case: the on switch conducts only above xa + Vt ~ 1.05 V and the internal inverters' delay
ate the top of short pulses. Second case: with a fixed dummy gate xa follows tin (0.2 to 0.7 V),
so each pulse also takes C_xa (~15 fF) x 0.5 V from C_A, settling with a source-follower tail.

## Fix
tin enters one low-threshold inverter (tinb: dummy gate), then one kit inverter (a: on switch);
xa stays near 0.6 V, the dummy lets go one gate before the on switch takes over (a fixed charge
each pulse), and I_B starts from ckr through a NOR and an inverter, the same two gates. Run: same
bench with 15 ps edges, response from a 20 ps pulse, residual of a line 168 ps peak-to-peak at
the output over 20..300 ps (+-0.13 of an output LSB, Tc = 625 ps, at 1.6 GHz).
