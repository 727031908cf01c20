// skaqpll_logic: the loop's logic on CKR, phase detector and PI filter (architecture, "Logic").
// The sequencer, band search, TA trim and lock detection are not here yet: band, trim, the
// integrator's preset and f0 are configuration pins, sampled at reset release.
//
// Ports
//   ckr            logic clock, rising edge (REF retimed on CKC by the counter)
//   rstn           asynchronous reset, active low; release through two flops on ckr (DR6)
//   cnt_r, cnt_t   6-bit Gray codes from the counter's output registers; the words of cycle k
//                  are stable around CKR edge k+1, where they are used (DR5)
//   ovf            the counter's time-out of cycle k: no crossing before the time-out count
//   fcw            FCW, 32..40 DCO cycles a reference cycle (FCW/2 counts)
//   kp             proportional gain, integer DAC codes per LSB (about 9)
//   ki             integral gain in 1/16 DAC code per LSB a cycle (about 4, i.e. 1/4)
//   band_cfg       band, 0..31, driven on band after reset release
//   trim_cfg       TA trim, 0..16 ones (larger values read as 16), driven on tr
//   dac_cfg        preset of the integrator
//   f0_cfg         fine code of a zero residue (the lowest code after trim)
//   band, dac, tr  band to the dco, code to the dac, thermometer trim to the ta
//   e_out          the clamped phase error of this edge's sample, signed, in half LSB
//                  (one fractional bit): -32..32 is -16..16 LSB
//   valid          1 when this edge's sample was used by the filter
//
// Sign convention: theta is the DCO phase at the reference edge and ref is where it should be,
// both in LSB (Tc/8). e = ref - theta > 0 means the DCO phase lags the reference, so the DCO
// must speed up. The integrator wants a higher frequency for a higher code, so a positive e
// raises dac through both P and I (a dac or dco of the other slope inverts its code there,
// never this sign).
`timescale 1ns / 1ps
`default_nettype none

