# dco: points started from an operating point at their code; a drift point's failed in the DAC fault's copy

## Seen
benches/dco.py's sweep was changed to start each point from an operating point solved once at
its DAC code (nominal supply and temperature), instead of the start-up run's end state, to cut
the gmin stepping (6..9 s of a point's ~17 s). Outside signoff, schematic: the dco bench at tt
11.2 s a point against 17.2 (same load), every figure within the bench's resolution (frequency
0.03 % at most, V_CE 0.8 mV), and every dco row met at slow and fast. In the CI run of this step
the loop bench's fit took 226 s at tt (618 s in the CI run before), but:
- the DAC fault's copy (bit 6 at half weight) ran the model bench at tt into a drift point it
  could not start: band 21, code 447, -40 C and the supply's low end: "Transient op failed, timestep too
  small", and no complete point at code 447 to start from; the bench exited 1, row dj gave no
  value at tt, and signoff counted the fault as not caught (slow and fast read dj 126 and
  188 ps, over the row);
- model_agreement at tt read 23.1 % against 19.9 % in the CI run before (the loop's fit moved).

## Cause
The guess at nominal supply and temperature is farther from a drift point's operating point
(67 K and 5 % of supply away) than the start-up run's end state was for the code the fault's
table moved the channel to; the fallback takes a neighbour at the same code, and there was none.

## Fix
Reverted: the dco bench starts every point from the start-up run's end state again, as in the
CI runs before, where the fault was caught at tt and fast. The change's cost cut stays on the
pending list (dco_bench_nodeset_cost) with this case; a second try would fall back to the
start-up run's guess before the neighbour's end state.
