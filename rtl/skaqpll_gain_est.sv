// skaqpll_gain_est: the TA trim's stop rule from one step's code histogram (the architecture,
// "Logic", TA trim; the design review, DR2). Combinational.
//
// With the residue walking half a code a cycle over >= 2 seam crossings, the codes min..max of a
// step hold h_min and h_max samples in their (partial) end bins and h_interior a code in the
// M = max - min - 1 whole bins between them, so the gain in codes a counter period is
//   G_est = M + (h_min + h_max) / h_interior = M N / H,
// with N every sample of the step and H = N - h_min - h_max the interior's samples. An ovf
// sample (and a code of 16 or more) is a bin beyond the top real code: then max = that code + 1
// and h_max is the count of ovf.
//   fits = G_est <= 8 + 1/8 (half a trim step of 1/4):  8 M N <= 65 H
//   low  = G_est < 8:                                    M N < 8 H
// M <= 0 (one code, or two codes side by side) reads as a small gain (fits and low); H = 0 with
// M > 0 (no sample between the ends) as an unbounded one (neither).
//
// Ports
//   h         counts of codes 0..15, code i in h[6i +: 6], 0..32 each
//   h_ovf     count of ovf (and of codes >= 16)
//   has_code  some sample read a code below 16
//   min_code  the lowest code seen (f0 once the step fits), 0 without a code
//   fits, low as above; both 0 without a code
`timescale 1ns / 1ps
`default_nettype none

module skaqpll_gain_est (
  input  logic [95:0] h,
  input  logic [5:0]  h_ovf,
  output logic        has_code,
  output logic [3:0]  min_code,
  output logic        fits,
  output logic        low
);

  logic [3:0] max_code;
  logic [5:0] h_min, h_top;
  logic [6:0] n_all;
  logic signed [5:0] m;         // interior bins, -1..15
  logic signed [7:0] h_int;     // interior samples
  logic [12:0] mn8, h65;        // 8 M N <= 8 * 15 * 32 = 3840;  65 H <= 65 * 32 = 2080
  logic [9:0]  mn, h8;

  logic [4:0] m_pos;
  logic [6:0] h_pos;
  assign m_pos = m[4:0];          // used only where m > 0
  assign h_pos = h_int[6:0];      // used only where h_int > 0
  assign mn    = 10'(m_pos) * 10'(n_all);
  assign mn8   = {mn, 3'b000};
  assign h65   = 13'(h_pos) * 13'd65;
  assign h8    = {h_pos, 3'b000};

  always_comb begin
    has_code = 1'b0;
    min_code = 4'd0;
    max_code = 4'd0;
    n_all    = {1'b0, h_ovf};
    for (int i = 15; i >= 0; i--)          // the lowest code last, so it wins
      if (h[6*i +: 6] != 6'd0) begin
        has_code = 1'b1;
        min_code = 4'(i);
      end
    for (int i = 0; i < 16; i++) begin     // the highest code last, so it wins
      if (h[6*i +: 6] != 6'd0) max_code = 4'(i);
      n_all = n_all + {1'b0, h[6*i +: 6]};
    end
    h_min = h[6*min_code +: 6];
    h_top = (h_ovf != 6'd0) ? h_ovf : h[6*max_code +: 6];
    m     = $signed({2'b00, max_code}) - $signed({2'b00, min_code})
            - ((h_ovf != 6'd0) ? 6'sd0 : 6'sd1);
    h_int = $signed({1'b0, n_all}) - $signed({2'b00, h_min}) - $signed({2'b00, h_top});
    if (!has_code) begin
      fits = 1'b0;
      low  = 1'b0;
    end else if (m <= 6'sd0) begin
      fits = 1'b1;
      low  = 1'b1;
    end else if (h_int <= 8'sd0) begin
      fits = 1'b0;
      low  = 1'b0;
    end else begin
      fits = (mn8 <= h65);
      low  = (mn < h8);
    end
  end

endmodule

`default_nettype wire
