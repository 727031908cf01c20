// tb_dump: skaqpll_logic's inputs and outputs at every CKR edge, written to a text file for
// the bit-exact comparison with model/controller.py (tests/test_controller.py).
//
//   vvp tb_dump.vvp +out=FILE
//
// Lines (all integers, decimal):
//   C fcw kp ki force_band skip_search force_trim force_dac band_cfg trim_cfg dac_cfg f0_cfg
//       written as RSTN asserts, with the configuration that the release will sample
//   E rstn cnt_r cnt_t ovf band dac tr trim f0 lock lol cal_fail band_err state e valid
//       one CKR edge: RSTN and the counter's words (Gray) at the edge, the outputs 1 ns after
//   END edges     the last line
// Stimuli: random words under random configurations (every force bit both ways, FCW 32..40);
// cold starts on the counting plant of plant.svh at FCW 40, 37, 33, 39 and 35 (the odd channels'
// end-bin walk ending in each seed shift), with too little and too much TA gain (cal_fail),
// and a locked stretch with dropped REF pulses, held samples, a run of held samples, sample
// errors and a phase step. Seeded; prints "N passed, M failed" (the file written, every edge
// defined) and exits non-zero on a failure.
`timescale 1ns / 1ps
`default_nettype none

module tb_dump;

`include "plant.svh"

  int fd, edges = 0, x_seen = 0;
  bit recording = 1'b0;             // from the first configuration line on
  string out_path;

  always @(posedge ckr) begin
    logic [5:0] r_at, t_at;
    logic ov_at, rs_at;
    r_at = cnt_r; t_at = cnt_t; ov_at = ovf; rs_at = rstn;
    #1;
    if (recording) begin
      if ((^{band, dac, tr, trim, f0, lock, lol, cal_fail, band_err, state, e_out, valid,
             r_at, t_at, ov_at}) === 1'bx) x_seen++;
      $fdisplay(fd, "E %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                rs_at, r_at, t_at, ov_at, band, dac, tr, trim, f0, lock, lol, cal_fail,
                band_err, state, e_out, valid);
      edges++;
    end
  end

  task automatic start(input int fcw_i);
    @(negedge ckr_free);
    fcw = 6'(fcw_i);
    rstn = 1'b0;
    $fdisplay(fd, "C %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", fcw, kp, ki, force_band,
              skip_search, force_trim, force_dac, band_cfg, trim_cfg, dac_cfg, f0_cfg);
    recording = 1'b1;
    @(negedge ckr_free);               // one edge inside reset
    #1;
    p_th = 8000.3;
    rstn = 1'b1;
  endtask

  task automatic random_config();
    kp = 5'($urandom % 20); ki = 5'($urandom % 12);
    band_cfg = 5'($urandom); trim_cfg = 5'($urandom % 20); dac_cfg = 10'($urandom);
    f0_cfg = 6'(1 + $urandom % 6);
    force_band = $urandom % 2; skip_search = $urandom % 2; force_trim = $urandom % 2;
    force_dac = $urandom % 2;
  endtask

  int n, k, rb, step, seed;

  initial begin
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("tb_dump: no +out=FILE");
      $display("0 passed, 1 failed");
      $finish_and_return(1);
    end
    fd = $fopen(out_path, "w");
    if (fd == 0) begin
      $display("tb_dump: cannot write %s", out_path);
      $display("0 passed, 1 failed");
      $finish_and_return(1);
    end
    seed = 11;
    void'($urandom(seed));
    rstn = 1'b0;
    #22;

    // ---- random words
    for (n = 0; n < 24; n++) begin
      random_config();
      start(32 + $urandom % 9);
      rb = $urandom % 64;
      for (k = 0; k < 600; k++) begin
        @(negedge ckr_free);
        case (n % 3)
          0: begin                       // any word
            rb += $urandom % 64;
            cnt_t = 6'($urandom);
            ovf = ($urandom % 8 == 0);
          end
          1: begin                       // steps near FCW/2 and near FCW, codes near f0
            step = (k % 37 == 36) ? fcw + $urandom % 5 - 2 : fcw / 2 + $urandom % 7 - 3;
            rb += step;
            cnt_t = p_gray(rb + f0_cfg - 2 + $urandom % 14);
            ovf = ($urandom % 16 == 0);
          end
          default: begin                 // a steady count with rare garbled words
            rb += fcw / 2 + ((k % 2) ? fcw % 2 : 0);
            cnt_t = p_gray(rb + f0_cfg + 4 + (($urandom % 50 == 0) ? 20 : 0));
            ovf = 1'b0;
          end
        endcase
        cnt_r = p_gray(rb);
      end
    end

    // ---- cold starts on the counting plant
    force_band = 0; skip_search = 0; force_trim = 0; force_dac = 0;
    kp = 9; ki = 4; band_cfg = 16; trim_cfg = 16; dac_cfg = 512; f0_cfg = 3;
    p_gscale = 1.0; p_off = 0.5; p_jit = 0.3;
    start(40); run(1200);
    p_off = 0.1; start(37); run(1200);
    p_off = 0.9; start(33); run(1200);
    // odd channels' end-bin walk ending in each seed shift (R7), no jitter: +1 (FCW 39, offset
    // 0.7), -1 (FCW 35, G 7 at trim 16, offset 0.9, f0 found a code high)
    p_jit = 0.0; p_off = 0.7; start(39); run(1000);
    p_gscale = 0.7; p_off = 0.9; start(35); run(1000);
    p_jit = 0.3;
    p_gscale = 0.7; p_off = 0.5; start(40); run(1000);
    p_gscale = 1.6; start(40); run(1000);
    p_gscale = 1.0;

    // ---- locked: dropped REF, held samples, a held run, sample errors, a phase step
    force_band = 1; band_cfg = 5'(p_nearest_band(40)); force_trim = 1; trim_cfg = 8;
    force_dac = 1; dac_cfg = 540;
    start(40);
    run(150);
    for (k = 0; k < 6; k++) begin
      drop_next = 1'b1; run(30);
      p_word_f_set = p_base + 12; run(20);
      p_word_r_err = 1; run(20);
    end
    repeat (17) begin p_word_f_set = p_base + 20; p_cycle(); end
    run(150);
    p_th -= 40.0;
    run(200);
    force_band = 0; skip_search = 1; start(40); run(150);
    repeat (17) begin p_word_f_set = p_base + 20; p_cycle(); end
    run(400);

    @(negedge ckr_free);
    $fdisplay(fd, "END %0d", edges);
    $fclose(fd);
    check(edges > 20000, $sformatf("%0d edges written to %s", edges, out_path));
    check(x_seen == 0, $sformatf("every word and output defined (%0d unknown)", x_seen));
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);   // exit code 1 on a failure; no line after the count
  end

endmodule

`default_nettype wire
