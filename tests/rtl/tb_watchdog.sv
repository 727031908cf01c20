// tb_watchdog: Icarus bench of skaqpll_logic's two watchdogs (the design review, DR6), around
// the plant of plant.svh.
//
// REF lost (no REF, so no CKR; the DCO and the counter's MSB run): LOCK reads 0 within 8 MSB
// periods and not at once; once REF is back, lol is set and the loop locks again. The DCO
// stopped (no CKR, no MSB; REF runs): after the REF watchdog's 8 edges band, dac and trim are
// at their reset values (16, 512, 16) with no clock; once the DCO runs again the sequence
// starts over from BAND (two CKR edges after CKR returns), lol set, and locks. No false fire:
// the DCO at 2.35, 3.2 (FCW 32: the MSB period exactly 4 CKR periods) and 5.45 GHz, 500
// cycles each.
// Prints "N passed, M failed" and exits non-zero on a failure.
`timescale 1ns / 1ps
`default_nettype none

module tb_watchdog;

`include "plant.svh"

  int x_seen = 0;
  always #0.5
    if (rstn === 1'b1 && (^{band, dac, tr, lock, lol, cal_fail, band_err, trim, f0, state,
                            e_out, valid}) === 1'bx) x_seen++;

  task automatic start();
    @(negedge ckr_free);
    rstn = 1'b0;
    #1;
    p_th = 8000.3;
    rstn = 1'b1;
  endtask

  // The DCO runs on while the logic has no CKR: its phase moves on by whole reference periods.
  task automatic wait_periods(input int n);
    repeat (n) begin
      @(negedge ckr_free);
      p_th += 4.0 * p_freq_hz(band, dac) / 100.0e6;
    end
  endtask

  int k, fires;
  real t0, t_clear, f_set[3] = '{2.35e9, 3.2e9, 5.45e9};
  int fcw_set[3] = '{24, 32, 54};

  initial begin
    rstn = 1'bx;
    force_band = 1'b1; force_trim = 1'b1; trim_cfg = 5'd8;
    #2 rstn = 1'b0;
    #20;
    band_cfg = 5'(p_nearest_band(40));

    // ---- REF lost while locked
    start();
    run_until_state(4, 400);
    check(waited > 0 && lock === 1'b1, "locked before REF is lost");
    @(negedge ckr_free);
    ref_stop = 1'b1;
    t0 = $realtime;
    #60;
    check(lock === 1'b1, "REF lost: LOCK not cleared within 60 ns (2 MSB periods)");
    fork
      begin wait (lock === 1'b0); t_clear = $realtime - t0; end
      #400;
    join_any
    disable fork;
    check(lock === 1'b0 && t_clear <= 8 * 32.0,
          $sformatf("REF lost: LOCK 0 %0.0f ns after, within 8 MSB periods (256 ns)", t_clear));
    check(dut.lock_q === 1'b1 && lol === 1'b0, "REF lost: no CKR, so lol and the state wait for it");
    wait_periods(40);
    @(negedge ckr_free);
    ref_stop = 1'b0;
    repeat (4) p_cycle();
    check(lol === 1'b1 && lock === 1'b0 && state != 4, "REF back: lol set, out of LOCKED");
    run_until_state(4, 600);
    check(waited > 0, $sformatf("REF back: locks again (%0d cycles)", waited));

    // ---- the DCO stops: REF restarts the sequence
    force_band = 1'b0; force_trim = 1'b0;
    start();
    run_until_state(4, 3000);
    check(waited > 0 && lock === 1'b1, "cold start locked before the DCO stops");
    @(negedge ckr_free);
    dco_stop = 1'b1;
    #75;
    check(dut.ref_fire === 1'b0 && band == band_cfg, "DCO stopped: no restart within 7 REF periods");
    #80;
    check(dut.ref_fire === 1'b1 && band == 16 && dac == 512 && trim == 16 && lock === 1'b0
          && state == 0, $sformatf("DCO stopped: band 16, dac 512, trim 16, LOCK 0 with no CKR (band %0d dac %0d)", band, dac));
    wait_periods(20);
    @(negedge ckr_free);
    dco_stop = 1'b0;
    repeat (3) p_cycle();
    check(lol === 1'b1 && state == 0 && band == 16, "DCO back: lol, the sequence from BAND");
    run_until_state(4, 3000);
    // (band search's count resolves 12.5 MHz: bands 14 and 15 lie 67 and 51 MHz off here, and
    // may read one count apart or equal, so either is right)
    check(waited > 0 && (band == p_nearest_band(40) || band == p_nearest_band(40) - 1),
          $sformatf("DCO back: locks again (%0d cycles), band %0d", waited, band));

    // ---- no false fire over the CKC range (the MSB period 2.35 .. 5.45 CKR periods)
    force_band = 1'b1; force_trim = 1'b1; kp = 5'd0; ki = 5'd0; band_cfg = 5'd0;
    for (k = 0; k < 3; k++) begin
      p_f_lo = f_set[k];
      fcw = 6'(fcw_set[k]);
      start();
      fires = 0;
      repeat (500) begin
        p_cycle();
        fires += (dut.ref_fire === 1'b1) + (dut.msb_fire === 1'b1);
      end
      check(fires == 0, $sformatf("DCO at %0.2f GHz: no watchdog fires (%0d)", p_f_lo / 1e9, fires));
    end

    check(x_seen == 0, $sformatf("no unknown output (%0d seen)", x_seen));
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);   // exit code 1 on a failure; no line after the count
  end

endmodule

`default_nettype wire
