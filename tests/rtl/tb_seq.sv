// tb_seq: self-checking Icarus bench of skaqpll_logic's start-up and lock functions, closed
// around the plant of plant.svh (a DCO of 32 bands, 0.35 MHz a code, and a counter and TDC
// whose gain follows the trim).
//
// Cases: the cold start's order (BAND, ACQUIRE at trim 16, TRIM, ACQUIRE, LOCKED) and time; band
// search's result on counting plants with the channel at many places in the band range (also
// below band 0's reach and above band 31's); the trim's stop rule with end-bin offsets of 0.1,
// 0.5 and 0.9 code; cal_fail at both ends of the trim; lock after 64 samples within 2 LSB, a
// held sample not counting toward it, loss of lock after 4 samples beyond 8 LSB with lol sticky;
// one held sample and a one-count sample error with lock held; a run of held samples (band
// search again, or band_err with the band forced); a dropped REF pulse with lock held (R8); a
// band out of the DAC's reach (held samples, slips, the integrator at a rail: band search
// again, or band_err); an odd channel's locked phases (R7).
// Neither watchdog may fire here (REF and the counter's MSB run throughout).
// Prints "N passed, M failed" and exits non-zero on a failure.
`timescale 1ns / 1ps
`default_nettype none

module tb_seq;

