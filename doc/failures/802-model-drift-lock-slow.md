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
bench (its former case, drift either way from the corner's lock with the corner's vcc +-5 %)
was rerun at commit 274e70d, with the blocks unchanged and the dco bench's start-up run
in cycles (`signoff sim signoff/skaqpll.toml model --corner slow`, 6.2 minutes wall):
- drift_lock_held 0; drift 226.4 MHz (137.5 by temperature, 88.9 by supply) at FCW 40's
  setting (band 28, code 512);
- channels locked at codes 367..670, K_D 0.324..0.351 MHz a code;
- its other slow rows met (dj 24.3 ps, rj 6.35 ps, cold start 9.32 us).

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

## With the corner's transistor TDC in the model
The model's TDC is now the transistor TDC measured inside the model bench (design review R15;
failure note "on the measured TDC the logic's trim rule stops away from the full scale at tt
and slow"). `SKAQPLL_CORNER=slow python3 benches/model.py` (outside signoff, run folder
build/bench/model/slow): drift_lock_held 0 again, drift 230.6 MHz (148.7 by temperature, 81.9
by supply); of the four cases, cold and low to hot and high (+3.42 -> +1.76 %) and hot and high
to cold and low held at every channel, cold and high to hot and low (+5.74 -> 0 %) only at FCW
35, 36 and 37, and hot and low to cold and high (0 -> +5.74 %) at none. The same command at tt
and fast: drift_lock_held 1.
