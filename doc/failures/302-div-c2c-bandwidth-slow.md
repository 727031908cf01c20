# div: the c2c lost its output above 2.25 GHz at the slow corner

## Seen
Div bench run outside signoff at slow with the input moved to the band-search range (first argument of
the bench, schematic, rppd stand-in for the bias block), c2c first stage 1u/2u driving an equal
second stage: ckc_duty_err_pct 1.9 at 4.5 GHz in (2.25 GHz ckc) and 33.5 at 5.5 GHz in; tt and
fast stayed under 0.4. The counter must count right up to 2.2 GHz ckc at slow (architecture,
"One reference cycle of the TDC").

## Cause
Each inverter stage had a gain near 1.5 at 2.25 GHz at ss, 125 C, vdd 1.14 V: the first stage
carried the same gate load as its own size, so little of the 0.3 V CML swing was amplified
before the output stage.

## Fix
First stage doubled to 2u/4u (about 47 uA standing at tt), the second stage left at 1u/2u,
half its size. Same runs: slow 0.55 at 4.5 GHz, 1.5 at 5.5 GHz, 3.2 at 6.0 GHz; tt 0.27 and
fast 0.18 at 4.0 GHz; the two c2c draw 0.95 mW together at tt. With the bias block and the
bench's final clock: slow 0.51 at 4.5 GHz and 0.55 at 6.0 GHz in.