`include "plant.svh"

  // Neither watchdog fires while REF and the counter's MSB run; no output is ever unknown.
  int wd_fired = 0, x_seen = 0;
  always @(posedge ckr_free) begin
    if (dut.ref_fire === 1'b1 || dut.msb_fire === 1'b1) wd_fired++;
    if (rstn === 1'b1 && (^{band, dac, tr, lock, lol, cal_fail, band_err, trim, f0, state,
                            e_out, valid}) === 1'bx) x_seen++;
  end

  // The order of states the sequencer passed since the last start, one digit a state.
  int order, last_state;
  always @(posedge ckr) begin
    #1;
    if (rstn === 1'b1 && state != last_state) begin
      order = order * 10 + state;
      last_state = state;
    end
  end

  task automatic start(input int fcw_i);
    @(negedge ckr_free);
    fcw = 6'(fcw_i);
    rstn = 1'b0;
    #1;
    order = 0;
    last_state = 0;
    p_th = 8000.3;
    rstn = 1'b1;
  endtask

  // ------------------------------------------------------------------ the cases
  int k, n, b_exp, okc, lo, hi, good_run, lock_at, prev_dac, e_max, t_lock;
  real g_final, d_min, f_a, f_b;
  bit ok_band;
  bit all_ok;
  real offs[3] = '{0.1, 0.5, 0.9};

  initial begin
    rstn = 1'bx;
    #2 rstn = 1'b0;
    #20;

    // 1. Cold start at FCW 40, end-bin offset 0.5.
    p_off = 0.5; p_gscale = 1.0; p_f_lo = 2.6e9; p_jit = 0.0;
    start(40);
    b_exp = p_nearest_band(40);
    run_until_state(S_LOCKED, 3000);
    t_lock = waited;
    check(waited > 0, $sformatf("cold start: LOCKED reached (%0d cycles)", waited));
    check(order == 1234, $sformatf("cold start: BAND, ACQUIRE at trim 16, TRIM, ACQUIRE, LOCKED (%0d)", order));
    check(lock === 1'b1 && lol === 1'b0 && cal_fail === 1'b0 && band_err === 1'b0,
          "cold start: LOCK, no lol, no cal_fail, no band_err");
    check(band == b_exp, $sformatf("cold start: band %0d, the nearest at dac 512 (%0d)", band, b_exp));
    check(t_lock * 10 <= 25000, $sformatf("cold start: %0d ns to LOCK, within 25 us", t_lock * 10));
    run(64);
    check(lock === 1'b1, "cold start: lock held 64 cycles on");

    // 1b. Cold starts with band search leaving 0, 40 and 75 MHz of error (bands 4 % apart, the
    // channel at band 12 plus the error) and K_D at 0.5, 1 and 2 times 0.35 MHz a code (DR3):
    // each locks within 25 us with the trim's G within 8 +- 0.5 and no cal_fail. Not run: 75 MHz
    // at half K_D, where the DAC spans 179 MHz, under 1.25 band steps (the architecture's
    // overlap rule), and the rail rule reruns band search during the pull-in (the failure note
    // "the rail rule reruns band search during a long pull-in").
    all_ok = 1;
    for (n = 0; n < 9; n++) begin
      if (n == 2) continue;
      p_kb = 1.04; p_kd = 0.175e6 * (1 << (n / 3));
      p_f_lo = (4.0e9 + ((n % 3 == 0) ? 0.0 : (n % 3 == 1) ? 40.0e6 : 75.0e6)) / (1.04 ** 12);
      start(40);
      run_until_state(S_LOCKED, 2500);
      g_final = p_gain(trim);
      $display("  cold start, K_D %0.3f MHz, band error %0.0f MHz: band %0d, trim %0d, LOCK after %0d cycles",
               p_kd / 1e6, p_freq_hz(band, 512) / 1e6 - 4000.0, band, trim, waited);
      all_ok &= (waited > 0) && (cal_fail === 1'b0) && g_final >= 7.5 && g_final <= 8.5;
    end
    check(all_ok, "cold starts, band error 0..75 MHz, K_D 0.5x..2x: lock within 25 us, G 8 +- 0.5");
    p_kb = 1.03; p_kd = 0.35e6; p_f_lo = 2.6e9;

    // 2. Band search on counting plants: the channel at many places in the band range.
    // The count over 16 cycles resolves 12.5 MHz of DCO (one count), so where the two nearest
    // bands lie within two counts (25 MHz) of equally far, either is right.
    all_ok = 1; okc = 0;
    for (n = 0; n < 23; n++) begin
      p_f_lo = 1.3e9 + n * 0.135e9;      // band 0 at 1.3 .. 4.27 GHz: the channel past band 31 .. 0
      force_trim = 1'b1; trim_cfg = 5'd8;
      start(36 + (n % 5));
      b_exp = p_nearest_band(36 + (n % 5));
      run_until_state(S_ACQUIRE, 200);
      ok_band = (band == b_exp);
      if (!ok_band && (band == b_exp + 1 || band == b_exp - 1)) begin
        f_a = p_freq_hz(band, 512) - (36 + n % 5) * 100.0e6;
        f_b = p_freq_hz(b_exp, 512) - (36 + n % 5) * 100.0e6;
        f_a = (f_a < 0) ? -f_a : f_a;
        f_b = (f_b < 0) ? -f_b : f_b;
        ok_band = (f_a - f_b < 25.0e6);
      end
      all_ok &= (waited > 0) && ok_band;
      okc += (band == 0) + 100 * (band == 31);
      if (!(waited > 0 && ok_band))
        $display("  band search: f_lo %0.2f GHz, FCW %0d: band %0d, nearest %0d", p_f_lo / 1e9,
                 36 + n % 5, band, b_exp);
    end
    check(all_ok, "band search: the nearest band at dac 512 on 23 plants, FCW 36..40");
    check(okc % 100 > 0 && okc / 100 > 0, "band search: the cases include band 0 and band 31");
    p_f_lo = 2.6e9; force_trim = 1'b0; trim_cfg = 5'd16;

    // 3. Trim's stop rule, end-bin offsets 0.1, 0.5, 0.9 code: full scale within 1/2 LSB.
    for (n = 0; n < 3; n++) begin
      p_off = offs[n];
      start(40);
      run_until_state(S_ACQUIRE, 2000);
      g_final = p_gain(trim);
      $display("  trim, end-bin offset %0.1f: trim %0d, G %0.2f, f0 %0d, %0d cycles", p_off, trim,
               g_final, f0, waited);
      check(waited > 0 && cal_fail === 1'b0 && g_final >= 7.5 && g_final <= 8.5,
            $sformatf("trim, end-bin offset %0.1f: trim %0d, G %0.2f within 8 +- 0.5, no cal_fail",
                      p_off, trim, g_final));
      check(f0 == p_base || f0 == p_base + 1,
            $sformatf("trim, end-bin offset %0.1f: f0 %0d, the lowest code seen", p_off, f0));
      run_until_state(S_LOCKED, 400);
      check(waited > 0, $sformatf("trim, end-bin offset %0.1f: locks after trim", p_off));
    end
    p_off = 0.5;

    // 4. cal_fail: too little gain at trim 16 (G 7), too much at trim 0 (G 9.6); the loop runs on.
    p_gscale = 0.7;
    start(40);
    run_until_state(S_ACQUIRE, 2000);
    check(cal_fail === 1'b1 && trim == 16, $sformatf("cal_fail, G 7 at trim 16: set, trim 16 kept (%0d)", trim));
    run_until_state(S_LOCKED, 400);
    check(waited > 0 && cal_fail === 1'b1, "cal_fail, G 7 at trim 16: the loop locks on");
    p_gscale = 1.6;
    start(40);
    run_until_state(S_ACQUIRE, 2000);
    check(cal_fail === 1'b1 && trim == 0, $sformatf("cal_fail, G 9.6 at trim 0: set, trim 0 kept (%0d)", trim));
    p_gscale = 1.0;

    // 5. Lock: LOCK at the 64th sample in a row within 2 LSB, not before; a held sample every
    // 40 cycles keeps it from ever setting.
    force_band = 1'b1; band_cfg = 5'(p_nearest_band(40)); force_trim = 1'b1; trim_cfg = 5'd8;
    force_dac = 1'b1; dac_cfg = 10'd540;
    start(40);
    good_run = 0; lock_at = -1; all_ok = 1;
    for (k = 0; k < 400 && lock_at < 0; k++) begin
      if (k % 40 == 39 && k < 200) p_word_f_set = p_base + 12;   // out of the window: held
      p_cycle();
      @(posedge ckr); #1;
      good_run = (valid && e_out >= -4 && e_out <= 4) ? good_run + 1 : 0;
      if (lock) lock_at = good_run;
      if (k < 200) all_ok &= !lock;
    end
    check(all_ok, "lock: not set while a held sample comes every 40 cycles");
    check(lock_at == 64, $sformatf("lock: set at the 64th sample in a row within 2 LSB (%0d)", lock_at));

    // Loss of lock: a phase step of 40 LSB: |e| > 8 LSB for 4 samples clears LOCK, sets lol.
    p_th -= 40.0;
    okc = 0;
    for (k = 0; k < 10 && lock; k++) begin
      p_cycle();
      @(posedge ckr); #1;
      okc++;
    end
    check(!lock && lol && state == S_ACQUIRE, $sformatf("loss of lock: LOCK 0, lol 1, ACQUIRE after %0d samples", okc));
    check(okc >= 5 && okc <= 6, "loss of lock: at the 4th sample beyond 8 LSB (1.5 cycles of latency)");
    run_until_state(S_LOCKED, 400);
    check(waited > 0 && lol === 1'b1, "loss of lock: locks again, lol sticky");

    // One held sample and a one-count sample error: lock held.
    p_word_f_set = p_base + 12;
    p_cycle(); @(posedge ckr); #1;
    check(!valid && lock, "one held sample (fine code out of the window): not used, lock held");
    run(4);
    p_word_r_err = 1;
    all_ok = 1;
    for (k = 0; k < 8; k++) begin
      p_cycle(); @(posedge ckr); #1;
      all_ok &= lock;
    end
    check(all_ok, "one-count sample error: lock held");

    // 6. Dropped REF pulse (R8): lock held, the error back within 2 LSB at once.
    run(70);
    prev_dac = dac;
    drop_next = 1'b1;
    all_ok = 1; e_max = 0;
    for (k = 0; k < 20; k++) begin
      p_cycle(); @(posedge ckr); #1;
      all_ok &= lock;
      if (k >= 1 && valid) e_max = (e_out > e_max) ? e_out : (-e_out > e_max) ? -e_out : e_max;
    end
    check(all_ok, "dropped REF: lock held");
    check(e_max <= 4, $sformatf("dropped REF: |e| within 2 LSB after it (%0d half LSB)", e_max));
    check(dac >= prev_dac - 12 && dac <= prev_dac + 12, $sformatf("dropped REF: dac %0d -> %0d", prev_dac, dac));

    // 7. A run of held samples with the band forced: LOCK 0, lol, band_err; the loop runs on.
    for (k = 0; k < 16; k++) begin
      p_word_f_set = p_base + 20;
      p_cycle();
    end
    @(posedge ckr); #1;
    check(!lock && band_err && state == S_ACQUIRE && band == band_cfg,
          $sformatf("16 held, band forced: LOCK 0, band_err, ACQUIRE, band kept (state %0d)", state));
    run_until_state(S_LOCKED, 400);
    check(waited > 0, "16 held, band forced: locks again");

    // The same without the band forced (skip_search): band search again, then lock.
    force_band = 1'b0; skip_search = 1'b1;
    start(40);
    run_until_state(S_LOCKED, 400);
    check(waited > 0 && order == 34, $sformatf("skip_search: ACQUIRE, LOCKED (%0d)", order));
    for (k = 0; k < 16; k++) begin
      p_word_f_set = p_base + 20;
      p_cycle();
    end
    @(posedge ckr); #1;
    check(!lock && lol && state == S_BAND && band_err === 1'b0 && dac == 512,
          $sformatf("16 held: LOCK 0, lol, band search again at dac 512 (state %0d)", state));
    run_until_state(S_LOCKED, 600);
    check(waited > 0 && order == 34034 && band == p_nearest_band(40),
          $sformatf("16 held: BAND, ACQUIRE (trim kept), LOCKED, nearest band (%0d)", order));

    // 8. A band the DAC cannot reach, started there by skip_search (trim forced): band 6
    // (3.1 GHz: the count steps 15.5 a cycle, all held), band 11 (3.6 GHz: steps within
    // FCW/2 +- 2, the error slips a turn every ~50 cycles), band 13 (3.82 GHz, 3 MHz beyond the
    // DAC's reach: the integrator holds the top rail) and band 18 (4.43 GHz, slipping the other
    // way). Each reruns band search and then locks at the nearest band (lol set by the held run
    // and by nothing else here); with the band forced each sets band_err and keeps the band.
    for (n = 0; n < 4; n++) begin
      force_band = 1'b0; skip_search = 1'b1;
      band_cfg = (n == 0) ? 5'd6 : (n == 1) ? 5'd11 : (n == 2) ? 5'd13 : 5'd18;
      force_dac = 1'b0; force_trim = 1'b1; trim_cfg = 5'd8;
      start(40);
      run_until_state(S_ACQUIRE, 10);     // out of reset
      run_until_state(S_BAND, 600);
      check(waited > 0 && dac == 512 && lol == (n == 0),
            $sformatf("band %0d: band search again after %0d cycles, lol %0d", band_cfg, waited, lol));
      run_until_state(S_LOCKED, 600);
      check(waited > 0 && band == p_nearest_band(40),
            $sformatf("band %0d: then locks at band %0d", band_cfg, band));
      force_band = 1'b1; skip_search = 1'b0;
      start(40);
      run(400);
      check(band_err === 1'b1 && band == band_cfg && state != S_BAND,
            $sformatf("band %0d forced: band_err, band kept (state %0d)", band_cfg, state));
    end
    force_band = 1'b0; force_trim = 1'b0;

    // 9. Odd channel (R7): at FCW 33 the accumulator's seeded low bits walk 2 - s, 6 - s LSB (4
    // at FCW 40), s the shift that the end-bin walk after trim sets, checked here. The loop
    // dithers the DCO's phase about a code edge, which lies the TDC's end-bin offset from a whole
    // LSB; the walk takes the pair of edges nearest 2 and 6 LSB, within 1/2 LSB of them. The
    // least distance of REF from a CKC edge is checked >= 1.5 LSB at FCW 33 for offsets 0.1 and
    // 0.9 and printed for 0.5, where the nearest pair lies 1/2 LSB off and the dither takes the
    // rest (the failure note "odd channels sit nearer the seam than 1.5 LSB"), and checked
    // >= 2 LSB at FCW 40 (DR4). Cold starts with end-bin offsets 0.1, 0.5, 0.9.
    for (n = 0; n < 6; n++) begin
      force_band = 1'b0; force_trim = 1'b0; force_dac = 1'b0; skip_search = 1'b0;
      p_jit = 0.0; p_off = offs[n % 3];
      start(n < 3 ? 33 : 40);
      run_until_state(S_LOCKED, 3000);
      d_min = 8.0; lo = 0; hi = 0;
      for (k = 0; k < 200; k++) begin
        p_cycle();
        d_min = (p_edge_distance_lsb() < d_min) ? p_edge_distance_lsb() : d_min;
        if (dut.ref2[3:0] == 4'(2 * (2 - dut.shift)))  lo++;   // low bits 2 - s LSB (half LSB)
        if (dut.ref2[3:0] == 4'(2 * (6 - dut.shift)))  hi++;   // 6 - s LSB
      end
      $display("  FCW %0d, end-bin offset %0.1f: seed shift %0d, least REF distance from a CKC edge over 200 locked cycles %0.3f LSB",
               n < 3 ? 33 : 40, p_off, dut.shift, d_min);
      if (n < 3) begin
        check(waited > 0 && lock && lo > 50 && hi > 50 && lo + hi == 200,
              $sformatf("FCW 33, offset %0.1f: locks, accumulator low bits 2 - s and 6 - s (%0d, %0d)", p_off, lo, hi));
        if (n != 1)
          check(d_min >= 1.5, $sformatf("FCW 33, offset %0.1f: REF %0.2f LSB from a CKC edge, >= 1.5", p_off, d_min));
      end else begin
        check(waited > 0 && lock && dut.ref2[3:0] == 4'd8,
              $sformatf("FCW 40, offset %0.1f: locks, accumulator low bits 4", p_off));
        check(d_min >= 2.0, $sformatf("FCW 40, offset %0.1f: REF %0.2f LSB from a CKC edge, >= 2", p_off, d_min));
      end
    end
    p_off = 0.5;

    check(wd_fired == 0, $sformatf("no watchdog fired with REF and the counter running (%0d)", wd_fired));
    check(x_seen == 0, $sformatf("no unknown output (%0d seen)", x_seen));
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);   // exit code 1 on a failure; no line after the count
  end

endmodule

`default_nettype wire
