# dco: a plain ECL pair runs its off transistor at 2 V_BE, over the npn13G2 rating

**Seen.** The first ring stage was a plain ECL buffer (pair, rppd loads, emitter followers
driving the next pair). In its explore run (three stages, ideal tails, tt, 27 C) the pair's
emitters sat at 0.59 V with the off side's collector at vcc, a V_CE near 1.85 V. The sizing
script's ECL stage table (tt) shows the same for every tail current: largest pair V_CE 1.76 V
at 0.25 mA up to 1.94 V at 4 mA, against the model's vce_max of 1.6 V; at -40 C V_BE grows and
it gets worse.

**Cause.** With one follower between a stage's load and the next pair's base, the off
transistor's collector is at the load's top (vcc) while its emitter is two V_BE below the
previous load's top: V_CE = V_BE(follower) + V_BE(pair), whatever vcc is, so neither a common
load resistor nor a level shift in the follower helps.

**Fix.** A cascode npn13G2 with its base on vcc between each pair transistor and its load
holds the pair's collector at vcc - V_BE. In the explore run of the cascoded ring (same
currents, tt) the pair's largest V_CE is 1.12..1.17 V over node loads of 40..250 fF and latch
currents of 0..90 uA; the cascode itself sees V_BE plus the swing, under 1.4 V.
