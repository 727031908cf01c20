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

## Third attempt (oscillator and DAC), not committed
The failure note on the DAC span at slow has the runs: each variant's drift pair at this
setting (band 28, code 414 at slow), made with the dco bench's functions and this bench's
drift runs (supply +-5 %, -40 and 125 C). The block as it stands reads 89.3 + 136.1 MHz, the
figures above. The levers found:
- supply: about 57 MHz is the main tail's current following its V_DS, which follows vcc
  (ideal tail: 31.8 MHz). Shared drains on the tail: 67.6 MHz, but the ring runs 6 % slower.
  Reference mirror L x 3: 79.9 MHz.
- temperature: a reference R with 47 % of its conductance in rhigh: 96.8 MHz (supply 97.3 MHz,
  power +5.6 % at slow).
The best combination is about 170 MHz. The reach here is about 116 MHz (codes 352..645 at
0.33 MHz a code). drift_lock_held would stay 0 at slow, so neither block was changed and this
row stands as a miss. That note lists what the architecture would need: a DAC span about
2.3 x today's, or a tail that does not follow vcc (more compliance under the pair) together
with temperature compensation, or LOCK kept across a band step while locked. The model
bench was rerun at commit 274e70d, with the blocks unchanged and the dco bench's start-up run
in cycles (`signoff sim signoff/skaqpll.toml model --corner slow`, 6.2 minutes wall):
- drift_lock_held 0; drift 226.4 MHz (137.5 by temperature, 88.9 by supply) at FCW 40's
  setting (band 28, code 512);
- channels locked at codes 367..670, K_D 0.324..0.351 MHz a code;
- its other slow rows met (dj 24.3 ps, rj 6.35 ps, cold start 9.32 us).
