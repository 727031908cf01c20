// counter (behavioural, for the first loop closure): the counter block's timing as the
// architecture states it, with a 60 ps clock-to-Q on every register. One input vector and one
// output vector, as d_cosim wants them. CMP is taken on CKC's falling edge, then on the next
// rising edge (t_retime 1.5 Tc, as the transistor counter). The CKR register samples REF
// REF_TAKE ps after the CKC edge (REF_TAKE >= 0 here), and the ckr output moves CKR_OUT ps after
// the edge (at least REF_TAKE + 60); behav/counter_gen.py writes the gate-level copy with the
// same two parameters, which the loop bench fits at each corner.
//   in  = {rstn, fcw[5:0], cmp, ref, ckc}   (rstn low: asynchronous clear of the count)
//   out = {cnt_t[5:0], cnt_r[5:0], ovf, pre, ckt, ckr}   (cnt_* in Gray code)
`timescale 1ps/1ps
module counter_behav #(parameter REF_TAKE = 0, parameter CKR_OUT = 60)
  (input [9:0] in, output [15:0] out);
  wire ckc = in[0];
  wire ref_in = in[1];
  wire cmp = in[2];
  wire [5:0] fcw = in[8:3];
  wire rstn = in[9];
  reg [5:0] cnt = 0;            // binary count of CKC edges
  reg ckr = 0;                  // REF retimed on CKC
  reg ckr_d = 0;                // CKR one edge later
  reg c1 = 0, c2 = 0;           // CMP retimer: c1 on CKC's fall, c2 = c1 on its rise
  wire #(REF_TAKE) ckc_r = ckc; // the CKR register's clock
  wire #(CKR_OUT - REF_TAKE - 60) ckr_pin = ckr;
  reg ckt = 0, ovf_run = 0;     // CKT (crossing or time-out) and its time-out flag
  reg [5:0] timer = 0;          // CKC edges since CKR's rise
  // the timer's value at an edge: 1 at the first edge after CKR's rise (CKR high, its copy
  // low), from CKR and its copy, so a REF edge taken after the CKC edge restarts it too
  wire [5:0] te = (ckr && !ckr_d) ? 6'd1 : timer;
  reg [5:0] sr = 0, st = 0;     // Gray-tracking sample registers
  reg [5:0] cnt_r = 0, cnt_t = 0;
  reg ovf = 0;
  wire [5:0] gray = cnt ^ (cnt >> 1);
  wire [5:0] t_out = fcw[5:1] - 6'd4;  // time-out count
  wire [5:0] t_rel = fcw[5:1] - 6'd3;  // precharge release count
  always @(posedge ckc or negedge rstn)
    if (!rstn) cnt <= #1 6'd0;
    else cnt <= #60 cnt + 6'd1;
  always @(posedge ckc_r) ckr <= #60 ref_in;
  always @(negedge ckc) c1 <= #60 cmp;
  always @(posedge ckc) begin
    ckr_d <= #60 ckr;
    c2 <= #60 c1;
    if (!ckr) sr <= #60 gray;                 // frozen while CKR is high
    if (!ckt) st <= #60 gray;                 // frozen at CKT
    timer <= #60 te + 6'd1;
    if (!ckt && (c1 && !c2)) ckt <= #60 1'b1;                       // crossing retimed
    else if (!ckt && te == t_out) begin ckt <= #60 1'b1; ovf_run <= #60 1'b1; end
    else if (te == t_rel) begin                                     // release count
      ckt <= #60 1'b0; ovf_run <= #60 1'b0;
      cnt_t <= #60 st; ovf <= #60 ovf_run;
    end
    if (!ckr && ckr_d) cnt_r <= #60 sr;       // loads at the edge after CKR's fall
  end
  assign out = {cnt_t, cnt_r, ovf, ckt, ckt, ckr_pin};  // pre is high from CKT to the release
endmodule
