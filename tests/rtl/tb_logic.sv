// tb_logic: self-checking Icarus bench of skaqpll_logic's phase detector and PI filter on
// hand-made count sequences (Gray in), at a 100 MHz ckr, in the forcing mode (band, trim,
// integrator preset and f0 given: no band search, no trim), with REF and the counter's MSB
// running so that neither watchdog acts.
//
// The DCO's phase theta (LSB = Tc/8) is held here as a number and turned into what the
// counter would give for it: cnt_r = ceil(theta / 8) counts, f = f0 + 8 cnt_r - theta, both as
// Gray codes, so theta = 8 cnt_r - (f - f0) as the architecture defines it. The words of cycle k
// are set before edge k+1, where the logic uses them.
//
// Every edge is also checked against a reference of the same rules written here in plain
// integers (valid, e_out, dac and the integrator); each case then checks its own behaviour:
// locked (even and odd FCW), the accumulator's start, a phase step, a frequency offset, held
// samples (count step and fine-code window, with their boundaries), the clamp and the wrap,
// anti-windup at both rails, ovf, a closed loop around a DCO of K_D 0.35 MHz a code, and the
// cosim smoke deck's sequence.
// Any unknown or floating output after the first reset is a failure.
// Prints "N passed, M failed" and exits non-zero on a failure.
`timescale 1ns / 1ps
`default_nettype none

