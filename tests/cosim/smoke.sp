* smoke: the loop's logic (rtl/logic_cosim.sv, built with its default configuration: Kp 9,
* Ki 4/16, band 16, trim 16, integrator preset 512, f0 3; FCW 40 on its FCW pins) run by
* ngspice through d_cosim (Icarus). Counter words come from pulse sources through
* adc_bridge; every output goes through a dac_bridge into a kit buffer (sg13g2_buf_1 on vdd)
* with a wire load, and the codes are read back from the buffers' outputs. 100 MHz ckr, 20
* cycles; REF 1 ns ahead of ckr and the counter's MSB at 31.25 MHz clock the two watchdogs,
* which must not act.
*
* Stimulus: rstn rises at 12 ns, between the edges at 5 and 15 ns. The counter's words change
* 6 ns after each ckr edge (4 ns before the next): cnt_r steps 0, 21, 42, 0 ... (21, 21, 22
* counts a cycle against FCW/2 = 20, a DCO 1.33 counts a cycle fast, all inside the 18..22
* window) with fine code f0 + 4. The edge at 15 ns is the first reset flop, 25 ns releases
* (dac = 512), 35 ns sets the reference accumulator, and 45..195 ns are 16 used samples: the
* error reaches the clamp (-16 LSB) at the third, P = -144 and I falls 4 codes a cycle, so
* dac_end = 306, band 16, tr all ones, LOCK 0 (the Icarus bench, tests/rtl/tb_logic.sv, runs
* the same sequence and expects the same). A wrong code or a level between the rails fails the
* run (exit 1).
*
* Run from the run folder (build/logic/) with the kit's .spiceinit and logic_cosim.vvp there:
* tests/cosim/smoke.py does that through the project's ngspice runner (make logic-smoke). The
* four corner lines below (.lib, .lib, .param vdd, .temp) are the typical corner; smoke.py
* swaps them for its --corner slow or fast.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2
.temp 27

vdd vdd 0 {vdd}

* ---- sources: 100 MHz ckr and the counter's words, 100 ps edges crossing mid-rail on time
vckr  ckr  0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
vrstn rstn 0 pulse(0 {vdd} 11.95n 0.1n 0.1n 1 2)
vref  ref  0 pulse(0 {vdd} 3.95n 0.1n 0.1n 4.9n 10n)
vmsb  msb  0 pulse(0 {vdd} 7.95n 0.1n 0.1n 15.9n 32n)
* cnt_r Gray: 0 -> 000000, 21 -> 011111, 42 -> 111111 (bit 0 first)
vr0 r0 0 pulse(0 {vdd} 10.95n 0.1n 0.1n 19.9n 30n)
vr1 r1 0 pulse(0 {vdd} 10.95n 0.1n 0.1n 19.9n 30n)
vr2 r2 0 pulse(0 {vdd} 10.95n 0.1n 0.1n 19.9n 30n)
vr3 r3 0 pulse(0 {vdd} 10.95n 0.1n 0.1n 19.9n 30n)
vr4 r4 0 pulse(0 {vdd} 10.95n 0.1n 0.1n 19.9n 30n)
vr5 r5 0 pulse(0 {vdd} 20.95n 0.1n 0.1n 9.9n 30n)
* cnt_t Gray: 7 -> 000100, 28 -> 010010, 49 -> 101001 (bit 0 first)
vt0 t0 0 pulse(0 {vdd} 20.95n 0.1n 0.1n 9.9n 30n)
vt1 t1 0 pulse(0 {vdd} 10.95n 0.1n 0.1n 9.9n 30n)
vt2 t2 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 9.9n 30n)
vt3 t3 0 pulse(0 {vdd} 20.95n 0.1n 0.1n 9.9n 30n)
vt4 t4 0 pulse(0 {vdd} 10.95n 0.1n 0.1n 9.9n 30n)
vt5 t5 0 pulse(0 {vdd} 20.95n 0.1n 0.1n 9.9n 30n)
vovf ovf 0 0
* FCW 40 on the FCW pins (bit 0 first: 000101)
vf0 fcw0 0 0
vf1 fcw1 0 0
vf2 fcw2 0 0
vf3 fcw3 0 {vdd}
vf4 fcw4 0 0
vf5 fcw5 0 {vdd}

