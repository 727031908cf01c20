# dco: at fast the lowest band starts above 3.2 GHz and the top bands lose their DAC span

**Seen.** The dco bench outside signoff at fast (ff, 1.26/2.625 V, -40 C, bcs passives and HBT):
band 0 at code 0 is 3248 MHz (the specification's oscillator row needs <= 3200), and the DAC
span, 11.9 % at band 0, falls with frequency to 3.6 % at band 24 (6.2 GHz), 1.8 % at band 28
and 0.9 % at band 31 (7.6 GHz), so bands 24..31 no longer overlap (least overlap -136 %,
bands 30/31). The same bench gives 2373..5664 MHz and 58 % least overlap at tt, 1719..4115 MHz
and 66 % at slow: the corners move every band's frequency by +37 % (fast) and -27 % (slow),
where the architecture planned about +-20 %. The dac delivers the same itail at fast as at tt
(78.4 against 78.7 uA at code 0, DC check of the dac with the bias block).

**Cause.** The period is set by the rppd loads times the node capacitance (both -10 % at fast)
and by the HBTs' own delay, which falls at -40 C; the main tails run from an rppd reference
whose current rises at fast (2.625 V, bcs rppd). Together the range at tt (2.39:1) is just
the 1.25 x 1.88 = 2.35:1 that fast and slow need, with no margin. The latch's share of a
stage's delay falls as the stage gets faster, so above about 6 GHz its tuning fades.

**Fix (not yet run).** Widen the range at the bottom (tt band 0 at code 0 near 2.2 GHz:
larger bank unit or a sixth band bit, which changes the dco's port list) so fast starts under
3.0 GHz; and keep the top bands inside the latch's working range at fast: a larger fixed cap
with a bank that keeps slow's top over 4.0 GHz, or a latch current that rises with band. The
bench at the three corners has to be run again on that change.

**Fix (run).** The design review's R5: the main tails and the followers' current sinks mirror a
PTAT reference in the dco (I0 = V_T ln 8 / R, R an rppd of the loads' width), and the dac makes
its latch current from a replica of that cell, so the swing is a fixed multiple of V_T and the
latch's share holds over the corners; bank unit 5.94 fF, fixed cap 45 fF, DAC 98 uA at tt.
Explore runs (build/dco/x, six points a corner) on the way: with the reference and 8 single
devices as follower sinks and the old 60 fF, 2219..4904 MHz at tt; fixed cap 45 fF and one
8-finger sink, 2413..5715 MHz at tt and 1946..4571 at slow; bank unit 5.94 fF, 2191..5764 at
tt, 1769..4580 at slow, 2762..7260 at fast; DAC 80 -> 98 uA, fast band 0 span 15.2 -> 18.3 %,
band 31 7.0 -> 8.3 %. Runs of the bench (`signoff sim signoff/skaqpll.toml dco --corner tt`,
and fast): tt 2159..5766 MHz, least overlap 59.5 %; fast 2722..7275 MHz, 63.4 %; slow (its
signoff run stopped at the bench's 30-minute limit after all 64 band points; figures from those
waveforms with the bench's own functions) 1743..4574 MHz, 59.9 %. The top bands' DAC span at
fast is 8.2 % (was 0.9 %). The corner spread is 1.56:1 (fast band 0 over slow band 0).
