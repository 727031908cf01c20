# measure: a spur read from a square clock resampled at 4 x its carrier

## Seen
`spur_dbc` on a 2.0 GHz square clock with 30 ps edges whose edge times carry a 100 MHz
phase modulation of -40 dBc (the signal of `test_spur_rate_holds_for_a_square_clock` in
tests/test_measure.py), record of 32 reference periods on a non-uniform grid, Hann window,
resampled at 4 x harmonics x carrier:

| harmonics | rate | spur read |
|---|---|---|
| 1 | 8 GHz | -43.05 dBc |
| 2 | 16 GHz | -40.53 dBc |
| 3 | 24 GHz | -39.87 dBc |
| 5 | 40 GHz | -40.01 dBc |
| 10 | 80 GHz | -40.00 dBc |

At 4 x the carrier the figure is 3 dB off, in the direction that passes the specification's
reference spur row.

## Cause
A square clock's harmonics k fc carry sidebands at k fc +- k fm with k times the modulation
index, so their level relative to the fundamental stays near the fundamental's own sideband
level. Every tone of a locked record sits on a multiple of the reference frequency, so a
harmonic that folds back below the new Nyquist frequency can land on fc +- fm itself and add
to, or cancel, the spur.

## Fix
The waveform is resampled at 4 x the fifth harmonic (20 x the carrier, 40 GHz for I at
2.0 GHz) by slot means of the piecewise-linear waveform (a boxcar filter, exact on ngspice's
grid), which leaves the folded harmonics at least 26 dB further down. Run: `python3 -m pytest
-q tests/test_measure.py -k "square_clock or rate_holds"` reads -40.0 +- 0.1 dBc at 5 and 10
harmonics and -40.0 +- 0.5 dBc by both the waveform and the edge-time method.