* ---- into the logic: threshold at mid-rail; 1 ps delay (XSPICE's default is 1 ns)
.model adc_vdd adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aad [ckr rstn r0 r1 r2 r3 r4 r5 t0 t1 t2 t3 t4 t5 ovf ref msb fcw0 fcw1 fcw2 fcw3 fcw4 fcw5]
+   [d_ckr d_rstn d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_ovf d_ref d_msb
+    d_f0 d_f1 d_f2 d_f3 d_f4 d_f5]
+   adc_vdd

* ---- the logic: one input vector (23 nodes) and one output vector (32 nodes), in the order
* of rtl/logic_cosim.sv; delay 1 ps, the least d_cosim takes (its default is 1 ns), so the
* kit buffers give the only real edge
alogic [d_ckr d_rstn d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_ovf d_ref d_msb
+  d_f0 d_f1 d_f2 d_f3 d_f4 d_f5]
+ [d_b0 d_b1 d_b2 d_b3 d_b4
+  d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9
+  d_tr0 d_tr1 d_tr2 d_tr3 d_tr4 d_tr5 d_tr6 d_tr7 d_tr8 d_tr9 d_tr10 d_tr11 d_tr12 d_tr13
+  d_tr14 d_tr15 d_lock] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["logic_cosim.vvp"] delay=1p

* ---- out of the logic: 50 ps edges into the kit buffers
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
ada [d_b0 d_b1 d_b2 d_b3 d_b4
+  d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9
+  d_tr0 d_tr1 d_tr2 d_tr3 d_tr4 d_tr5 d_tr6 d_tr7 d_tr8 d_tr9 d_tr10 d_tr11 d_tr12 d_tr13
+  d_tr14 d_tr15 d_lock]
+ [a_b0 a_b1 a_b2 a_b3 a_b4
+  a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_c6 a_c7 a_c8 a_c9
+  a_tr0 a_tr1 a_tr2 a_tr3 a_tr4 a_tr5 a_tr6 a_tr7 a_tr8 a_tr9 a_tr10 a_tr11 a_tr12 a_tr13
+  a_tr14 a_tr15 a_lock] dac_vdd

* kit buffers, each with 5 fF of wire (a short route to its block)
.subckt bufload a y vdd
xbuf y a vdd 0 sg13g2_buf_1
xcw y 0 cparasitic c=5f
.ends
xb0 a_b0 b0 vdd bufload
xb1 a_b1 b1 vdd bufload
xb2 a_b2 b2 vdd bufload
xb3 a_b3 b3 vdd bufload
xb4 a_b4 b4 vdd bufload
xc0 a_c0 c0 vdd bufload
xc1 a_c1 c1 vdd bufload
xc2 a_c2 c2 vdd bufload
xc3 a_c3 c3 vdd bufload
xc4 a_c4 c4 vdd bufload
xc5 a_c5 c5 vdd bufload
xc6 a_c6 c6 vdd bufload
xc7 a_c7 c7 vdd bufload
xc8 a_c8 c8 vdd bufload
xc9 a_c9 c9 vdd bufload
xtr0 a_tr0 tr0 vdd bufload
xtr1 a_tr1 tr1 vdd bufload
xtr2 a_tr2 tr2 vdd bufload
xtr3 a_tr3 tr3 vdd bufload
xtr4 a_tr4 tr4 vdd bufload
xtr5 a_tr5 tr5 vdd bufload
xtr6 a_tr6 tr6 vdd bufload
xtr7 a_tr7 tr7 vdd bufload
xtr8 a_tr8 tr8 vdd bufload
xtr9 a_tr9 tr9 vdd bufload
xtr10 a_tr10 tr10 vdd bufload
xtr11 a_tr11 tr11 vdd bufload
xtr12 a_tr12 tr12 vdd bufload
xtr13 a_tr13 tr13 vdd bufload
xtr14 a_tr14 tr14 vdd bufload
xtr15 a_tr15 tr15 vdd bufload
xlock a_lock lock vdd bufload

.control
set num_threads=1
tran 20p 200n
* levels at 199 ns, 4 ns after the last edge; dac also at 40 ns (released, no sample used yet)
meas tran c0_v find v(c0) at=199n
meas tran c1_v find v(c1) at=199n
meas tran c2_v find v(c2) at=199n
meas tran c3_v find v(c3) at=199n
meas tran c4_v find v(c4) at=199n
meas tran c5_v find v(c5) at=199n
meas tran c6_v find v(c6) at=199n
meas tran c7_v find v(c7) at=199n
meas tran c8_v find v(c8) at=199n
meas tran c9_v find v(c9) at=199n
meas tran c9_40 find v(c9) at=40n
meas tran c8_40 find v(c8) at=40n
meas tran b0_v find v(b0) at=199n
meas tran b1_v find v(b1) at=199n
meas tran b2_v find v(b2) at=199n
meas tran b3_v find v(b3) at=199n
meas tran b4_v find v(b4) at=199n
meas tran tr0_v find v(tr0) at=199n
meas tran tr7_v find v(tr7) at=199n
meas tran tr15_v find v(tr15) at=199n
meas tran lock_v find v(lock) at=199n
meas tran vdd_v find v(vdd) at=199n
* latency from the ckr edge at 45 ns (the first used sample) to dac[9] falling at a buffer,
* both at 0.6 V (mid-rail at the typical corner)
meas tran t_dac9 trig v(ckr) val=0.6 rise=5 targ v(c9) val=0.6 fall=1

* a level counts as 0 below 20 % of vdd and as 1 above 80 %; between them the run fails
let lo = 0.2 * vdd_v
let hi = 0.8 * vdd_v
let lv = vector(21)
let lv[0] = c0_v
let lv[1] = c1_v
let lv[2] = c2_v
let lv[3] = c3_v
let lv[4] = c4_v
let lv[5] = c5_v
let lv[6] = c6_v
let lv[7] = c7_v
let lv[8] = c8_v
let lv[9] = c9_v
let lv[10] = b0_v
let lv[11] = b1_v
let lv[12] = b2_v
let lv[13] = b3_v
let lv[14] = b4_v
let lv[15] = tr0_v
let lv[16] = tr7_v
let lv[17] = tr15_v
let lv[18] = lock_v
let lv[19] = c9_40
let lv[20] = c8_40
let mid = 0
let i = 0
while i < 21
  if (lv[i] gt lo) & (lv[i] lt hi)
    let mid = mid + 1
  end
  let i = i + 1
end

let dac_end = 0
let i = 0
while i < 10
  if lv[i] gt vdd_v / 2
    let dac_end = dac_end + 2^i
  end
  let i = i + 1
end
let band_end = 0
let i = 0
while i < 5
  if lv[10 + i] gt vdd_v / 2
    let band_end = band_end + 2^i
  end
  let i = i + 1
end
let dac_40_msbs = 2 * (c9_40 gt vdd_v / 2) + (c8_40 gt vdd_v / 2)
let t_dac9_ps = t_dac9 * 1e12

echo "dac_end = $&dac_end"
echo "band_end = $&band_end"
echo "tr0_end_v = $&tr0_v"
echo "tr15_end_v = $&tr15_v"
echo "lock_end_v = $&lock_v"
echo "dac9_latency_ps = $&t_dac9_ps"
echo "levels_between_rails = $&mid"
if (dac_end ne 306) | (band_end ne 16) | (mid gt 0) | (lock_v gt lo) | (dac_40_msbs ne 2)
  echo "smoke failed: expected dac_end = 306, band_end = 16, LOCK 0, dac 512 at 40 ns, clean levels"
  quit 1
end
if (tr0_v lt hi) | (tr7_v lt hi) | (tr15_v lt hi)
  echo "smoke failed: tr is not all ones"
  quit 1
end
quit 0
.endc
.end
