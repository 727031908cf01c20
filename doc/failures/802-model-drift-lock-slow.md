# model: LOCK does not hold the drift between temperature and supply ends at slow

## Seen
`signoff sim signoff/skaqpll.toml model --corner slow` (schematic): drift_lock_held = 0 against
its row's 1. At the FCW 40 setting (band 28, code 414) the oscillator moved 136.1 MHz between
-40 and 125 C and 89.3 MHz between vcc - 5 % and vcc + 5 % (drift_mhz = 225.3); with
K_D = 0.33 MHz a code (0.32..0.35 over the channels) that is about 680 codes, and the channels
lock at codes 352..645, so a drift of that size either way runs the code into 0 or 1023 and LOCK
drops. At tt the same case held (drift_lock_held = 1; the first tt run read drift 156.4 MHz:
87.8 by temperature, 68.6 by supply, K_D 0.44 MHz a code).

## Cause
The DAC's span (about 1023 x K_D = 340 MHz at slow) is less than a band step plus twice the
drift, the design review's R5 requirement with the drift measured here. The figure is an
estimate that leans high: the whole temperature range and the whole supply range are added,
and a lock at the corner's own temperature and supply is driven the whole drift either way
(a lock at one end drifting to the other moves once, not both ways).

## Fix
Not fixed in the model bench: the oscillator's and DAC's design set the span and the drift
(blocks dco and dac). The row stands at slow as a miss until they change; the bench prints
drift_temp_mhz, drift_vcc_mhz and the K_D range to judge a change by.

## The case as the design review's plan states it
The bench's case was stricter than the plan's and its supply ends were wrong: it drove the
whole drift either way from a lock at the corner's own temperature and supply, and it took the
supply ends as the corner's vcc +-5 % (2.256..2.494 V at slow, 2.494..2.756 V at fast, outside
the specification's 2.375..2.625 V). It now measures the FCW 40 setting at the four ends of
-40..125 C and vcc 2.5 V +-5 % together, and for each end A the model locks from reset with
its DCO law moved by A's offset (so its band search runs at that end) and then drifts to the
opposite end B (both moved), at every channel.
`SKAQPLL_CORNER=slow python3 benches/model.py` (outside signoff, schematic): ends against the
corner's own frequency (which is the hot and low-supply end, 0 %): cold and low +3.43 %, cold
and high +5.75 %, hot and high +1.76 %; drift_mhz 231.1 (temperature 149.1, supply 82.0);
drift_lock_held 0: from the hot and low end the ring speeds up by 5.75 % (about 700 codes at
K_D 0.325 MHz a code) against a DAC span of about 330 MHz (8 %), so the code rails whichever
band the search picks. At tt (the same command with SKAQPLL_CORNER=tt): ends -0.69, +1.30,
-2.66, -1.18 % (cold low, cold high, hot low, hot high), drift_mhz 158.8, LOCK held in all
four cases at every channel (drift_lock_held 1).
