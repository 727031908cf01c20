# dco: a frequency taken between fixed crossings caught the start-up

**Seen.** The first tuning sweep of the explore deck measured frequency with `meas` between
the 8th and 16th rising crossings of op - on. At tt it gave 27.6 GHz at band 0 with 40 uA of
latch current, and at band 31 numbers that went down and up again with current (3410, 6088,
3945, 4062 MHz); the waveform showed the ring sitting near its balanced point for ~3 ns after
the supply ramp before oscillating, so the fixed crossings fell in the start-up.

**Cause.** A perfectly symmetric ring starts only from numerical noise; when it starts is not
set by the circuit, so a window fixed in crossings (or in time) does not say the ring has
settled.

**Fix.** The bench finds the cycle after which every cycle's peak-to-peak amplitude stays
within 2 % of the last one and averages the period over the last six of those cycles; fewer
than seven settled crossings fails the point. The ring also has one known asymmetry (2 fF more
wire on stage 1's positive output) that gives the supply ramp a kick, and the points start
from .ic. Run: the tt sweep of the bench (every band at codes 0 and 1023) gives a frequency
rising with band at both codes.
