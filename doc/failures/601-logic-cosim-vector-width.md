# logic: d_cosim drops every bit past 32 of a vector

**Seen.** The first d_cosim wrapper packed all of the logic's pins: a 57-bit input vector (ckr,
rstn, cnt_r, cnt_t, ovf and the seven configuration buses) and a 39-bit output vector (band,
dac, tr, e_out, valid). An ngspice 45 run of it through `simulation="ivlng"` with adc_bridge
inputs and dac_bridge outputs hung after the initial transient solution (stopped at 120 s of
wall time, no time point done). A small probe then fed a counter a 32-bit and a 33-bit input
vector whose last bit enables the count: with 32 bits the count moved 1 -> 5 over four edges;
with 33 bits it stayed at 1.

**Cause.** ngspice 45's Icarus shim keeps each vector port in one 32-bit word (its bit masks
are 32-bit shifts), so a port wider than 32 bits loses its upper bits or corrupts the word next
to it.

**Fix.** Neither vector passes 32 bits: the input is the 15 dynamic bits (ckr, rstn, cnt_r,
cnt_t, ovf); the output is the 32 bits the loop drives (band, dac, tr, valid), and e_out stays
inside for the Icarus benches. The static configuration (FCW, Kp, Ki, band, trim, integrator
preset, f0) becomes parameters of the wrapper, set when the .vvp is built
(`iverilog -P logic_cosim.FCW=40 ...`); the logic still samples them at reset release. Run:
the cosim smoke deck (`make logic-smoke`) reads back dac_end = 306, band 16, tr all ones,
valid 1, as the Icarus bench's same sequence gives, at tt, slow and fast; the Icarus packing
bench (tb_cosim) checks every bit position with unequal settings.
