# logic: the rail rule reruns band search during a long pull-in

**Seen.** A cold start at FCW 40 on the logic benches' plant with bands 4 % apart, the nearest
band 75 MHz above the channel at dac 512 and K_D 0.175 MHz a code (half the design value), run
through the logic's Python reference (model/controller.py, bit-exact with the RTL): BAND ends
at cycle 91, ACQUIRE at trim 16 runs to cycle 260, BAND again, and so on every ~260 cycles
(19 state changes in 2500 cycles, no LOCK); dac touches 0. The same case in the Icarus bench
(tests/rtl/tb_seq.sv, case 1b) did not lock within 2500 cycles. With K_D 0.35 or 0.7 MHz a code,
and at half K_D with 0 or 40 MHz of band error, the cold starts lock in 536..710 cycles.

**Cause.** The channel needs dac 83 there; while the phase error is clamped at -16 LSB, P is
-144 codes, the output sits at 0 and the integrator is frozen by the anti-windup, which the
logic counts as "I holds a rail". The DCO at dac 0 is only 14.5 MHz slower than the channel, so
it takes more than 64 cycles to wind the phase back, and the 64-cycle rule fires first. The
case is outside the architecture's overlap rule (the DAC spans 179 MHz at half K_D, under 1.25
band steps, 200 MHz), which is why a 75 MHz band error does not arise with a conforming
oscillator; the oscillator's measured K_D and band steps decide whether it can.

**Fix.** Open. The slips of the phase error (the failure note "a band 0.2..0.4 GHz off never
reruns band search") separate a frequency the DAC cannot reach from a pull-in, but the rail
rule, which catches a band just beyond the DAC's reach (3 MHz past it: band search again after
248 cycles), still counts a pull-in held at a rail. The case stays out of the bench with its
reason written beside it.
