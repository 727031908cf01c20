// tb_cosim: Icarus check of logic_cosim's packing, the layout that d_cosim sees. Built with
// unequal, non-symmetric settings (band 5, trim 3, preset 300, f0 2, and FCW 36 on its pins) so
// that a swapped or reversed bus shows: every output bit is compared at its vector index, and
// the input buses are read back inside the logic, FCW once sampled at reset release; a locked
// count sequence (18 counts a cycle, fine code f0 + 4) sets LOCK at dout[31] at the 64th
// sample and not before. Prints "N passed, M failed", exits non-zero on a failure, and fails
// on any unknown output.
`timescale 1ps / 1ps
`default_nettype none

module tb_cosim;

  logic [0:22] din;
  wire  [0:31] dout;

  logic_cosim #(.KP(9), .KI(4), .BAND(5), .TRIM(3), .DAC(300), .F0(2)) dut (
    .din, .dout
  );

  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s (t = %0t)", what, $time);
    end
  endtask

  // Sets din as the d_cosim node list would: index i is the i-th node; buses LSB first.
  task automatic drive(input bit ckr, input bit rstn, input logic [5:0] r, input logic [5:0] t,
                       input bit ov);
    din[0] = ckr;
    din[1] = rstn;
    for (int i = 0; i < 6; i++) begin
      din[2 + i] = r[i];
      din[8 + i] = t[i];
    end
    din[14] = ov;
    din[15] = ckr;     // REF beside CKR
  endtask

  // The FCW pins, LSB first.
  task automatic drive_fcw(input logic [5:0] f);
    for (int i = 0; i < 6; i++) din[17 + i] = f[i];
  endtask

  // The counter's MSB at CKC / 64 (1.8 GHz at FCW 36): 17.8 ns a half period.
  initial begin
    din[16] = 1'b0;
    forever #17778 din[16] = ~din[16];
  end

  function automatic logic [5:0] gray(input int b);
    logic [5:0] x;
    x = b[5:0];
    return x ^ (x >> 1);
  endfunction

  int i, lock_edge;
  bit ok;
  logic [4:0]  band;
  logic [9:0]  dac;
  logic [15:0] tr;

  always_comb begin
    for (int k = 0; k < 5; k++)  band[k] = dout[k];
    for (int k = 0; k < 10; k++) dac[k]  = dout[5 + k];
    for (int k = 0; k < 16; k++) tr[k]   = dout[15 + k];
  end

  initial begin
    drive(1'b0, 1'bx, 6'd0, 6'd0, 1'b0);
    drive_fcw(6'd36);
    #1000 drive(1'b0, 1'b0, 6'd0, 6'd0, 1'b0);
    #1000;
    check((^dout) !== 1'bx, "reset, no clock: no unknown output");
    check(band == 16 && dac == 512 && tr == 16'hFFFF && dout[31] == 1'b0,
          $sformatf("reset: band 16, dac 512, tr all ones, valid 0 (%0d %0d %h)", band, dac, tr));
    drive(1'b0, 1'b1, 6'b000111, 6'b110001, 1'b1);
    for (i = 0; i < 2; i++) begin
      #5000 din[0] = 1'b1;
      #5000 din[0] = 1'b0;
    end
    check((^dout) !== 1'bx, "released: no unknown output");
    check(band == 5 && dout[0:4] == 5'b10100, $sformatf("band 5 at dout[0:4], LSB first (%b)", dout[0:4]));
    check(tr == 16'h0007 && dout[15:17] == 3'b111 && dout[18:30] == '0,
          $sformatf("trim 3: ones at dout[15:17] (%b)", dout[15:30]));
    check(dac == 300, $sformatf("dac preset 300 at dout[5:14], LSB first (%0d)", dac));
    check(dut.logic_i.cnt_r == 6'b000111 && dut.logic_i.cnt_t == 6'b110001 && dut.logic_i.ovf == 1'b1,
          "din[2:7], din[8:13], din[14]: cnt_r, cnt_t LSB first and ovf");
    check(dut.logic_i.fcw == 6'd36, "din[17:22]: the FCW pins, LSB first");
    check(dut.logic_i.fcw_q == 36 && dut.logic_i.f0_q == 2 && dut.logic_i.kp_q == 9
          && dut.logic_i.ki_q == 4 && dut.logic_i.fband_q && dut.logic_i.ftrim_q
          && dut.logic_i.preset_q == 300, "FCW pins and parameters reach the configuration");
    drive_fcw(6'd33);
    #5000 din[0] = 1'b1;
    #5000 din[0] = 1'b0;
    check(dut.logic_i.fcw_q == 36, "FCW is held from reset release: a later change of the pins is not taken");
    drive_fcw(6'd36);
    check(dut.logic_i.ref_clk === din[15] && dut.logic_i.cnt_msb === din[16],
          "din[15], din[16]: REF and the counter's MSB");
    check(dout[31] === 1'b0, "dout[31]: LOCK 0 after release");

    // A locked sequence: 18 counts a cycle, fine code f0 + 4: e = +1/2 every cycle after the
    // accumulator is seeded, so LOCK sets at the 64th used sample: edge 0 is held (its step is
    // from the word before), edge 1 seeds the accumulator, edges 2..65 are the 64 samples.
    lock_edge = -1;
    for (i = 0; i < 80; i++) begin
      drive(1'b0, 1'b1, gray(18 * i), gray(18 * i + 2 + 4), 1'b0);
      #5000 din[0] = 1'b1;
      #1000 if (dout[31] === 1'b1 && lock_edge < 0) lock_edge = i;
      #4000 din[0] = 1'b0;
    end
    check(lock_edge == 65, $sformatf("dout[31]: LOCK at the 64th used sample, edge 65 (%0d)", lock_edge));
    check((^dout) !== 1'bx, "locked: no unknown output");
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);   // exit code 1 on a failure; no line after the count
  end

endmodule

`default_nettype wire
