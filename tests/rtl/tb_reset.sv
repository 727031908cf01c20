// tb_reset: Icarus reset test of skaqpll_logic with CKR stopped (DR6).
//
// rstn asserts with no clock at all (ckr held low, then held high; REF and the counter's MSB
// stopped or unknown) while the counter's words are unknown (a counter that has no CKC yet):
// every output, and every register inside, must be defined and at its reset value (band 16,
// dac 512, tr all ones, trim 16, LOCK 0, lol 0, cal_fail 0, band_err 0, f0 0, state BAND,
// e_out 0, valid 0). REF then runs with CKR still stopped: the REF watchdog fires and holds the
// logic at its reset values after release too, with no unknown output. Then
// the release: with ckr still stopped nothing moves; once ckr runs, the outputs leave reset at
// the second rising edge and not before, also when rstn rises just before an edge. Reset is
// asserted again mid-run with the clock stopped, low and high, and as a 1 ns pulse between
// edges. Any unknown or floating output after the first reset fails the bench.
// Prints "N passed, M failed" and exits non-zero on a failure.
`timescale 1ns / 1ps
`default_nettype none

module tb_reset;

  logic        ckr;
  logic        rstn;
  logic        ref_clk, cnt_msb;
  logic        force_band = 1'b1, skip_search = 1'b1, force_trim = 1'b1, force_dac = 1'b1;
  wire         lock, lol, cal_fail, band_err;
  wire  [4:0]  trim;
  wire  [5:0]  f0;
  wire  [2:0]  state;
  logic [5:0]  cnt_r, cnt_t;
  logic        ovf;
  logic [5:0]  fcw;
  logic [4:0]  kp, ki, band_cfg, trim_cfg;
  logic [9:0]  dac_cfg;
  logic [5:0]  f0_cfg;
  wire  [4:0]  band;
  wire  [9:0]  dac;
  wire  [15:0] tr;
  wire  signed [6:0] e_out;
  wire         valid;

  skaqpll_logic dut (.*);

  int passed = 0, failed = 0;
  bit reset_seen = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s (t = %0t)", what, $time);
    end
  endtask

  // An X or Z on any bit makes the XOR of all bits X (Icarus 13's $isunknown misreads some
  // concatenations, so it is not used).
  function automatic bit has_xz(input logic [127:0] v);
    return (^v) === 1'bx;
  endfunction

  // The outputs, every 0.5 ns once reset has been asserted, a quarter ns from any change.
  int x_seen = 0;
  initial begin
    #0.25;
    forever begin
      if (reset_seen && has_xz({band, dac, tr, e_out, valid, lock, lol, cal_fail, band_err,
                                trim, f0, state})) begin
        x_seen++;
        if (x_seen <= 5)
          $display("FAIL: unknown output band=%b dac=%b tr=%b e_out=%b valid=%b lock=%b lol=%b cal_fail=%b band_err=%b trim=%b f0=%b state=%b (t = %0t)",
                   band, dac, tr, e_out, valid, lock, lol, cal_fail, band_err, trim, f0, state,
                   $time);
      end
      #0.5;
    end
  end

  // Every register of the logic, by name: none may be unknown in reset.
  function automatic bit regs_defined();
    return !has_xz({dut.rst_q1, dut.rst_q2, dut.fcw_q, dut.f0_q, dut.kp_q, dut.ki_q,
                    dut.fband_q, dut.ftrim_q, dut.preset_q, dut.state_q, dut.band_q,
                    dut.trim_q, dut.tr_q, dut.r_prev, dut.ref2, dut.primed, dut.integ,
                    dut.dac_q, dut.e_q, dut.valid_q})
        && !has_xz({dut.cyc, dut.sar, dut.csum, dut.best_err, dut.best_band, dut.lock_cnt,
                    dut.bad_cnt, dut.held_cnt, dut.rail_cnt, dut.d2_prev, dut.slipped,
                    dut.slip_dir, dut.lock_q, dut.cal_fail_q,
                    dut.band_err_q, dut.trimmed, dut.h_ovf, dut.lol, dut.hb_bin, dut.hb,
                    dut.ref_s1, dut.ref_seen, dut.msb_s1, dut.msb_seen})
        && !has_xz(dut.hist)
        && !has_xz({dut.wd_ref.s1, dut.wd_ref.s2, dut.wd_ref.s_prev, dut.wd_ref.quiet,
                    dut.wd_ref.fire, dut.wd_msb.s1, dut.wd_msb.s2, dut.wd_msb.s_prev,
                    dut.wd_msb.quiet, dut.wd_msb.fire});
  endfunction

  function automatic bit at_reset();
    return band === 5'd16 && dac === 10'd512 && tr === 16'hFFFF && e_out === 7'sd0
        && valid === 1'b0 && dut.integ === 16'd512 * 64 && trim === 5'd16 && lock === 1'b0
        && cal_fail === 1'b0 && band_err === 1'b0 && f0 === 6'd0 && state === 3'd0;
  endfunction

  function automatic logic [15:0] thermo(input int n);
    return (n >= 16) ? 16'hFFFF : 16'((32'd1 << n) - 1);
  endfunction

  function automatic bit at_config();
    return band === band_cfg && tr === thermo(trim_cfg) && dac === dac_cfg;
  endfunction

  // One CKR cycle of 10 ns with a locked count sequence (the configured FCW, fine code 4):
  // words change at the falling edge, as the counter's output registers do.
  int th = 8004;
  task automatic cycle();
    int r;
    ckr = 1'b1;
    #5;
    ckr = 1'b0;
    r = (th + 7) / 8;
    cnt_r = 6'(r) ^ (6'(r) >> 1);
    cnt_t = 6'(r + 3 + 8 * r - th) ^ (6'(r + 3 + 8 * r - th) >> 1);
    ovf = 1'b0;
    th += 4 * fcw;
    #5;
  endtask

  int k, n;
  bit ok;

  initial begin
    // ---- power-up: no clock, unknown counter words, rstn from unknown to asserted
    ckr = 1'b0; rstn = 1'bx; ref_clk = 1'bx; cnt_msb = 1'bx;
    cnt_r = 'x; cnt_t = 'x; ovf = 1'bx;
    fcw = 6'd36; kp = 5'd7; ki = 5'd3; f0_cfg = 6'd3;
    band_cfg = 5'd5; trim_cfg = 5'd3; dac_cfg = 10'd100;
    #3;
    rstn = 1'b0;
    reset_seen = 1'b1;
    #10;
    check(at_reset(), "ckr stopped low: outputs at their reset values");
    check(regs_defined(), "ckr stopped low: every register defined");
    check(lol === 1'b0, "ckr stopped low: lol 0");
    ckr = 1'b1;                                   // a clock edge inside reset does nothing
    #10;
    check(at_reset() && regs_defined(), "ckr stopped high: outputs and registers at reset");
    ckr = 1'b0;
    ref_clk = 1'b0; cnt_msb = 1'b0;
    #10;

    // ---- REF runs, CKR stopped (no DCO yet): released, the REF watchdog holds the reset
    rstn = 1'b1;
    repeat (12) begin
      #5 ref_clk = 1'b1;
      #5 ref_clk = 1'b0;
    end
    check(dut.ref_fire === 1'b1, "REF running, ckr stopped: the REF watchdog fires");
    check(at_reset() && regs_defined(), "REF running, ckr stopped: still at reset values");
    rstn = 1'b0;
    #10;
    check(dut.ref_fire === 1'b0 && at_reset(), "rstn clears the watchdog");
    // from here REF stays low: the tests below are of rstn and ckr alone

    // ---- release with the clock stopped: nothing moves
    rstn = 1'b1;
    #20;
    check(at_reset() && regs_defined(), "released, ckr stopped: still at reset values");

    // ---- ckr runs: the first edge leaves the outputs at reset, the second releases them
    cnt_r = '0; cnt_t = '0; ovf = 1'b0;
    cycle();
    check(at_reset(), "first ckr edge after release: outputs still at reset");
    cycle();
    check(at_config(), $sformatf("second ckr edge: band %0d, tr %h, dac %0d from configuration",
                                 band, tr, dac));
    check(trim === 5'd3 && f0 === 6'd3 && state === 3'd3 && lock === 1'b0,
          "second ckr edge: trim 3, f0 3, state ACQUIRE (forced), LOCK 0");
    check(dut.kp_q == 7 && dut.ki_q == 3 && dut.fcw_q == 36 && dut.f0_q == 3,
          "second ckr edge: kp, ki, FCW and f0 sampled");
    repeat (20) cycle();
    check(regs_defined(), "running: every register defined");

    // ---- assert mid-run with the clock stopped low, then high
    #3 rstn = 1'b0;
    #1;
    check(at_reset() && regs_defined(), "asserted with ckr stopped low: reset values at once");
    #10 rstn = 1'b1;
    repeat (2) cycle();
    check(at_config(), "released again: configuration at the second edge");
    repeat (3) cycle();
    ckr = 1'b1;
    #2 rstn = 1'b0;
    #1;
    check(at_reset() && regs_defined(), "asserted with ckr stopped high: reset values at once");
    #10 ckr = 1'b0;
    #5 rstn = 1'b1;
    #5;

    // ---- a 1 ns reset pulse between edges while ckr runs, then the two-flop release
    repeat (5) cycle();
    #2 rstn = 1'b0;
    #1 rstn = 1'b1;
    check(at_reset(), "1 ns pulse between edges: reset values at once");
    #7;
    cycle();
    check(at_reset(), "after the pulse, first edge: still at reset");
    cycle();
    check(at_config(), "after the pulse, second edge: released");

    // ---- rstn rising 0.5 ns before an edge: still two edges, whatever the first one saw
    band_cfg = 5'd31; trim_cfg = 5'd16; dac_cfg = 10'd1023;
    rstn = 1'b0;
    #4.5 rstn = 1'b1;                             // 0.5 ns before the rising edge
    #0.5;
    cycle();
    check(at_reset(), "rstn 0.5 ns before an edge: that edge leaves the outputs at reset");
    cycle();
    check(at_config(), "rstn 0.5 ns before an edge: released at the second edge");

    // ---- thermometer trim and band at a few settings, through reset and release
    ok = 1;
    for (n = 0; n <= 20; n += 4) begin
      trim_cfg = 5'(n);
      band_cfg = 5'(n);
      rstn = 1'b0;
      #1 rstn = 1'b1;
      repeat (2) cycle();
      ok &= at_config();
    end
    check(ok, "trim 0, 4, ..., 20: n ones on tr (16 and above all ones), band as set");

    check(x_seen == 0, $sformatf("no unknown output after the first reset (%0d seen)", x_seen));
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);   // exit code 1 on a failure; no line after the count
  end

endmodule

`default_nettype wire
