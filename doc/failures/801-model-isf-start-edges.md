# model bench: the ISF's phase shifts were read against a period 12 % short

## Seen
A development run of the model bench's ISF part at tt (band 18, code 512, outside signoff, run
folder build/model/tt): the kick-free run's period came out 238.2 ps, while its last cycles were
272.7 ps apart and the oscillator point at the same setting read 3665 MHz (272.8 ps). Every
kick's phase shift, -2 pi D / T, was 1.145 times too large, so the ring's part of the random
jitter's variance 1.31 times (the first signoff run at tt printed rj_rms_ps = 8.05 with the
ring's sources 39 % of it).

## Cause
The run starts from the ring's balanced operating point: for the first ~0.6 ns its small swing
crosses zero every 20..30 ps, and the period was the mean over all rising edges, these included
(measure.period_s over the whole run).

## Fix
The period is the mean over the kick-free run's last 20 cycles (ISF_PERIOD_CYCLES), which are
settled and carry no kick; the kicks' phases in the cycle were already read from the node's own
crossings around each kick. Run: `signoff sim signoff/skaqpll.toml model --corner tt` gave
rj_rms_ps = 7.73 (ring sources 34 % of the variance); the block netlists had also changed
between the two runs, so not all of the difference is this fix.
