// skaqpll_logic: the loop's logic on CKR (the architecture, "Logic"): reset release, registers,
// start-up sequencer, band search, TA trim, phase detector, PI filter, lock and loss of lock,
// and two watchdogs on clocks that are not CKR.
//
// Sequencer (state):
//   0 BAND      5-bit binary search at dac 512: each step holds a band for 18 edges, skips the
//               first 2 count steps (the old band's period and the switch's settling) and sums
//               the next 16 against 8 FCW counts (16 reference cycles of FCW/2 counts); the
//               band is cleared where the sum is above 8 FCW (frequency rises with band). Each
//               measured band's |sum - 8 FCW| is kept, and the nearer of the two that bracket
//               8 FCW is taken (band 0 gets a sixth step when every step was too fast).
//   1 ACQUIRE   at trim 16 (full gain, which the loop tolerates), before trim
//   2 TRIM      closed loop with the reference ramped by 1/2 LSB a cycle (the design review,
//               DR2 and DR3): each step skips 2 edges after a trim change, takes the code
//               histogram of the next 32 and decides at the 35th (skaqpll_gain_est); from
//               trim 16 down to the first that fits 8 + 1/8 codes; G_est < 8 at trim 16 or
//               still over at trim 0 sets cal_fail and keeps that trim. f0 := the lowest code
//               of the last step; the accumulator is seeded again, the integrator kept.
//               At odd FCW the end-bin walk follows (R7): the ramp goes on at 5/8 LSB a cycle
//               (1/2 LSB more every fourth edge) for 144 edges; the used samples of the last
//               128 (ten counter periods, residues on an eighth-LSB grid) are counted where
//               f - f0 <= 1 (n_low), where f - f0 >= 6 (n_high) and in all (n_all). The
//               locked phases sit on the code edges of f - f0 = 2 and 6, 8 n_low / n_all LSB
//               after a CKC edge and 8 n_high / n_all before the next, and a code moves both
//               by about 1 LSB; so the seed's shift s is +1 where 8 (n_high - n_low) > n_all,
//               -1 where 8 (n_low - n_high) > n_all, else 0. Then ACQUIRE.
//   3 ACQUIRE   after trim (or straight after BAND once trimmed, or when trim is forced)
//   4 LOCKED
// ACQUIRE -> LOCKED (LOCK set) after 64 used samples in a row with |e| <= 2 LSB (ACQUIRE at
// trim 16 goes to TRIM there instead). LOCKED -> ACQUIRE (LOCK cleared, lol set) after 4 used
// samples in a row with |e| > 8 LSB. A held sample never counts toward lock; 16 held samples in
// a row, the integrator at a rail for 64 used samples in a row, or the phase slipping a whole
// turn of the accumulator (512 LSB) twice the same way, clear LOCK and rerun BAND (the held run
// also sets lol), or, with the band forced, set band_err and let the loop run on. The slips
// catch a band 0.2..0.4 GHz off: its count steps stay within FCW/2 +- 2 (no held samples) and
// the error wraps through both signs, so the integrator never holds a rail for 64 cycles.
// A count step within FCW +- 2 (one REF pulse dropped, two periods counted) with a good fine
// code moves the accumulator to the DCO's phase by whole counts, its seeded low bits kept (R8).
//
// Ports
//   ckr            logic clock, rising edge (REF retimed on CKC by the counter)
//   rstn           asynchronous reset, active low; released through two flops on ckr (DR6)
//   ref_clk        REF itself (the pin; `ref` is a SystemVerilog keyword): clock of the
//                  watchdog that restarts the sequence when CKR stops while REF runs (the DCO
//                  has stopped): after 8 REF edges without a CKR edge every register below is
//                  reset (band 16, dac 512, trim 16) until CKR runs again, then released
//                  through the two flops; lol is set
//   cnt_msb        the counter's free-running MSB (CKC / 64): clock of the watchdog that
//                  clears LOCK when CKR stops while the DCO runs (REF is lost), after 4 of its
//                  edges without a CKR edge; LOCK reads 0 at once, lol is set once CKR is back
//   cnt_r, cnt_t   6-bit Gray codes from the counter's output registers; the words of cycle k
//                  are stable around CKR edge k+1, where they are used (DR5)
//   ovf            the counter's time-out of cycle k: no crossing before the time-out count
//   configuration, sampled at reset release:
//   fcw            FCW, 32..40 DCO cycles a reference cycle (FCW/2 counts)
//   kp             proportional gain, integer DAC codes per LSB (about 9)
//   ki             integral gain in 1/16 DAC code per LSB a cycle (about 4, i.e. 1/4)
//   force_band     band := band_cfg for good: no band search ever (band_err where one is due)
//   skip_search    band := band_cfg at start, no first band search (later ones may run)
//   force_trim     trim := trim_cfg (0..16 ones, larger reads 16), f0 := f0_cfg: no TRIM
//   force_dac      the integrator starts each ACQUIRE from dac_cfg instead of 512
//   band_cfg, trim_cfg, dac_cfg, f0_cfg   the values that the force bits apply (f0_cfg is also
//                  the fine-code window's f0 until trim has found its own)
//   status:
//   band, dac, tr  band to the dco, code to the dac, thermometer trim (trim ones) to the ta
//   lock           LOCK;  lol: sticky loss of lock (cleared by RSTN only)
//   cal_fail       trim found no code that fits (sticky);  band_err: a band search was due
//                  with the band forced (sticky)
//   trim, f0       trim code 0..16 and the fine code of a zero residue in use
//   state          the sequencer's state, as listed above
//   e_out          the clamped phase error of the last sample, signed, in half LSB (one
//                  fractional bit): -32..32 is -16..16 LSB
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
  input  logic              ref_clk,
  input  logic              cnt_msb,
  input  logic [5:0]        cnt_r,
  input  logic [5:0]        cnt_t,
  input  logic              ovf,
  input  logic [5:0]        fcw,
  input  logic [4:0]        kp,
  input  logic [4:0]        ki,
  input  logic              force_band,
  input  logic              skip_search,
  input  logic              force_trim,
  input  logic              force_dac,
  input  logic [4:0]        band_cfg,
  input  logic [4:0]        trim_cfg,
  input  logic [9:0]        dac_cfg,
  input  logic [5:0]        f0_cfg,
  output logic [4:0]        band,
  output logic [9:0]        dac,
  output logic [15:0]       tr,
  output logic              lock,
  output logic              lol,
  output logic              cal_fail,
  output logic              band_err,
  output logic [4:0]        trim,
  output logic [5:0]        f0,
  output logic [2:0]        state,
  output logic signed [6:0] e_out,
  output logic              valid
);

  localparam logic [2:0] S_BAND = 3'd0, S_ACQ_FULL = 3'd1, S_TRIM = 3'd2, S_ACQUIRE = 3'd3,
                         S_LOCKED = 3'd4;
  localparam logic [2:0] SAR_BAND0 = 3'd7;   // the sixth band-search step, at band 0

  // The integrator carries 6 fractional bits: ki (1/16) times e (1/2 LSB) steps by 1/32 code,
  // so 6 bits hold every step exactly with one bit to spare.
  localparam int IF = 6;
  localparam int IW = 10 + IF;                        // integrator width: 0..1023, unsigned
  localparam logic [IW-1:0] I_MAX = IW'(1023) << IF;  // anti-windup: I clamped to 0..1023
  localparam logic [IW-1:0] I_MID = IW'(512) << IF;   // reset value: dac 512 (DR6)
  localparam int SW = 18;  // P + I in 1/64 code, signed: |P| <= 31 * 16 = 496 and I <= 1023,
                           // so P + I lies in -31744..97216, inside -2^17..2^17

  // ---------------------------------------------------------------- watchdogs (DR6)
  // CKR's heartbeat: a 3-bit Gray count, one step a CKR edge, registered so it never glitches.
  // Reset by RSTN only: it must keep moving while the REF watchdog holds the rest in reset.
  logic [2:0] hb_bin, hb;
  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) begin
      hb_bin <= 3'd0;
      hb     <= 3'd0;
    end else begin
      hb_bin <= hb_bin + 3'd1;
      hb     <= (hb_bin + 3'd1) ^ ((hb_bin + 3'd1) >> 1);
    end

  logic ref_fire, msb_fire;
  skaqpll_watchdog #(.N(8)) wd_ref (.wck(ref_clk), .rstn, .hb, .fire(ref_fire));
  skaqpll_watchdog #(.N(4)) wd_msb (.wck(cnt_msb), .rstn, .hb, .fire(msb_fire));

  // Each fire seen on CKR through two flops, once CKR runs again (RSTN only).
  logic ref_s1, ref_seen, msb_s1, msb_seen;
  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) begin
      ref_s1   <= 1'b0;
      ref_seen <= 1'b0;
      msb_s1   <= 1'b0;
      msb_seen <= 1'b0;
    end else begin
      ref_s1   <= ref_fire;
      ref_seen <= ref_s1;
      msb_s1   <= msb_fire;
      msb_seen <= msb_s1;
    end

  // ---------------------------------------------------------------- reset release (DR6)
  // RSTN, or the REF watchdog, clears every register below at once with no clock; the release
  // reaches the logic through two flops on ckr so no register leaves reset on an edge that the
  // release may straddle. Both terms come from flops or the pin, so their AND does not glitch.
  logic rst_n;
  assign rst_n = rstn & ~ref_fire;

  logic rst_q1, rst_q2;
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      rst_q1 <= 1'b0;
      rst_q2 <= 1'b0;
    end else begin
      rst_q1 <= 1'b1;
      rst_q2 <= rst_q1;
    end

  logic run;      // reset released: the logic runs
  logic release_; // the one edge at which reset releases: configuration is sampled here
  assign run      = rst_q2;
  assign release_ = rst_q1 & ~rst_q2;

  // ---------------------------------------------------------------- registers (state)
  logic [5:0]    fcw_q, f0_q;
  logic [4:0]    kp_q, ki_q;
  logic          fband_q, ftrim_q;
  logic [9:0]    preset_q;
  logic [2:0]    state_q;
  logic [4:0]    band_q, trim_q;
  logic [15:0]   tr_q;
  logic [5:0]    r_prev;
  logic [9:0]    ref2;        // reference accumulator in half LSB, mod 1024 (512 LSB)
  logic          primed;      // ref2 has been set from a sample since the loop (re)started
  logic [IW-1:0] integ;
  logic [9:0]    dac_q;
  logic signed [6:0] e_q;
  logic          valid_q;
  logic [7:0]    cyc;         // edges into the present band or trim step, or the walk
  logic          walk;        // the end-bin walk after trim (odd FCW)
  logic [7:0]    w_low, w_high, w_all;   // its counts: f - f0 <= 1, f - f0 >= 6, every one
  logic signed [1:0] shift;   // the odd channel's seed shift, -1..+1 code (R7)
  logic [2:0]    sar;         // band bit under test, 4..0, or SAR_BAND0
  logic [9:0]    csum;        // count steps summed in this band step
  logic [9:0]    best_err;    // least |sum - 8 FCW| so far and its band
  logic [4:0]    best_band;
  logic [5:0]    lock_cnt;    // used samples in a row with |e| <= 2 LSB, 0..63
  logic [1:0]    bad_cnt;     // used samples in a row with |e| > 8 LSB, 0..3
  logic [3:0]    held_cnt;    // held samples in a row, 0..15
  logic [5:0]    rail_cnt;    // used samples in a row with I at a rail, 0..63
  logic signed [9:0] d2_prev; // the last used sample's unclamped error, half LSB
  logic          slipped;     // one slip seen since the loop started or locked
  logic          slip_dir;    // its direction: 1 where the DCO fell behind
  logic          lock_q, cal_fail_q, band_err_q, trimmed;
  logic [95:0]   hist;        // codes 0..15 of this trim step, 6 bits each
  logic [5:0]    h_ovf;       // ovf (and codes >= 16) of this trim step

  // next values
  logic [5:0]    fcw_d, f0_d;
  logic [4:0]    kp_d, ki_d;
  logic          fband_d, ftrim_d;
  logic [9:0]    preset_d;
  logic [2:0]    state_d;
  logic [4:0]    band_d, trim_d;
  logic [15:0]   tr_d;
  logic [9:0]    ref2_d;
  logic          primed_d;
  logic [IW-1:0] integ_d;
  logic [9:0]    dac_d;
  logic signed [6:0] e_d;
  logic          valid_d;
  logic [7:0]    cyc_d;
  logic          walk_d;
  logic [7:0]    w_low_d, w_high_d, w_all_d;
  logic signed [1:0] shift_d;
  logic [2:0]    sar_d;
  logic [9:0]    csum_d, best_err_d;
  logic [4:0]    best_band_d;
  logic [5:0]    lock_cnt_d, rail_cnt_d;
  logic signed [9:0] d2_prev_d;
  logic          slipped_d, slip_dir_d;
  logic [1:0]    bad_cnt_d;
  logic [3:0]    held_cnt_d;
  logic          lock_d, lol_set, cal_fail_d, band_err_d, trimmed_d;
  logic [95:0]   hist_d;
  logic [5:0]    h_ovf_d;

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
  logic [5:0] f_raw, f, df, df1;
  logic [3:0] code;               // the trim histogram's bin of a code below 16
  logic       f_ok;
  assign f_raw = t - r;
  assign code  = f_raw[3:0];
  assign f     = ovf ? f0_q + 6'd8 : f_raw;
  assign df    = f - f0_q;                // f - f0, mod 64; in-window samples read -1..13
  // Window on the fine code: f in [f0 - 1, f0 + 9], i.e. (f - f0 + 1) mod 64 in 0..10, once
  // trimmed or with the trim forced. Before trim the TA runs at trim 16, whose gain may be up
  // to 13.3 codes a counter period where trim can still bring it to 8 (G(0) = 0.6 G16 <= 8),
  // so the window is [f0 - 1, f0 + 13] there: the loop at full gain settles where theta sits
  // at the seed, which can be f - f0 = 12 (a gain of 12 or more), and must not hold it.
  logic       untrimmed;
  assign untrimmed = !trimmed && !ftrim_q;
  assign df1   = df + 6'd1;
  assign f_ok  = (df1 <= (untrimmed ? 6'd14 : 6'd10));

  // Count step from the previous cycle: FCW/2 counts a reference cycle, held outside
  // FCW/2 +- 2 (compared in half counts, 2 step against FCW +- 4, so odd FCW works too). A step
  // within FCW +- 2 is two reference periods: a REF pulse was dropped (R8).
  logic [5:0] step;
  logic [7:0] step2, fcw2;
  logic       step_ok, near_fcw, sample_ok;
  assign step     = r - r_prev;
  assign step2    = {1'b0, step, 1'b0};
  assign fcw2     = {1'b0, fcw_q, 1'b0};
  assign step_ok  = (step2 + 8'd4 >= {2'b0, fcw_q}) && (step2 <= {2'b0, fcw_q} + 8'd4);
  assign near_fcw = (step2 + 8'd4 >= fcw2) && (step2 <= fcw2 + 8'd4);
  assign sample_ok = f_ok && step_ok;

  // DCO phase at the reference edge, LSB = Tc/8, mod 512: theta = 8 r - (f - f0).
  logic [8:0] theta;
  assign theta = {r, 3'b000} - {{3{df[5]}}, df};

  // Reference accumulator, in half LSB: += 4 FCW LSB a cycle (FCW/2 counts of 8 LSB), and
  // 1/2 LSB more a cycle in TRIM (the ramp), 1/2 LSB more again every fourth edge of the
  // end-bin walk. Its low bits are seeded, 4 LSB for even FCW and 2 - s for odd (then they
  // walk 2 - s, 6 - s, ...), so that in lock REF sits mid-period, away from the seam where f
  // wraps (DR4, R7); s is the end-bin walk's shift, 0 until a walk has set it.
  logic [2:0] seed;
  logic [9:0] ref2_next, ref2_init, ref2_reseed;
  logic       carry, fcw_odd;
  assign fcw_odd   = fcw_q[0];
  assign seed      = fcw_q[0] ? 3'd2 - {shift[1], shift} : 3'd4;
  assign carry     = walk && (cyc[1:0] == 2'b11);
  assign ref2_next = ref2 + {1'b0, fcw_q, 3'b000} + {9'd0, state_q == S_TRIM}
                     + {9'd0, carry};
  // When the loop (re)starts, the first good sample sets the accumulator to the count part of
  // theta plus the seed, so the loop starts within half a count of the DCO's own phase.
  assign ref2_init = {theta[8:3], seed, 1'b0};

  // Phase error, wrapped to -256..255.5 LSB, then mid-rise: carried in half LSB with half an LSB
  // added, e = d + 1/2, so the noiseless loop dithers at a threshold (+-1/2) instead of across
  // a one-LSB dead zone. Clamped to +-16 LSB (DR4) so a wrong sample that slips through cannot
  // rail the DAC.
  logic signed [9:0]  d2;
  logic signed [10:0] e_full;
  logic signed [6:0]  e;
  assign d2     = ref2_next - {theta, 1'b0};
  assign e_full = {d2[9], d2} + 11'sd1;
  assign e = (e_full > 11'sd32)  ?  7'sd32 :
             (e_full < -11'sd32) ? -7'sd32 : e_full[6:0];

  // After a dropped pulse: the accumulator moved by whole counts (16 half LSB) to within
  // -4..+3.5 LSB of theta, k = round(d / 8 LSB).
  logic [5:0]         k_counts;   // k mod 64: the accumulator is mod 1024 half LSB
  logic signed [10:0] d2_round;
  assign d2_round    = {d2[9], d2} + 11'sd8;
  assign k_counts    = 6'(d2_round >>> 4);
  assign ref2_reseed = ref2_next - {k_counts, 4'b0000};

  // ---------------------------------------------------------------- PI filter
  // All in 1/64 code: P = kp e = kp (e/2) * 64 = 32 kp e; ki e = (ki/16)(e/2) * 64 = 2 ki e.
  // Every operand is widened to SW bits first, so no product or sum is cut short.
  localparam logic signed [SW-1:0] S_MAX = SW'(1023) <<< IF;  // I_MAX, signed
  localparam logic signed [SW-1:0] S_ONE = SW'(1) <<< IF;     // one DAC code
  logic [IW-1:0]        i_new;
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

  // ---------------------------------------------------------------- lock detection
  logic used, good, bad, held_run, rail_now, rail_run, slip, slip_run, reach_lost;
  assign used     = primed && sample_ok;
  assign good     = used && (e >= -7'sd4) && (e <= 7'sd4);     // |e| <= 2 LSB
  assign bad      = used && ((e > 7'sd16) || (e < -7'sd16));   // |e| > 8 LSB
  assign held_run = !sample_ok && (held_cnt == 4'd15);         // the 16th held in a row
  assign rail_now = used && (freeze || i_new == '0 || i_new == I_MAX);
  assign rail_run = rail_now && (rail_cnt == 6'd63);           // the 64th at a rail
  // A slip: the unclamped error jumps across the wrap, from beyond +-128 LSB to beyond the
  // other sign's 128 LSB, between two used samples.
  assign slip     = used && (d2_prev[9] != d2[9])
                    && (d2_prev >= 10'sd256 || d2_prev <= -10'sd256)
                    && (d2 >= 10'sd256 || d2 <= -10'sd256);
  logic slip_dir_now;                                         // 1: the DCO fell behind
  assign slip_dir_now = !d2_prev[9];
  assign slip_run = slip && slipped && (slip_dir == slip_dir_now);
  assign reach_lost = rail_run || slip_run;

  // ---------------------------------------------------------------- band search
  logic [9:0] target, n_meas, err_meas;
  logic       too_fast, better;
  logic [4:0] b_keep;
  assign target   = {1'b0, fcw_q, 3'b000};                     // 8 FCW counts in 16 cycles
  assign n_meas   = csum + {4'd0, step};
  assign too_fast = (n_meas > target);
  assign err_meas = too_fast ? n_meas - target : target - n_meas;
  assign better   = (err_meas < best_err);
  assign b_keep   = too_fast ? band_q & ~(5'd1 << sar) : band_q;

  // ---------------------------------------------------------------- end-bin walk (R7)
  logic signed [9:0]  w_diff;      // n_high - n_low, |.| <= 128
  logic signed [12:0] w_d8;        // 8 (n_high - n_low), |.| <= 1024
  logic signed [1:0]  w_shift;
  assign w_diff  = $signed({2'b00, w_high}) - $signed({2'b00, w_low});
  assign w_d8    = {{3{w_diff[9]}}, w_diff} <<< 3;
  assign w_shift = (w_d8 > $signed({5'd0, w_all}))  ?  2'sd1 :
                   (-w_d8 > $signed({5'd0, w_all})) ? -2'sd1 : 2'sd0;

  // ---------------------------------------------------------------- trim histogram
  logic       has_code, fits, low;
  logic [3:0] min_code;
  skaqpll_gain_est gain_est (.h(hist), .h_ovf, .has_code, .min_code, .fits, .low);

  function automatic logic [15:0] thermo(input logic [4:0] n);   // n ones from bit 0 up
    for (int i = 0; i < 16; i++) thermo[i] = (5'(i) < n);
  endfunction

  // ---------------------------------------------------------------- next state
  logic [4:0] trim_cfg16;
  assign trim_cfg16 = (trim_cfg > 5'd16) ? 5'd16 : trim_cfg;

  always_comb begin
    fcw_d = fcw_q;  f0_d = f0_q;  kp_d = kp_q;  ki_d = ki_q;
    fband_d = fband_q;  ftrim_d = ftrim_q;  preset_d = preset_q;
    state_d = state_q;  band_d = band_q;  trim_d = trim_q;  tr_d = tr_q;
    ref2_d = ref2;  primed_d = primed;  integ_d = integ;  dac_d = dac_q;
    e_d = e_q;  valid_d = 1'b0;
    cyc_d = cyc;  walk_d = walk;  w_low_d = w_low;  w_high_d = w_high;  w_all_d = w_all;
    shift_d = shift;  sar_d = sar;  csum_d = csum;  best_err_d = best_err;  best_band_d = best_band;
    lock_cnt_d = lock_cnt;  bad_cnt_d = bad_cnt;  held_cnt_d = held_cnt;  rail_cnt_d = rail_cnt;
    d2_prev_d = d2_prev;  slipped_d = slipped;  slip_dir_d = slip_dir;
    lock_d = lock_q;  lol_set = 1'b0;  cal_fail_d = cal_fail_q;  band_err_d = band_err_q;
    trimmed_d = trimmed;  hist_d = hist;  h_ovf_d = h_ovf;

    if (release_) begin
      // Configuration, sampled once; static while the loop runs.
      fcw_d = fcw;  kp_d = kp;  ki_d = ki;  f0_d = f0_cfg;
      fband_d = force_band;  ftrim_d = force_trim;
      preset_d = force_dac ? dac_cfg : 10'd512;
      band_d = (force_band || skip_search) ? band_cfg : 5'd16;
      trim_d = force_trim ? trim_cfg16 : 5'd16;
      tr_d   = thermo(trim_d);
      if (force_band || skip_search) begin
        state_d = force_trim ? S_ACQUIRE : S_ACQ_FULL;
        integ_d = {preset_d, {IF{1'b0}}};
        dac_d   = preset_d;
      end else begin
        state_d = S_BAND;  sar_d = 3'd4;  cyc_d = '0;  csum_d = '0;  best_err_d = 10'd1023;
        integ_d = I_MID;  dac_d = 10'd512;
      end
    end else if (run && state_q == S_BAND) begin
      // ---- band search: dac 512, one band a step
      if (cyc != 8'd17) begin
        cyc_d = cyc + 8'd1;
        if (cyc >= 8'd2) csum_d = csum + {4'd0, step};
      end else begin
        cyc_d = '0;  csum_d = '0;
        if (better) begin
          best_err_d  = err_meas;
          best_band_d = band_q;
        end
        if (sar != SAR_BAND0 && sar != 3'd0) begin
          band_d = b_keep | (5'd1 << (sar - 3'd1));
          sar_d  = sar - 3'd1;
        end else if (sar == 3'd0 && b_keep == 5'd0) begin
          band_d = 5'd0;                       // every step too fast: measure band 0 as well
          sar_d  = SAR_BAND0;
        end else begin
          band_d  = better ? band_q : best_band;
          state_d = (trimmed || ftrim_q) ? S_ACQUIRE : S_ACQ_FULL;
          integ_d = {preset_q, {IF{1'b0}}};
          dac_d   = preset_q;
          primed_d = 1'b0;
          lock_cnt_d = '0;  bad_cnt_d = '0;  held_cnt_d = '0;  rail_cnt_d = '0;
          slipped_d = 1'b0;
        end
      end
    end else if (run) begin
      // ---- the loop: ACQUIRE (either), TRIM, LOCKED
      if (!primed) begin
        if (sample_ok) begin
          ref2_d    = ref2_init;
          primed_d  = 1'b1;
          d2_prev_d = '0;
        end
      end else begin
        // The reference advances every cycle; a held sample only leaves the filter still.
        ref2_d = (near_fcw && f_ok) ? ref2_reseed : ref2_next;
        e_d    = e;
        if (sample_ok) begin
          valid_d = 1'b1;
          integ_d = i_new;
          dac_d   = dac_new;
        end
      end
      lock_cnt_d = good ? ((lock_cnt == 6'd63) ? 6'd63 : lock_cnt + 6'd1) : '0;
      if (used) bad_cnt_d = bad ? ((bad_cnt == 2'd3) ? 2'd3 : bad_cnt + 2'd1) : '0;
      held_cnt_d = sample_ok ? '0 : held_cnt + 4'd1;           // wraps to 0 after a run
      if (used) rail_cnt_d = rail_now ? rail_cnt + 6'd1 : '0;  // wraps to 0 after a run
      if (used) d2_prev_d = d2;
      if (slip) begin
        slipped_d  = !slip_run;                                 // cleared after a second
        slip_dir_d = slip_dir_now;
      end
      if (lock_q) slipped_d = 1'b0;

      if ((held_run || reach_lost) && !fband_q) begin
        // ---- band search again: the loop has lost its samples or sits at a rail
        lol_set = held_run || lock_q;
        lock_d  = 1'b0;
        state_d = S_BAND;  band_d = 5'd16;  sar_d = 3'd4;  cyc_d = '0;  csum_d = '0;
        best_err_d = 10'd1023;
        integ_d = I_MID;  dac_d = 10'd512;  primed_d = 1'b0;  walk_d = 1'b0;
        if (!trimmed && !ftrim_q) begin        // trim unfinished: it starts again at 16
          trim_d = 5'd16;  tr_d = 16'hFFFF;  hist_d = '0;  h_ovf_d = '0;
        end
      end else begin
        if (held_run || reach_lost) begin
          // ---- the band is forced: flag it, the loop runs on
          band_err_d = 1'b1;
          lol_set    = held_run || lock_q;
          lock_d     = 1'b0;
          if (state_q == S_LOCKED) state_d = S_ACQUIRE;
        end
        case (state_q)
          S_ACQ_FULL:
            if (good && lock_cnt == 6'd63 && !reach_lost) begin
              state_d = S_TRIM;  cyc_d = '0;  hist_d = '0;  h_ovf_d = '0;  lock_cnt_d = '0;
            end
          S_ACQUIRE:
            if (good && lock_cnt == 6'd63 && !reach_lost) begin
              state_d = S_LOCKED;
              lock_d  = 1'b1;
            end
          S_LOCKED:
            if (bad && bad_cnt == 2'd3) begin
              state_d = S_ACQUIRE;  lock_d = 1'b0;  lol_set = 1'b1;  lock_cnt_d = '0;
            end
          S_TRIM:
            if (walk) begin
              // the end-bin walk: 16 edges to settle on its ramp, 128 samples, decided at
              // the 145th edge
              if (cyc != 8'd144) begin
                cyc_d = cyc + 8'd1;
                if (cyc >= 8'd16 && used) begin
                  w_all_d = w_all + 8'd1;
                  if (df1 <= 6'd2) w_low_d  = w_low + 8'd1;     // f - f0 <= 1
                  if (df1 >= 6'd7) w_high_d = w_high + 8'd1;    // f - f0 >= 6
                end
              end else begin
                shift_d    = w_shift;
                cyc_d      = '0;
                walk_d     = 1'b0;
                state_d    = S_ACQUIRE;
                primed_d   = 1'b0;   // the ramp stops; the next good sample seeds ref again
                lock_cnt_d = '0;
              end
            end else if (cyc != 8'd34) begin
              cyc_d = cyc + 8'd1;
              if (cyc >= 8'd2 && step_ok) begin
                if (ovf || f_raw >= 6'd16) h_ovf_d = h_ovf + 6'd1;
                else hist_d[6*code +: 6] = hist[6*code +: 6] + 6'd1;
              end
            end else begin
              cyc_d = '0;  hist_d = '0;  h_ovf_d = '0;
              if ((trim_q == 5'd16 && low) || fits || trim_q == 5'd0) begin
                cal_fail_d = cal_fail_q || !fits || (trim_q == 5'd16 && low);
                if (has_code) f0_d = {2'b00, min_code};
                trimmed_d  = 1'b1;
                if (fcw_odd) begin
                  // odd FCW: the end-bin walk, the ramp running on
                  walk_d = 1'b1;  w_low_d = '0;  w_high_d = '0;  w_all_d = '0;
                end else begin
                  state_d    = S_ACQUIRE;
                  primed_d   = 1'b0;   // the ramp stops; the next good sample seeds ref again
                  lock_cnt_d = '0;
                end
              end else begin
                trim_d = trim_q - 5'd1;
                tr_d   = thermo(trim_d);
              end
            end
          default: ;
        endcase
      end
    end

    // REF lost (CKR stopped while the DCO ran), seen once CKR is back: out of lock.
    if (msb_seen) begin
      lol_set    = lol_set || lock_q;
      lock_d     = 1'b0;
      lock_cnt_d = '0;
      if (state_d == S_LOCKED) state_d = S_ACQUIRE;
    end
  end

  // ---------------------------------------------------------------- registers
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      // Reset values of the architecture (band 16, dac 512, trim 16, LOCK 0) and the default
      // configuration (FCW 40, Kp 9, Ki 4/16), so that no register is ever unknown.
      fcw_q <= 6'd40;  f0_q <= 6'd0;  kp_q <= 5'd9;  ki_q <= 5'd4;
      fband_q <= 1'b0;  ftrim_q <= 1'b0;  preset_q <= 10'd512;
      state_q <= S_BAND;  band_q <= 5'd16;  trim_q <= 5'd16;  tr_q <= 16'hFFFF;
      r_prev <= '0;  ref2 <= '0;  primed <= 1'b0;  integ <= I_MID;  dac_q <= 10'd512;
      e_q <= '0;  valid_q <= 1'b0;
      cyc <= '0;  walk <= 1'b0;  w_low <= '0;  w_high <= '0;  w_all <= '0;  shift <= '0;
      sar <= 3'd4;  csum <= '0;  best_err <= 10'd1023;  best_band <= 5'd16;
      lock_cnt <= '0;  bad_cnt <= '0;  held_cnt <= '0;  rail_cnt <= '0;
      d2_prev <= '0;  slipped <= 1'b0;  slip_dir <= 1'b0;
      lock_q <= 1'b0;  cal_fail_q <= 1'b0;  band_err_q <= 1'b0;  trimmed <= 1'b0;
      hist <= '0;  h_ovf <= '0;
    end else begin
      // The count step needs the previous cycle's cnt_r whether or not that sample was used.
      r_prev <= r;
      fcw_q <= fcw_d;  f0_q <= f0_d;  kp_q <= kp_d;  ki_q <= ki_d;
      fband_q <= fband_d;  ftrim_q <= ftrim_d;  preset_q <= preset_d;
      state_q <= state_d;  band_q <= band_d;  trim_q <= trim_d;  tr_q <= tr_d;
      ref2 <= ref2_d;  primed <= primed_d;  integ <= integ_d;  dac_q <= dac_d;
      e_q <= e_d;  valid_q <= valid_d;
      cyc <= cyc_d;  walk <= walk_d;  w_low <= w_low_d;  w_high <= w_high_d;
      w_all <= w_all_d;  shift <= shift_d;  sar <= sar_d;  csum <= csum_d;  best_err <= best_err_d;
      best_band <= best_band_d;
      lock_cnt <= lock_cnt_d;  bad_cnt <= bad_cnt_d;  held_cnt <= held_cnt_d;
      rail_cnt <= rail_cnt_d;
      d2_prev <= d2_prev_d;  slipped <= slipped_d;  slip_dir <= slip_dir_d;
      lock_q <= lock_d;  cal_fail_q <= cal_fail_d;  band_err_q <= band_err_d;
      trimmed <= trimmed_d;  hist <= hist_d;  h_ovf <= h_ovf_d;
    end

  // lol is sticky until RSTN: a restart by the REF watchdog sets it rather than clearing it.
  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) lol <= 1'b0;
    else if (lol_set || ref_seen) lol <= 1'b1;

  assign band     = band_q;
  assign dac      = dac_q;
  assign tr       = tr_q;
  assign lock     = lock_q & ~msb_fire;   // cleared at once when CKR stops (DR6)
  assign cal_fail = cal_fail_q;
  assign band_err = band_err_q;
  assign trim     = trim_q;
  assign f0       = f0_q;
  assign state    = state_q;
  assign e_out    = e_q;
  assign valid    = valid_q;

endmodule

`default_nettype wire
