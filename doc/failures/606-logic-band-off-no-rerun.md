# logic: a band 0.2..0.4 GHz off never reruns band search

**Seen.** The logic's Python reference (model/controller.py, bit-exact with the RTL), FCW 40,
started by skip_search at bands 6, 10..13 and 17..20 of the benches' plant (2.6 GHz x 1.03^band,
K_D 0.35 MHz a code, the DAC reaching +-179 MHz): bands 6 and 20 (0.9 and 0.7 GHz off) rerun
band search after 17 cycles (every count step held), band 13 (182 MHz low, 3 MHz past the DAC)
after 248 cycles (the integrator at a rail); bands 11 and 12 (0.4 and 0.3 GHz low) and 17..19
never did in 1500 cycles, and never locked.

**Cause.** There the count steps stay within FCW/2 +- 2, so no sample is held, and the phase
error runs through the +-256 LSB wrap every 20..80 cycles, so e is +16 LSB half the time and -16
the other half: the output leaves the rail each time the sign turns, and the integrator never
holds a rail for 64 cycles, which the plan makes the only way back to band search.

**Fix.** A third way back: the unclamped error slipping a whole turn (across the wrap, from
beyond 128 LSB to beyond -128 LSB or back) twice the same way between two locks reruns band
search (band_err with the band forced). A pull-in does not slip (a band search leaves <= 60 MHz,
< 256 LSB of phase before the loop catches it). Run: the same starts rerun band search after
17 (band 6), 42, 55, 81 (bands 10..12), 248 (band 13), 79, 53, 36, 17 (bands 17..20) cycles and
all lock at band 15; `make logic-tb_seq` case 8 (bands 6, 11, 13, 18 and each forced).
