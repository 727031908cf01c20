// logic_cosim: skaqpll_logic packed for ngspice's d_cosim (simulation="ivlng", Icarus).
// One input vector and one output vector: Verilator's vlnggen reorders separate ports, so the
// same one-of-each layout serves both simulators. Index i of each vector is the i-th node in
// the d_cosim instance's input or output list (d_cosim gives the list's first node to the
// vector's leftmost bit, so the vectors are declared [0:N-1]). Buses go LSB first, as the
// blocks' ports do.
//
//   din  [0]      ckr              dout [0:4]    band[0..4]
//        [1]      rstn                  [5:14]   dac[0..9]
//        [2:7]    cnt_r[0..5]           [15:30]  tr[0..15]
//        [8:13]   cnt_t[0..5]           [31]     lock
//        [14]     ovf
//        [15]     ref (REF, the REF watchdog's clock)
//        [16]     cnt_msb (the counter's free-running MSB, the LOCK watchdog's clock)
//        [17:22]  fcw[0..5] (the top's FCW pins, which also drive the counter's)
//
// ngspice 45's Icarus shim carries each vector port in one 32-bit word: a 33rd bit is lost
// (seen in a d_cosim run with a 33-bit input, and a 57-bit input hung the run). So neither
// vector may pass 32 bits. FCW comes in on the top's FCW pins, the same nets that set the
// counter's time-out; the rest of the static configuration is parameters here, set when the
// .vvp is built (iverilog -P logic_cosim.KP=9 ...). The logic samples all of it at reset
// release as it would the pins. The other status pins (lol, cal_fail, band_err, trim, f0,
// state), e_out and valid stay inside: only the Icarus benches read them.
//
// The defaults are the forcing mode that the loop bench's runs use (band, trim, integrator
// preset and f0 given, no band search, no trim): the loop starts near lock at once.
//
// The timescale sets d_cosim's time step: one Icarus tick a picosecond.
`timescale 1ps / 1ps
`default_nettype none

module logic_cosim #(
  parameter int KP   = 9,    // proportional gain, DAC codes per LSB
  parameter int KI   = 4,    // integral gain, 1/16 code per LSB a cycle
  parameter int BAND = 16,   // band, 0..31
  parameter int TRIM = 16,   // TA trim, ones in tr
  parameter int DAC  = 512,  // integrator preset
  parameter int F0   = 3,    // fine code of a zero residue (the tdc bench's lowest code)
  parameter bit FORCE_BAND  = 1'b1,  // band := BAND for good
  parameter bit SKIP_SEARCH = 1'b1,  // no first band search
  parameter bit FORCE_TRIM  = 1'b1,  // trim := TRIM, f0 := F0, no TA trim
  parameter bit FORCE_DAC   = 1'b1   // the integrator starts from DAC (else 512)
) (
  // Ascending on purpose: index i is the i-th node of the d_cosim list.
  /* verilator lint_off ASCRANGE */
  input  logic [0:22] din,
  output logic [0:31] dout
  /* verilator lint_on ASCRANGE */
);

  logic [5:0]  cnt_r, cnt_t, fcw;
  logic [4:0]  band;
  logic [9:0]  dac;
  logic [15:0] tr;
  logic        lock;

  // The buses arrive LSB first: cnt_r[i] is din[2 + i].
  always_comb
    for (int i = 0; i < 6; i++) begin
      cnt_r[i] = din[2 + i];
      cnt_t[i] = din[8 + i];
      fcw[i]   = din[17 + i];
    end

  // The status pins past 32 bits are left inside: only benches read them.
  /* verilator lint_off PINCONNECTEMPTY */
  skaqpll_logic logic_i (
    .ckr(din[0]), .rstn(din[1]), .ref_clk(din[15]), .cnt_msb(din[16]), .cnt_r, .cnt_t,
    .ovf(din[14]),
    .fcw, .kp(5'(KP)), .ki(5'(KI)),
    .force_band(FORCE_BAND), .skip_search(SKIP_SEARCH), .force_trim(FORCE_TRIM),
    .force_dac(FORCE_DAC),
    .band_cfg(5'(BAND)), .trim_cfg(5'(TRIM)), .dac_cfg(10'(DAC)), .f0_cfg(6'(F0)),
    .band, .dac, .tr, .lock, .lol(), .cal_fail(), .band_err(), .trim(), .f0(), .state(),
    .e_out(), .valid()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  always_comb begin
    for (int i = 0; i < 5; i++)  dout[i]      = band[i];
    for (int i = 0; i < 10; i++) dout[5 + i]  = dac[i];
    for (int i = 0; i < 16; i++) dout[15 + i] = tr[i];
    dout[31] = lock;
  end

endmodule

`default_nettype wire
