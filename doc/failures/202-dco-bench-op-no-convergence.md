# dco: the whole bench's operating point does not converge

**Seen.** The first dco bench deck (bias, dac, dco, div, both c2c, kit buffers on the bits,
supplies at their value, the ring kicked by .ic on stage 1's outputs) stopped at every point
at tt: dynamic gmin stepping and source stepping both failed, ngspice reported "The temperature
limiting function received NaN" (the HBTs' self-heating node) and "Transient op failed". The
same deck converged without the div and c2c, or without the dac, or without the dco, and
failed with the bit buffers replaced by resistors: no one block was wrong.

**Cause.** The operating point of ~40 self-heating HBTs and ~150 PSP devices from a cold start
is a hard Newton problem; with .ic on the ring the stepping runs through states where a
transistor's dissipation, hence its temperature, runs away.

**Fix.** The bench first runs the start-up case (both supplies ramped from 0, so its operating
point is all zeros), writes its last node voltages with wrnodev and uses them as .nodeset for
every kicked point. Run: the tt explore deck with that .nodeset converged at band 0 code 0
and band 31 code 1023 (2371 and 5687 MHz), and so does every point of the bench.
