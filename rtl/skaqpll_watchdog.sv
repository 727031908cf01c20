// skaqpll_watchdog: says that CKR has stopped, seen from a clock that is not CKR (the design
// review, DR6). CKR drives a 3-bit Gray heartbeat (one step a CKR edge); this module samples it
// on its own clock wck through two flops and fires when N edges of wck in a row see no change.
//
// The heartbeat must move between two edges of wck by a count that is not a multiple of 8, or
// a running CKR would look stopped:
//   - wck = REF: CKR is REF retimed, one step an edge.
//   - wck = the counter's MSB (CKC / 64): 64 / (counts a reference cycle) CKR edges a period,
//     2.3..5.5 over the whole band range (11.75..27.25 counts a cycle at 2.35..5.45 GHz), so
//     2..6 steps an edge.
// Only one bit of a Gray word changes at a time, so a sample taken as it changes reads either
// the old or the new word, never a third.
//
// Ports
//   wck     the watchdog's clock, rising edge
//   rstn    asynchronous reset, active low (the IP's RSTN only: a restart that the watchdog
//           itself causes must not clear it)
//   hb      the Gray heartbeat from the CKR domain
//   fire    1 from the N-th edge of wck without a heartbeat step until the first step seen
`timescale 1ns / 1ps
`default_nettype none

module skaqpll_watchdog #(
  parameter int N = 8   // edges of wck without a heartbeat step before fire, 2..15
) (
  input  logic       wck,
  input  logic       rstn,
  input  logic [2:0] hb,
  output logic       fire
);

  logic [2:0] s1, s2, s_prev;   // two synchroniser flops, then the word of the last edge
  logic [3:0] quiet;            // edges in a row without a step
  always_ff @(posedge wck or negedge rstn)
    if (!rstn) begin
      s1     <= 3'd0;
      s2     <= 3'd0;
      s_prev <= 3'd0;
      quiet  <= 4'd0;
      fire   <= 1'b0;
    end else begin
      s1     <= hb;
      s2     <= s1;
      s_prev <= s2;
      if (s2 != s_prev) begin
        quiet <= 4'd0;
        fire  <= 1'b0;
      end else if (quiet != 4'(N - 1)) begin
        quiet <= quiet + 4'd1;
      end else begin
        fire <= 1'b1;
      end
    end

endmodule

`default_nettype wire