module tb_logic;

  // ------------------------------------------------------------------ the logic
  logic        ckr = 1'b0;
  logic        rstn;
  logic        ref_clk = 1'b0, cnt_msb = 1'b0;
  logic [5:0]  cnt_r, cnt_t;
  logic        ovf;
  logic [5:0]  fcw;
  logic [4:0]  kp, ki, band_cfg, trim_cfg;
  logic [9:0]  dac_cfg;
  logic [5:0]  f0_cfg;
  logic        force_band = 1'b1, skip_search = 1'b1, force_trim = 1'b1, force_dac = 1'b1;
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

  always #5 ckr = ~ckr;     // REF period 10 ns
  always @(ckr) ref_clk <= #4 ckr;   // REF (any phase against CKR serves the watchdog)
  always #6.4 cnt_msb = ~cnt_msb;    // the counter's MSB at CKC / 64, 2 GHz

  // ------------------------------------------------------------------ bookkeeping
  int passed = 0, failed = 0;
  int model_edges, model_miss;
  bit reset_seen = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s (t = %0t)", what, $time);
    end
  endtask

  // Any unknown or floating output once reset has been asserted fails the bench. The outputs
  // are looked at every 0.5 ns, a quarter ns away from any edge or input change. An X or Z
  // on any bit makes the XOR of all bits X (Icarus 13's $isunknown misreads some
  // concatenations, so it is not used).
  function automatic bit has_xz(input logic [38:0] v);
    return (^v) === 1'bx;
  endfunction

  int x_seen = 0;
  initial begin
    #0.25;
    forever begin
      if (reset_seen && has_xz({band, dac, tr, e_out, valid})) begin
        x_seen++;
        if (x_seen <= 5)
          $display("FAIL: unknown output band=%b dac=%b tr=%b e_out=%b valid=%b (t = %0t)",
                   band, dac, tr, e_out, valid, $time);
      end
      #0.5;
    end
  end

  function automatic logic [5:0] gray(input int b);
    logic [5:0] x;
    x = b[5:0];
    return x ^ (x >> 1);
  endfunction

  function automatic int mod(input int a, input int m);
    int x;
    x = a % m;
    return (x < 0) ? x + m : x;
  endfunction

  function automatic int clampi(input int x, input int lo, input int hi);
    return (x < lo) ? lo : (x > hi) ? hi : x;
  endfunction

  function automatic int floordiv(input int a, input int b);   // b > 0
    return (a >= 0) ? a / b : -((-a + b - 1) / b);
  endfunction

  // ------------------------------------------------------------------ reference of the rules
  // State of the reference, stepped at every ckr edge with what the logic saw there.
  bit m_q1, m_q2, m_primed, m_valid;
  int m_fcw, m_kp, m_ki, m_f0, m_ref, m_I, m_dac, m_rprev, m_e;

  task automatic model_reset();
    m_q1 = 0; m_q2 = 0; m_primed = 0; m_valid = 0;
    m_fcw = 40; m_kp = 9; m_ki = 4; m_f0 = 0;
    m_ref = 0; m_I = 512 * 64; m_dac = 512; m_rprev = 0; m_e = 0;
  endtask

  task automatic model_edge(input int r, input int t, input bit ov);
    int f, df, step, theta, ref_next, d, e2, p64, inc, sum_old, i_new, sum_new;
    bit rel, run, ok, freeze;
    if (!rstn) begin
      model_reset();
      return;
    end
    rel = m_q1 && !m_q2;
    run = m_q2;
    m_valid = 0;
    f  = ov ? m_f0 + 8 : mod(t - r, 64);
    df = mod(f - m_f0, 64);
    if (df >= 32) df -= 64;
    step  = mod(r - m_rprev, 64);
    ok    = (df >= -1) && (df <= 9) && (2 * step >= m_fcw - 4) && (2 * step <= m_fcw + 4);
    theta = mod(8 * r - df, 512);
    if (rel) begin
      m_fcw = fcw; m_kp = kp; m_ki = ki; m_f0 = f0_cfg;
      m_I = dac_cfg * 64; m_dac = dac_cfg;
    end else if (run) begin
      if (!m_primed) begin
        if (ok) begin
          m_ref = (theta / 8) * 8 + ((m_fcw % 2) ? 2 : 4);
          m_primed = 1;
        end
      end else begin
        ref_next = mod(m_ref + 4 * m_fcw, 512);
        d = mod(ref_next - theta, 512);
        if (d >= 256) d -= 512;
        e2 = clampi(2 * d + 1, -32, 32);
        m_ref = ref_next;
        m_e = e2;
        if (ok) begin
          p64 = m_kp * e2 * 32;
          inc = m_ki * e2 * 2;
          sum_old = p64 + m_I;
          freeze = (e2 > 0 && sum_old >= 1023 * 64) || (e2 < 0 && sum_old < 64);
          i_new = freeze ? m_I : clampi(m_I + inc, 0, 1023 * 64);
          sum_new = p64 + i_new;
          m_I = i_new;
          m_dac = clampi(floordiv(sum_new, 64), 0, 1023);
          m_valid = 1;
        end
      end
    end
    m_rprev = r;
    m_q2 = m_q1;
    m_q1 = 1;
  endtask

  // ------------------------------------------------------------------ driving one cycle
  // The words of one cycle go on at the falling edge; the logic takes them at the next rising
  // edge; the registered outputs are compared with the reference 1 ns later.
  int th;            // DCO phase at the reference edge, LSB, kept positive
  int last_r;        // cnt_r of the last cycle applied, in binary

  task automatic apply(input int r, input int f, input bit ov, input int tgarb);
    @(negedge ckr);
    cnt_r = gray(r);
    cnt_t = ov ? gray(tgarb) : gray(r + f);
    ovf   = ov;
    last_r = r;
    @(posedge ckr);
    model_edge(mod(r, 64), ov ? mod(tgarb, 64) : mod(r + f, 64), ov);
    #1;
    model_edges++;
    if (rstn && (valid !== m_valid || dac !== m_dac[9:0] || dut.integ !== m_I[15:0]
                 || (m_primed && e_out !== m_e[6:0]))) begin
      model_miss++;
      if (model_miss <= 5)
        $display("  differs from the reference at t = %0t: valid %b/%b e_out %0d/%0d dac %0d/%0d I %0d/%0d",
                 $time, valid, m_valid, e_out, m_e, dac, m_dac, dut.integ, m_I);
    end
  endtask

  // One sample from the phase th: cnt_r = ceil(th / 8), f = f0 + 8 cnt_r - th.
  task automatic apply_theta(input int theta);
    int r;
    r = (theta + 7) / 8;
    apply(r, f0_cfg + 8 * r - theta, 1'b0, 0);
  endtask

  // Reset, then release with the given configuration while the DCO runs at th += 4 FCW.
  // After it the logic is primed: the accumulator holds the count part of th plus the seed.
  task automatic start(input int fcw_i, input int kp_i, input int ki_i, input int dac_i,
                       input int f0_i, input int th0);
    @(negedge ckr);
    fcw = fcw_i; kp = kp_i; ki = ki_i; dac_cfg = dac_i; f0_cfg = f0_i;
    band_cfg = 5'd16; trim_cfg = 5'd16;
    rstn = 1'b0;
    model_reset();
    th = th0;
    apply_theta(th);
    th += 4 * fcw_i;
    reset_seen = 1'b1;
    rstn = 1'b1;   // changes at the edge's +1 ns, well away from the next edge
    repeat (3) begin   // q1, release, first run edge (primes)
      apply_theta(th);
      th += 4 * fcw_i;
    end
  endtask

  string case_name;
  task automatic begin_case(input string name);
    case_name   = name;
    model_edges = 0;
    model_miss  = 0;
  endtask
  task automatic end_case();
    check(model_miss == 0 && model_edges > 0,
          $sformatf("%s: every edge as the reference (%0d of %0d differ)",
                    case_name, model_miss, model_edges));
  endtask

  // ------------------------------------------------------------------ the cases
  int k, n, lo, hi, prev_dac, prev_I, max_I, min_I, sum_dac, okc, e_first, base;
  bit all_ok;
  real ph, kd, fc;

  initial begin
    rstn = 1'bx; cnt_r = '0; cnt_t = '0; ovf = 1'b0;
    fcw = 40; kp = 9; ki = 4; band_cfg = 16; trim_cfg = 16; dac_cfg = 512; f0_cfg = 3;
    #2;

    // 1. Locked, FCW 40: the DCO dithers one LSB about the reference, so e is +-1/2.
    begin_case("locked, FCW 40");
    start(40, 9, 4, 500, 3, 8000 + 4);   // th mod 8 = 4 = the seed: no offset at start
    check(dut.primed === 1'b1, "locked: primed at the first run edge");
    all_ok = 1; lo = 1023; hi = 0;
    for (k = 0; k < 64; k++) begin
      apply_theta(th + (k % 2));
      th += 4 * 40;
      all_ok &= (valid === 1'b1) && (e_out == ((k % 2) ? -1 : 1));
      lo = (dac < lo) ? dac : lo;
      hi = (dac > hi) ? dac : hi;
    end
    check(all_ok, "locked: every sample used, e = +1/2, -1/2 alternately");
    check(lo >= 500 - 5 && hi <= 500 + 5, $sformatf("locked: dac within 500 +- 5 (%0d..%0d)", lo, hi));
    check(dut.integ >= 500 * 64 - 8 && dut.integ <= 500 * 64 + 8, "locked: I holds its preset");
    check(dut.ref2[3:1] == 3'd4, "locked: accumulator low bits at the seed 4 (even FCW)");
    end_case();

    // 1b. Locked, FCW 33 (odd): the accumulator's low bits walk 2, 6, 2, ...
    begin_case("locked, FCW 33");
    start(33, 9, 4, 500, 3, 8000 + 6);   // primes at th mod 8 = 2, the seed
    all_ok = 1; okc = 0;
    for (k = 0; k < 64; k++) begin
      apply_theta(th);
      th += 4 * 33;
      all_ok &= (valid === 1'b1) && (e_out == 1);
      okc += (dut.ref2[3:1] == 3'd2 || dut.ref2[3:1] == 3'd6);
    end
    check(all_ok, "FCW 33: every sample used, e = +1/2");
    check(okc == 64, "FCW 33: accumulator low bits 2 or 6, never near the seam");
    end_case();

    // 1c. The accumulator's start: whatever the DCO's phase within a count, the first error
    // lies within half a count (-3.5..4.5 LSB, e_out -7..9).
    begin_case("accumulator start");
    all_ok = 1;
    for (n = 0; n < 8; n++) begin
      start(40, 9, 4, 500, 3, 8000 + n);
      apply_theta(th);
      th += 160;
      all_ok &= (valid === 1'b1) && (e_out >= -7) && (e_out <= 9);
    end
    check(all_ok, "start: first error within half a count for every phase in a count");
    end_case();

    // 2. Phase step: the DCO falls 5 LSB behind: e = +5.5, dac jumps up by about kp e.
    begin_case("phase step");
    start(40, 9, 4, 500, 3, 8000 + 4);
    for (k = 0; k < 8; k++) begin apply_theta(th + (k % 2)); th += 160; end
    prev_dac = dac;
    prev_I = dut.integ;
    th -= 5;
    apply_theta(th);
    th += 160;
    check(valid === 1'b1 && e_out == 11, $sformatf("phase step -5: e = +5.5 LSB (e_out %0d)", e_out));
    check(dac >= prev_dac + 45 && dac <= prev_dac + 57,
          $sformatf("phase step -5: dac up by kp e = 49.5 (%0d -> %0d)", prev_dac, dac));
    check(dut.integ - prev_I == 4 * 11 * 2, "phase step -5: I up by ki e = 1.375");
    th += 10;                                  // now 5 LSB ahead: e = -4.5
    apply_theta(th);
    th += 160;
    check(valid === 1'b1 && e_out == -9, "phase step +10: e = -4.5 LSB");
    check(dac < prev_dac, "phase step +10: dac falls below its value before the steps");
    end_case();

    // 3. Frequency offset: the DCO slow by 1 LSB a cycle (25 MHz at 4 GHz): e ramps up by
    // 1 LSB a cycle, I and dac rise every cycle, and e stops at the clamp of +16 LSB.
    begin_case("frequency offset, DCO slow");
    start(40, 9, 4, 500, 3, 8000 + 4);
    all_ok = 1; prev_I = dut.integ; prev_dac = dac;
    for (k = 0; k < 40; k++) begin
      th -= 1;
      apply_theta(th);
      th += 160;
      all_ok &= (valid === 1'b1) && (e_out == ((2 * k + 3 > 32) ? 32 : 2 * k + 3))
                && (dut.integ > prev_I) && (dac > prev_dac);
      prev_I = dut.integ;
      prev_dac = dac;
    end
    check(all_ok, "DCO slow: e ramps 1.5, 2.5, ... to the clamp 16; I and dac rise each cycle");
    end_case();

    begin_case("frequency offset, DCO fast");
    start(40, 9, 4, 500, 3, 8000 + 4);
    all_ok = 1; prev_I = dut.integ; prev_dac = dac;
    for (k = 0; k < 40; k++) begin
      th += 1;
      apply_theta(th);
      th += 160;
      all_ok &= (valid === 1'b1) && (e_out == ((-2 * k - 1 < -32) ? -32 : -2 * k - 1))
                && (dut.integ < prev_I) && (dac < prev_dac);
      prev_I = dut.integ;
      prev_dac = dac;
    end
    check(all_ok, "DCO fast: e ramps -0.5, -1.5, ... to the clamp -16; I and dac fall each cycle");
    end_case();

    // 3b. The wrap: a DCO 12 LSB a cycle slow passes 256 LSB of error, where wrap512 turns
    // the error negative; the clamp holds it at -16 LSB there.
    begin_case("wrap");
    start(40, 0, 0, 500, 3, 8000 + 4);
    okc = 0; n = 0;
    for (k = 0; k < 30; k++) begin
      th -= 12;
      apply_theta(th);
      th += 160;
      if (12 * (k + 1) >= 257 && 12 * (k + 1) <= 300) begin
        n++;
        okc += (valid === 1'b1 && e_out == -32);
      end else if (12 * (k + 1) >= 16 && 12 * (k + 1) < 256) begin
        n++;
        okc += (valid === 1'b1 && e_out == 32);
      end
    end
    check(okc == n && n > 20, "wrap: +16 LSB from 16 to 255 LSB of lag, -16 LSB past 256");
    end_case();

    // 4. Held samples: a count step off by 3 is held, and so is the step back; the
    // reference goes on advancing, so the next good sample is still locked.
    begin_case("held: count step");
    start(40, 9, 4, 500, 3, 8000 + 4);
    for (k = 0; k < 4; k++) begin apply_theta(th + (k % 2)); th += 160; end
    prev_dac = dac; prev_I = dut.integ;
    n = (th + 7) / 8;
    apply(n + 3, f0_cfg + 8 * n - th, 1'b0, 0);                  // step 23 counts
    th += 160;
    check(valid === 1'b0 && dac == prev_dac && dut.integ == prev_I,
          "count step +3: held, dac and I still");
    apply_theta(th);                                             // step back: 17 counts
    th += 160;
    check(valid === 1'b0 && dac == prev_dac && dut.integ == prev_I,
          "count step back (-3): held, dac and I still");
    apply_theta(th);
    th += 160;
    check(valid === 1'b1 && e_out == 1, "after the held pair: used, still locked (e = +1/2)");
    n = (th + 7) / 8;
    apply(n - 3, f0_cfg + 8 * n - th, 1'b0, 0);                  // step 17 counts
    th += 160;
    check(valid === 1'b0, "count step -3: held");
    apply_theta(th); th += 160;
    apply_theta(th); th += 160;
    // Boundaries: a step of FCW/2 + 2 and then FCW/2 - 2 are used.
    n = (th + 7) / 8;
    apply(n + 2, f0_cfg + 8 * n - th, 1'b0, 0);                  // step 22 counts
    th += 160;
    check(valid === 1'b1 && e_out == -31, "count step +2: used (e clamps -15.5)");
    apply_theta(th);                                             // step 18 counts
    th += 160;
    check(valid === 1'b1 && e_out == 1, "count step -2: used, locked again");
    end_case();

    begin_case("held: count step, FCW 33");
    start(33, 9, 4, 500, 3, 8000 + 6);   // primes at th mod 8 = 2, the seed
    for (k = 0; k < 4; k++) begin apply_theta(th); th += 132; end
    // FCW 33: steps of 16 and 17 counts; 15..18 are used, 14 and 19 are held. A sample two
    // counts late makes a step of 18 or 19, and the step back 14 or 15.
    all_ok = 1; lo = 0; hi = 0;
    for (k = 0; k < 6; k++) begin
      n = (th + 7) / 8;
      base = mod(n + 2 - last_r, 64);
      apply(n + 2, f0_cfg + 8 * n - th, 1'b0, 0);
      th += 132;
      all_ok &= ((valid === 1'b1) == (base <= 18));
      lo += (base == 18);
      hi += (base == 19);
      base = mod((th + 7) / 8 - last_r, 64);
      apply_theta(th);
      th += 132;
      all_ok &= ((valid === 1'b1) == (base >= 15));
      apply_theta(th);
      th += 132;
    end
    check(all_ok && lo > 0 && hi > 0,
          $sformatf("FCW 33: steps 15..18 used, 14 and 19 held (%0d of 18, %0d of 19 seen)", lo, hi));
    end_case();

    begin_case("held: fine-code window");
    start(40, 9, 4, 500, 3, 8000 + 4);
    for (k = 0; k < 4; k++) begin apply_theta(th + (k % 2)); th += 160; end
    prev_dac = dac; prev_I = dut.integ;
    n = (th + 7) / 8;
    apply(n, 3 + 10, 1'b0, 0);  th += 160;                       // f = f0 + 10
    check(valid === 1'b0 && dac == prev_dac && dut.integ == prev_I, "f = f0 + 10: held");
    n = (th + 7) / 8;
    apply(n, 3 - 2, 1'b0, 0);  th += 160;                        // f = f0 - 2
    check(valid === 1'b0 && dac == prev_dac && dut.integ == prev_I, "f = f0 - 2: held");
    n = (th + 7) / 8;
    apply(n, 3 + 9, 1'b0, 0);  th += 160;                        // f = f0 + 9
    check(valid === 1'b1, "f = f0 + 9: used");
    n = (th + 7) / 8;
    apply(n, 3 - 1, 1'b0, 0);  th += 160;                        // f = f0 - 1
    check(valid === 1'b1, "f = f0 - 1: used");
    end_case();

    // 5. Anti-windup at the top rail: preset 1020, the DCO slow. The output sits at 1023 and
    // I stays where it was; as soon as e turns negative the dac leaves the rail.
    begin_case("anti-windup, top rail");
    start(40, 9, 4, 1020, 3, 8000 + 4);
    all_ok = 1; max_I = 0;
    for (k = 0; k < 30; k++) begin
      th -= 1;
      apply_theta(th);
      th += 160;
      max_I = (dut.integ > max_I) ? dut.integ : max_I;
      all_ok &= (dac == 1023);
    end
    check(all_ok, "top rail: dac holds 1023 while e > 0");
    check(max_I == 1020 * 64, $sformatf("top rail: I does not integrate into the rail (max %0d/64)", max_I));
    for (k = 0; k < 20 && e_out > 0; k++) begin
      th += 3;
      apply_theta(th);
      th += 160;
    end
    check(e_out < 0 && dac < 1023, $sformatf("top rail: off the rail at the first e < 0 (dac %0d)", dac));
    end_case();

    // I's own clamp: no P, the largest Ki: I climbs to exactly 1023 and stays.
    begin_case("anti-windup, I clamp");
    start(40, 0, 31, 1000, 3, 8000 + 4);
    max_I = 0;
    for (k = 0; k < 20; k++) begin
      th -= 2;
      apply_theta(th);
      th += 160;
      max_I = (dut.integ > max_I) ? dut.integ : max_I;
    end
    check(max_I == 1023 * 64 && dut.integ == 1023 * 64 && dac == 1023,
          $sformatf("I clamp: I stops at exactly 1023 (max %0d/64)", max_I));
    end_case();

    begin_case("anti-windup, bottom rail");
    start(40, 9, 4, 3, 3, 8000 + 4);
    all_ok = 1; min_I = 65535;
    for (k = 0; k < 30; k++) begin
      th += 1;
      apply_theta(th);
      th += 160;
      min_I = (dut.integ < min_I) ? dut.integ : min_I;
      all_ok &= (dac == 0);
    end
    check(all_ok, "bottom rail: dac holds 0 while e < 0");
    check(min_I == 3 * 64, $sformatf("bottom rail: I does not integrate into the rail (min %0d/64)", min_I));
    for (k = 0; k < 20 && e_out < 0; k++) begin
      th -= 3;
      apply_theta(th);
      th += 160;
    end
    check(e_out > 0 && dac > 0, $sformatf("bottom rail: off the rail at the first e > 0 (dac %0d)", dac));
    end_case();

    // 6. ovf: the crossing came after the time-out; cnt_t is whatever the forced CKT froze.
    // Read as f = f0 + 8: with the DCO at its locked phase (fine code 4), theta = 8 r - 8 is
    // 4 LSB behind, e = +4.5, whatever cnt_t holds.
    begin_case("ovf");
    start(40, 9, 4, 500, 3, 8000 + 4);
    for (k = 0; k < 4; k++) begin apply_theta(th); th += 160; end
    n = (th + 7) / 8;
    apply(n, 0, 1'b1, 17);  th += 160;
    check(valid === 1'b1 && e_out == 9, $sformatf("ovf, cnt_t = 17: used as f0 + 8 (e_out %0d)", e_out));
    base = e_out;
    apply_theta(th); th += 160;
    n = (th + 7) / 8;
    apply(n, 0, 1'b1, n + 40);  th += 160;
    check(valid === 1'b1 && e_out == base, "ovf, cnt_t = r + 40: the same error");
    end_case();

    // 7. Closed loop around a DCO model: theta += 4 FCW + K (dac - 600) a cycle, with
    // K = 0.35 MHz a code x 10 ns x 4 LSB a DCO cycle = 0.014 LSB a code, and dac starting at
    // 512 (31 MHz slow). The loop must pull I to about 600 and settle to +-1/2 LSB dither.
    for (n = 0; n < 2; n++) begin
      fc = (n == 0) ? 600.0 : 420.0;
      begin_case($sformatf("closed loop to %0d", int'(fc)));
      start(40, 9, 4, 512, 3, 8000 + 4);
      kd = 0.014;
      ph = th;
      all_ok = 1; sum_dac = 0; lo = 1023; hi = 0; okc = 0;
      for (k = 0; k < 600; k++) begin
        prev_dac = dac;                  // the code the DCO ran on over this cycle
        apply_theta($rtoi($floor(ph)));
        ph += 160.0 + kd * (prev_dac - fc);
        all_ok &= (valid === 1'b1);
        if (k >= 500) begin
          sum_dac += dac;
          okc += (e_out >= -3 && e_out <= 3);
          lo = (dut.integ < lo * 64) ? dut.integ / 64 : lo;
          hi = (dut.integ > hi * 64) ? dut.integ / 64 : hi;
        end
      end
      check(all_ok, $sformatf("closed loop %0d: every sample used", int'(fc)));
      check(okc == 100, $sformatf("closed loop %0d: |e| <= 1.5 LSB over the last 100 cycles (%0d)", int'(fc), okc));
      check(lo >= fc - 6 && hi <= fc + 6,
            $sformatf("closed loop %0d: I settles within 6 codes (%0d..%0d)", int'(fc), lo, hi));
      check(sum_dac / 100 >= fc - 3 && sum_dac / 100 <= fc + 3,
            $sformatf("closed loop %0d: mean dac within 3 codes (%0d)", int'(fc), sum_dac / 100));
      end_case();
    end

    // 8. The cosim smoke deck's sequence (its expected figures come from here): defaults of
    // the wrapper, rstn released before edge 1, cnt_r 0, 21, 42, ... (21, 21, 22 counts a
    // cycle: a fast DCO), fine code f0 + 4; edges 3 (prime) to 19 leave dac at 306.
    begin_case("smoke sequence");
    @(negedge ckr);
    fcw = 40; kp = 9; ki = 4; dac_cfg = 512; f0_cfg = 3; band_cfg = 16; trim_cfg = 16;
    rstn = 1'b0;
    model_reset();
    apply(0, 7, 1'b0, 0);
    rstn = 1'b1;
    for (k = 1; k < 20; k++)
      apply((k % 3) * 21, 7, 1'b0, 0);
    check(dac == 306 && band == 16 && tr == 16'hFFFF && valid === 1'b1,
          $sformatf("smoke sequence: dac_end 306, band 16, tr all ones (dac %0d)", dac));
    end_case();

    check(x_seen == 0, $sformatf("no unknown output after the first reset (%0d seen)", x_seen));
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);   // exit code 1 on a failure; no line after the count
  end

endmodule

`default_nettype wire
