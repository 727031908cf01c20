# ta: I_B started a clock-to-Q after ckr

## Seen
TA at tt, trim 8 (TA alone, schematic): I_B started 150 ps after ckr (the flop's clock-to-Q),
and a fit of cmp delay against tin width read an offset of 1.05 ns, most of the DR1 budget.

## Cause
I_B was switched by the flop's output q, while tin ends a gate or two after ckr rises.

## Fix
I_B is switched by nor(ckr, q) and its inverse, so it starts at ckr through two gates (as tin
reaches the on switch) and the flop holds it after ckr falls; the comparator's reset and the cmp
gate use the same signal. Run: same bench, offset 0.60 ns (sharp pulses), 0.45 ns with the
residue block in front.
