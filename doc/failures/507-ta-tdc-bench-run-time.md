# ta: a tdc sweep takes 15 to 35 minutes, not 6

## Seen
tdc bench, tt, 16-cycle sweep (163 ns simulated): 914 s at 1.6 GHz and 1007 s at 2.0 GHz; a
32-cycle sweep would take ~35 minutes, and the trim needs two to three sweeps, so a corner and
fcnt takes about an hour against the aim of 6 minutes. The first 5 ns of the deck with the
counter removed ran in 3.6 s, with it 85 s.

## Cause
The counter holds about 1150 PSP transistors (13 kit flops of 32 devices each, 33 TSPC flops,
32 pass-gate muxes), 4748 equations in all: ~10 ms a Newton iteration, ~5 s a simulated ns at
20 ps steps (KLU saved 10 %).

## Fix
Open. The bench already trims from a short sweep (one counter period) and runs the 32-point
sweep only at the predicted step, with 20 ps steps and one warm-up cycle. Further: a lighter
counter (its output registers from TSPC flops instead of kit flops), or the TDC's trim steps on
a shorter reference period with the time-out scaled, both outside the TA.
