# dco: every fourth band step is 15 % larger, 3.62 % at slow

**Seen.** The dco bench (every band at code 0 and 1023) at tt gives band steps of 1.9..3.1 %,
but each step where bit 2 turns its caps off (bands 3->4, 7->8, ... 27->28) is 0.3..0.5 points
above its neighbours: 3.46 % at 23->24 and 3.51 % at 27->28. At slow (same bench, ss, 125 C,
2.375 V, wcs passives and HBT) the 27->28 step is 3.62 %, over the architecture's 3.6 % for
bands where 3.2..4.0 GHz falls (bands 27..28 span 3.32..3.79 GHz there). The overlap row is
not touched (66 % at slow, 58 % at tt).

**Cause.** From the tt steps, bit 0 takes 2.6 % off the period, bit 1 5.2 %, bit 2 10.95 %
against 10.4 % for a binary weight: the off switch's drain junction, in series with the cap,
is a larger share for the one-finger switches of bits 0 and 1 (whole drain perimeter) than for
bit 2's two fingers (shared drain), so bit 2's cap swings more between on and off. Bit 3 is
2.6 % heavy and bit 4 1 % for the same reason.

**Fix (not yet run).** Trim the caps to the measured weights: bit 2 5 % smaller
(3.66 x 3.47 um), bit 3 2.6 % (3.66 x 7.13 um), bit 4 1 % (7.32 x 7.25 um); the step pattern
should then flatten to about 3.1 % at slow (estimate from the weights above, not a run). The
bench at tt, slow and fast has to be run again on that change.

**Run (PTAT-referenced ring, bank unit 5.94 fF).** Bits 2, 3, 4 at 5 %, 2.6 %, 1 % under binary
(the fix above, scaled): the dco bench outside signoff at slow and fast showed the bit-4 step
(15 -> 16) at 4.12 % and the bit-3 steps (7 -> 8, 23 -> 24) at 2.83 % and 4.08 %, against
2.9..3.4 % beside them; bit 2 now 0.1 point light. Bits 2, 3, 4 set to 3.3 %, 4.5 %, 3.6 % under
binary (3.98 x 3.85, 3.98 x 7.6, 7.96 x 7.67 um): signoff sim dco, band step of the channel
bands 3.52 % at tt, 3.05 % at fast, 3.67 % at slow (28 -> 29; from the waveforms of the slow
run, which signoff stopped at its 30-minute limit after the band points).