module skaqpll_logic (
  input  logic              ckr,
  input  logic              rstn,
  input  logic [5:0]        cnt_r,
  input  logic [5:0]        cnt_t,
  input  logic              ovf,
  input  logic [5:0]        fcw,
  input  logic [4:0]        kp,
  input  logic [4:0]        ki,
  input  logic [4:0]        band_cfg,
  input  logic [4:0]        trim_cfg,
  input  logic [9:0]        dac_cfg,
  input  logic [5:0]        f0_cfg,
  output logic [4:0]        band,
  output logic [9:0]        dac,
  output logic [15:0]       tr,
  output logic signed [6:0] e_out,
  output logic              valid
);

  // The integrator carries 6 fractional bits: ki (1/16) times e (1/2 LSB) steps by 1/32 code,
  // so 6 bits hold every step exactly with one bit to spare.
  localparam int IF = 6;
  localparam int IW = 10 + IF;                        // integrator width: 0..1023, unsigned
  localparam logic [IW-1:0] I_MAX = IW'(1023) << IF;  // anti-windup: I clamped to 0..1023
  localparam logic [IW-1:0] I_MID = IW'(512) << IF;   // reset value: dac 512 (DR6)
  localparam int SW = 18;  // P + I in 1/64 code, signed: |P| <= 31 * 16 = 496 and I <= 1023,
                           // so P + I lies in -31744..97216, inside -2^17..2^17

  // ---------------------------------------------------------------- reset release (DR6)
  // rstn clears every register at once with no clock; its release reaches the logic through
  // two flops on ckr so no register leaves reset on an edge that rstn's release may straddle.
  logic rst_q1, rst_q2;
  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) begin
      rst_q1 <= 1'b0;
      rst_q2 <= 1'b0;
    end else begin
      rst_q1 <= 1'b1;
      rst_q2 <= rst_q1;
    end

  logic run;      // reset released: the loop runs
  logic release_; // the one edge at which reset releases: configuration is sampled here
  assign run      = rst_q2;
  assign release_ = rst_q1 & ~rst_q2;

  // ---------------------------------------------------------------- configuration
  // Sampled once, at reset release; static while the loop runs. Reset values are the defaults
  // of the architecture (FCW 40, Kp 9, Ki 4/16) so that no register is ever unknown.
  logic [5:0] fcw_q, f0_q;
  logic [4:0] kp_q, ki_q;
  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) begin
      fcw_q <= 6'd40;
      f0_q  <= 6'd0;
      kp_q  <= 5'd9;
      ki_q  <= 5'd4;
    end else if (release_) begin
      fcw_q <= fcw;
      f0_q  <= f0_cfg;
      kp_q  <= kp;
      ki_q  <= ki;
    end

  // band and trim are static until the sequencer lands; reset puts mid band and full trim
  // (trim 16 ones: the TA's highest gain, from which trim steps down).
  logic [15:0] tr_cfg;
  always_comb
    for (int i = 0; i < 16; i++)
      tr_cfg[i] = (5'(i) < trim_cfg);   // n ones from tr[0] up; 16 and above give all ones

  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) begin
      band <= 5'd16;
      tr   <= 16'hFFFF;
    end else if (release_) begin
      band <= band_cfg;
      tr   <= tr_cfg;
    end

  // ---------------------------------------------------------------- phase detector
  // Gray to binary: b[i] = g[5] ^ ... ^ g[i], the XOR of the code shifted by 0..5.
  logic [5:0] r, t;
  assign r = cnt_r ^ (cnt_r >> 1) ^ (cnt_r >> 2) ^ (cnt_r >> 3) ^ (cnt_r >> 4) ^ (cnt_r >> 5);
  assign t = cnt_t ^ (cnt_t >> 1) ^ (cnt_t >> 2) ^ (cnt_t >> 3) ^ (cnt_t >> 4) ^ (cnt_t >> 5);

  // Fine code f = t - r (mod 64) counts CKC edges from CKR to CKT. On ovf the crossing came
  // after the time-out count, beyond the top code f0 + 7 of a trimmed TDC, and cnt_t was
  // frozen by the forced CKT, so it says nothing: the sample is read as one code beyond the
  // top, f = f0 + 8. That is the seam: theta = 8 r - 8 = 8 (r - 1), a whole count, which is
  // where a residue of a full counter period belongs.
  logic [5:0] f, df;
  assign f  = ovf ? f0_q + 6'd8 : t - r;
  assign df = f - f0_q;                 // f - f0, mod 64; in-window samples read -1..9

  // Window on the fine code: f in [f0 - 1, f0 + 9], i.e. (f - f0 + 1) mod 64 in 0..10.
  logic [5:0] df1;
  logic       f_ok;
  assign df1  = df + 6'd1;
  assign f_ok = (df1 <= 6'd10);

  // Count step from the previous cycle: FCW/2 counts a reference cycle, held outside
  // FCW/2 +- 2 (compared in half counts, 2 step against FCW +- 4, so odd FCW works too).
  logic [5:0] r_prev, step;
  logic [7:0] step2;
  logic       step_ok;
  assign step    = r - r_prev;
  assign step2   = {1'b0, step, 1'b0};
  assign step_ok = (step2 + 8'd4 >= {2'b0, fcw_q}) && (step2 <= {2'b0, fcw_q} + 8'd4);

  logic sample_ok;
  assign sample_ok = f_ok && step_ok;

  // DCO phase at the reference edge, LSB = Tc/8, mod 512: theta = 8 r - (f - f0).
  logic [8:0] theta;
  assign theta = {r, 3'b000} - {{3{df[5]}}, df};

  // Reference accumulator: += 4 FCW a cycle (FCW/2 counts of 8 LSB). Its low bits are seeded,
  // 4 for even FCW and 2 for odd (then they walk 2, 6, 2, ...), so that in lock REF sits
  // mid-period, away from the seam where f wraps (DR4).
  logic [8:0] ref_acc, ref_next, ref_init;
  logic [2:0] seed;
  logic       primed;   // ref_acc has been set from a sample
  assign seed     = fcw_q[0] ? 3'd2 : 3'd4;
  assign ref_next = ref_acc + {1'b0, fcw_q, 2'b00};
  // At the first valid sample after reset release the accumulator takes the count part of
  // theta plus the seed, so the loop starts within half a count of the DCO's own phase.
  assign ref_init = {theta[8:3], seed};

  // Phase error, wrapped to -256..255 LSB, then mid-rise: carried with one fractional bit and
  // half an LSB added, e = d + 1/2, so the noiseless loop dithers at a threshold (+-1/2)
  // instead of across a one-LSB dead zone. Clamped to +-16 LSB (DR4) so a wrong sample that
  // slips through cannot rail the DAC.
  logic signed [8:0] d;
  logic signed [9:0] e_full;
  logic signed [6:0] e;
  assign d      = ref_next - theta;
  assign e_full = {d, 1'b1};                        // 2 d + 1, in half LSB
  assign e = (e_full > 10'sd32)  ?  7'sd32 :
             (e_full < -10'sd32) ? -7'sd32 : e_full[6:0];

  // ---------------------------------------------------------------- PI filter
  // All in 1/64 code: P = kp e = kp (e/2) * 64 = 32 kp e; ki e = (ki/16)(e/2) * 64 = 2 ki e.
  // Every operand is widened to SW bits first, so no product or sum is cut short.
  localparam logic signed [SW-1:0] S_MAX = SW'(1023) <<< IF;  // I_MAX, signed
  localparam logic signed [SW-1:0] S_ONE = SW'(1) <<< IF;     // one DAC code
  logic [IW-1:0]        integ, i_new;
  logic signed [11:0]   kp_e, ki_e;   // |31 * 32| = 992 fits 12 bits signed
  logic signed [SW-1:0] i_s;
  logic signed [SW-1:0] p64, inc64, sum_old, i_cand, sum_new, dac_fl;
  logic [9:0]           dac_new;
  logic                 freeze;

  // The products are formed at 12 bits (a small multiplier), then widened.
  assign kp_e    = $signed({1'b0, kp_q}) * e;
  assign ki_e    = $signed({1'b0, ki_q}) * e;
  assign i_s     = {{(SW-IW){1'b0}}, integ};
  assign p64     = {{(SW-12){kp_e[11]}}, kp_e} <<< 5;
  assign inc64   = {{(SW-12){ki_e[11]}}, ki_e} <<< 1;
  assign sum_old = p64 + i_s;

  // Anti-windup: no integration further into a rail that the output already sits on (dac at
  // 1023 and e > 0, or dac at 0 and e < 0), and I itself stays within 0..1023.
  assign freeze  = (!e[6] && e != 0 && sum_old >= S_MAX) || (e[6] && sum_old < S_ONE);
  assign i_cand  = i_s + inc64;
  assign i_new   = freeze           ? integ :
                   (i_cand < 0)     ? '0    :
                   (i_cand > S_MAX) ? I_MAX : i_cand[IW-1:0];

  // dac = clamp(floor(P + I), 0, 1023), with I including this sample.
  logic signed [SW-1:0] i_new_s;
  assign i_new_s = {{(SW-IW){1'b0}}, i_new};
  assign sum_new = p64 + i_new_s;
  assign dac_fl  = sum_new >>> IF;
  assign dac_new = (dac_fl < 0)              ? 10'd0    :
                   (dac_fl > (S_MAX >>> IF)) ? 10'd1023 : dac_fl[9:0];

  // ---------------------------------------------------------------- registers
  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) begin
      r_prev  <= 6'd0;
      ref_acc <= 9'd0;
      primed  <= 1'b0;
      integ   <= I_MID;
      dac     <= 10'd512;
      e_out   <= 7'sd0;
      valid   <= 1'b0;
    end else begin
      // The count step needs the previous cycle's cnt_r whether or not that sample was used.
      r_prev <= r;
      valid  <= 1'b0;
      if (release_) begin
        // The integrator's preset (the DAC code that band search or the user found).
        integ <= {dac_cfg, {IF{1'b0}}};
        dac   <= dac_cfg;
      end else if (run) begin
        if (!primed) begin
          if (sample_ok) begin
            ref_acc <= ref_init;
            primed  <= 1'b1;
          end
        end else begin
          // The reference advances every cycle; a held sample only leaves the filter still.
          ref_acc <= ref_next;
          e_out   <= e;
          if (sample_ok) begin
            valid <= 1'b1;
            integ <= i_new;
            dac   <= dac_new;
          end
        end
      end
    end

endmodule

`default_nettype wire
