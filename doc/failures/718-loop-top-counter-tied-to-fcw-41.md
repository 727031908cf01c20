# The top tied the counter to FCW 41, so channels 32..35 could not lock

**Seen.** The top's counter instance tied its static pins fcw0..fcw5 to 1 0 0 1 0 1 (FCW 41),
so the counter took F = floor(FCW/2) = 20 at every channel: the time-out came 16 counts and the
precharge release 17 counts after CKR, whatever channel the logic was built for. With the tdc
bench's decks instancing the top's own counter line, the model bench's TDC lane at 1600 MHz
(FCW 32, typical corner, TA extracted; `signoff sim signoff/skaqpll.toml model --corner tt`)
stopped at its lead-in deck: the precharge, forced at 1.32 ns, was not released before the
deck's 10 ns end (the release falls 10.6 ns after CKR, past the next reference edge), and the
new row tdc_top_fcw32_gain and every model row were not measured. At 16 and 17 counts a
reference cycle (FCW 32 to 34) the release falls at or after the next CKR, so the TA is never
precharged for the next measurement; at FCW 35 every other cycle is lost the same way.

**Cause.** The channel is the logic's configuration, but the counter's FCW was a constant in
the top. The benches did not see it: the loop bench ran FCW 40 on the top and, for another
channel, wrote a copy of the top with the counter's pins set to it; the tdc bench wrote its
own counter instance with its channel's pins; the model's counter takes F from FCW. No bench
ran the top as shipped below FCW 36.

**Fix.** The top has FCW pins (fcw0..fcw5). They drive the counter's FCW pins and, through the
logic's input bridge, the logic's fcw input, which samples them at reset release (the d_cosim
input vector grows from 17 to 23 bits, within the 32-bit limit; the output vector was full, so
the logic's own FCW register could not drive the counter). The loop bench drives the pins with
its channel and no longer rewrites the top; the tdc decks instance the top's counter line.
Runs, typical corner, TA extracted:
- model bench (`signoff sim signoff/skaqpll.toml model --corner tt`): gain16 9.04, row
  tdc_top_fcw32_gain met; dj 31.60 ps, rj 8.04 ps, cold start 7.72 us, as in the last CI run.
- loop bench at FCW 40 (`signoff sim signoff/skaqpll.toml loop --corner tt`): every figure as
  in the last CI run (lock_err 35.01 ps, pull-in 4.20 MHz, count 0, correction 1, spur -45.38
  dBc, power 26.28 mW, step_err 21.65 %).
- loop bench at FCW 32 and 35 on the top as shipped (`python3 benches/loop.py --fcw N` with the
  model bench's tt header and cells, TA extracted, outside signoff). The settling runs, whose
  fitted behavioural counter decodes its time-out from the same FCW pins, lock: FCW 32 at
  3199.55 MHz over the last 31 cycles, lock_err 52.3 ps, pull-in 5.13 MHz; FCW 35 at 3499.88
  MHz, REF to the next I edge 15.7 and 10.2 ps peak-to-peak over the last 32 cycles taken on
  alternate REF edges. At an odd channel I makes a half-integer number of periods in a reference
  cycle, so the bench's lock_err, taken against every REF edge, reads 3999 ps there and means
  nothing. The transistor run did not start at either channel: its placement found no first
  REF edge in 2..3 ns that keeps REF clear of the retimer's late window up to the logic's first
  sample (pending `loop_other_channels`).
- CI (`.ci/run` in a clean clone of 953869a): tdc_top_fcw32_gain 9.04 / 8.94 / 9.17 (tt / slow
  / fast), met; every other figure as in the CI run before but the fast settling run's
  pull-in, 7.26 MHz against 7.23, and step_err, 15.16 % against 15.10 %, whose deck gained the
  FCW pins' sources and bridged inputs.
- tb_cosim (Icarus): the FCW pins reach the logic LSB first, and a change of the pins after
  reset release is not taken.
