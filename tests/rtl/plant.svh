// plant.svh: the loop around skaqpll_logic in an Icarus bench, one reference cycle a call,
// included in a bench module (tb_seq, tb_watchdog, tb_dump): the logic's pins and instance
// (dut), the plant below, and the benches' common tasks (check, run, run_until_state).
//
// DCO: f = f_lo k_b^band + K_D (dac - 512), frequency rising with band and code (the dco's
// convention). Phase theta in LSB (Tc/8, a quarter DCO period): theta += 4 f / f_ref a cycle.
// Counter and TDC: cnt_r = ceil(theta / 8) counts, residue x = cnt_r - theta / 8 in [0, 1) of a
// counter period, fine code f = base + floor(G x + off) with the TA's gain G = g_scale (6 + trim
// / 4) (trim 16 at G 10, trim 8 at 8 with g_scale 1) and off the end-bin offset; ovf where
// G x + off reaches 11 codes (the time-out). Both words in Gray, set at the falling edge, so
// the logic uses the words of reference edge k at CKR edge k+1 and the DCO runs a whole cycle on
// the code set at an edge (1.5 cycles of latency, as in the loop).
//
// The bench drives ckr_free (100 MHz); ckr = ckr_free unless drop_next has removed one edge
// (a dropped REF pulse); ref_clk follows ckr; cnt_msb toggles every 32 CKC cycles from the
// DCO's own frequency (both watchdogs see their clocks unless a bench stops them).

  // ---- the logic; the configuration pins start at the defaults of the architecture, no force
  logic        ckr, rstn, ref_clk, cnt_msb;
  logic [5:0]  cnt_r = '0, cnt_t = '0;
  logic        ovf = 1'b0;
  logic [5:0]  fcw = 6'd40;
  logic [4:0]  kp = 5'd9, ki = 5'd4, band_cfg = 5'd16, trim_cfg = 5'd16;
  logic [9:0]  dac_cfg = 10'd512;
  logic [5:0]  f0_cfg = 6'd3;
  logic        force_band = 1'b0, skip_search = 1'b0, force_trim = 1'b0, force_dac = 1'b0;
  wire  [4:0]  band;
  wire  [9:0]  dac;
  wire  [15:0] tr;
  wire         lock, lol, cal_fail, band_err;
  wire  [4:0]  trim;
  wire  [5:0]  f0;
  wire  [2:0]  state;
  wire  signed [6:0] e_out;
  wire         valid;

  skaqpll_logic dut (.*);

  localparam int S_BAND = 0, S_ACQ_FULL = 1, S_TRIM = 2, S_ACQUIRE = 3, S_LOCKED = 4;

  // ---- the plant
  real    p_f_lo = 2.6e9, p_kb = 1.03, p_kd = 0.35e6, p_gscale = 1.0, p_off = 0.5, p_jit = 0.0;
  int     p_base = 3;
  real    p_th = 8000.3;          // DCO phase at the last reference edge, LSB
  real    p_x;                    // its residue, of a counter period
  int     p_r;                    // its count
  int     p_code;                 // its fine code (without ovf)
  bit     p_ovf;
  int     p_word_r_err = 0;       // counts added to the next cnt_r word (a sample error)
  int     p_word_f_set = -1;      // >= 0: the next fine code, out of the plant's own
  bit     drop_next = 1'b0;       // drop the next reference pulse (one CKR edge missing)
  bit     drop_gate = 1'b0;       // low while the dropped edge passes
  bit     ref_stop = 1'b0;        // REF lost: no REF, no CKR
  bit     dco_stop = 1'b0;        // the DCO stopped: no CKR, no counter MSB; REF runs

  logic ckr_free = 1'b0;
  always #5 ckr_free = ~ckr_free;                                  // REF period 10 ns
  assign ckr = ckr_free & ~drop_gate & ~ref_stop & ~dco_stop;       // changes while low
  always @(ckr_free) ref_clk <= #1 ckr_free & ~drop_gate & ~ref_stop;
  // The counter's MSB: 32 CKC cycles (64 DCO cycles) a half period, at the DCO's frequency.
  initial begin
    cnt_msb = 1'b0;
    forever begin
      #(64.0e9 / p_freq_hz(band === 5'bx ? 16 : band, dac === 10'bx ? 512 : dac));
      if (!dco_stop) cnt_msb = ~cnt_msb;
    end
  end

  function automatic logic [5:0] p_gray(input int b);
    logic [5:0] x;
    x = b[5:0];
    return x ^ (x >> 1);
  endfunction

  function automatic real p_freq_hz(input int b, input int code);
    return p_f_lo * (p_kb ** b) + p_kd * (code - 512);
  endfunction

  function automatic real p_gain(input int n);
    return p_gscale * (6.0 + n / 4.0);
  endfunction

  // Words of the reference edge at phase th (jittered by +-p_jit LSB, seeded $urandom).
  task automatic p_words(input real th);
    real thj, g;
    thj = th + p_jit * (($urandom % 2001) / 1000.0 - 1.0);
    p_r = $rtoi($ceil(thj / 8.0));
    p_x = p_r - thj / 8.0;
    g = p_gain(trim);
    p_code = $rtoi($floor(g * p_x + p_off));
    p_ovf = (g * p_x + p_off >= 11.0);
    cnt_r = p_gray(p_r + p_word_r_err);
    cnt_t = p_gray(p_r + p_base + ((p_word_f_set >= 0) ? p_word_f_set - p_base : p_code));
    ovf = p_ovf && (p_word_f_set < 0);
    p_word_r_err = 0;
    p_word_f_set = -1;
  endtask

  // One reference cycle: the words of the last edge go on at the falling edge, then the DCO
  // runs a cycle on the present band, dac and trim. With drop_next the following edge is
  // removed and the DCO runs two cycles before the next words.
  task automatic p_cycle();
    @(negedge ckr_free);
    p_words(p_th);
    p_th += 4.0 * p_freq_hz(band, dac) / 100.0e6;
    if (drop_next) begin
      drop_gate = 1'b1;
      @(negedge ckr_free);
      drop_gate = 1'b0;
      drop_next = 1'b0;
      p_words(p_th);
      p_th += 4.0 * p_freq_hz(band, dac) / 100.0e6;
    end
  endtask

  // Distance of the locked DCO phase from a CKC edge, LSB: min(8 x, 8 - 8 x).
  function automatic real p_edge_distance_lsb();
    real d;
    d = 8.0 * p_x;
    return (d < 8.0 - d) ? d : 8.0 - d;
  endfunction

  // The band whose frequency at dac 512 is nearest FCW x 100 MHz (what band search must find).
  function automatic int p_nearest_band(input int fcw_i);
    int b, best;
    real err, best_err;
    best = 0;
    best_err = 1.0e30;
    for (b = 0; b < 32; b++) begin
      err = p_freq_hz(b, 512) - fcw_i * 100.0e6;
      err = (err < 0) ? -err : err;
      if (err < best_err) begin
        best_err = err;
        best = b;
      end
    end
    return best;
  endfunction

  // ---- common tasks
  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s (t = %0t)", what, $time);
    end
  endtask

  task automatic run(input int n);
    repeat (n) p_cycle();
  endtask

  // Runs until the state is s, at most n cycles: waited = the cycles taken, -1 if never.
  int waited;
  task automatic run_until_state(input int s, input int n);
    waited = -1;
    for (int k = 0; k < n; k++) begin
      p_cycle();
      if (state == s) begin
        waited = k + 1;
        break;
      end
    end
  endtask
