* skaqpll: the top. The analog blocks, the logic through ngspice's d_cosim (Icarus), the
* bridges between them and the IP's supply decoupling. The logic drives band, dac and trim
* through kit buffers (sg13g2_buf_1), so the blocks see a real gate's edges and impedance.
* Ports: ref rstn, fcw0..fcw5 (FCW, 32..40, static; change it only while rstn is low), ip in qp
* qn (I and Q, CML on vcc), vcc vdd vss.
* The FCW pins set the counter's time-out and reach the logic, which samples them at reset
* release. The rest of the logic's static configuration (Kp, Ki, band, trim, DAC preset, f0) is
* built into logic_cosim.vvp in the run folder (iverilog -g2012 -s logic_cosim -P
* logic_cosim.NAME=...): ngspice's Icarus shim carries at most 32 bits a vector, so those pins
* are wrapper parameters here, sampled at reset release as the pins would be.
.subckt skaqpll ref rstn fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ip in qp qn vcc vdd vss
* bias: always enabled in this loop (en to vdd)
Xbias vdd ib_dac ib_div ib_ta vcc vdd vss bias
Xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dac itail vcc vdd vss dac
Xdco op on b0 b1 b2 b3 b4 itail vcc vdd vss dco
* ~30 um of wire from the dco to the divider's clock inputs, each side
Xwop op vss cparasitic c=5f
Xwon on vss cparasitic c=5f
Xdiv op on ip in qp qn ib_div vcc vss div
* CKC from I; Q's converter is the equal dummy load, its output loaded like CKC's
Xc2c_i ip in ckc vcc vdd vss c2c
Xc2c_q qp qn ckq vcc vdd vss c2c
Xwckq ckq vss cparasitic c=10f
Xcnt ckc ref cmp fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ckr ckt pre ovf r0 r1 r2 r3 r4 r5 t0 t1 t2 t3 t4 t5 msb rstn vdd vss counter
Xres ref ckr tin ped vdd vss residue
Xta tin ped ckr pre tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13 tr14 tr15 ib_ta cmp vdd vss ta
* ---- logic: inputs bridged at vdd/2, one input and one output vector (rtl/logic_cosim.sv);
* REF clocks the REF watchdog; the counter's free-running MSB (msb, CKC / 64) clocks the LOCK
* watchdog, which clears LOCK when CKR stops (the design review, DR6); the FCW pins, which also
* set the counter's time-out
Alog_in [ckr rstn r0 r1 r2 r3 r4 r5 t0 t1 t2 t3 t4 t5 ovf ref msb fcw0 fcw1 fcw2 fcw3 fcw4 fcw5]
+ [d_ckr d_rstn d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_ovf d_ref d_msb
+ d_fcw0 d_fcw1 d_fcw2 d_fcw3 d_fcw4 d_fcw5] logic_adc
Alogic [d_ckr d_rstn d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_ovf d_ref d_msb
+ d_fcw0 d_fcw1 d_fcw2 d_fcw3 d_fcw4 d_fcw5]
+ [d_b0 d_b1 d_b2 d_b3 d_b4 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_tr0 d_tr1 d_tr2 d_tr3 d_tr4 d_tr5 d_tr6 d_tr7 d_tr8 d_tr9 d_tr10 d_tr11 d_tr12 d_tr13 d_tr14 d_tr15 d_lock] logic_sim
Alog_out [d_b0 d_b1 d_b2 d_b3 d_b4 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_tr0 d_tr1 d_tr2 d_tr3 d_tr4 d_tr5 d_tr6 d_tr7 d_tr8 d_tr9 d_tr10 d_tr11 d_tr12 d_tr13 d_tr14 d_tr15]
+ [a_b0 a_b1 a_b2 a_b3 a_b4 a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_c6 a_c7 a_c8 a_c9 a_tr0 a_tr1 a_tr2 a_tr3 a_tr4 a_tr5 a_tr6 a_tr7 a_tr8 a_tr9 a_tr10 a_tr11 a_tr12 a_tr13 a_tr14 a_tr15] logic_dac
* kit buffers, sg13g2_buf_1 each: the smallest kit buffer; each drives one static or 100 MHz
* logic input of a block (a band switch's inverter, a DAC bit's switch pair or a trim unit's
* switch, a few fF), so its 30..60 ps edge is far inside a reference cycle
Xbuf_b0 b0 a_b0 vdd vss sg13g2_buf_1
Xbuf_b1 b1 a_b1 vdd vss sg13g2_buf_1
Xbuf_b2 b2 a_b2 vdd vss sg13g2_buf_1
Xbuf_b3 b3 a_b3 vdd vss sg13g2_buf_1
Xbuf_b4 b4 a_b4 vdd vss sg13g2_buf_1
Xbuf_c0 c0 a_c0 vdd vss sg13g2_buf_1
Xbuf_c1 c1 a_c1 vdd vss sg13g2_buf_1
Xbuf_c2 c2 a_c2 vdd vss sg13g2_buf_1
Xbuf_c3 c3 a_c3 vdd vss sg13g2_buf_1
Xbuf_c4 c4 a_c4 vdd vss sg13g2_buf_1
Xbuf_c5 c5 a_c5 vdd vss sg13g2_buf_1
Xbuf_c6 c6 a_c6 vdd vss sg13g2_buf_1
Xbuf_c7 c7 a_c7 vdd vss sg13g2_buf_1
Xbuf_c8 c8 a_c8 vdd vss sg13g2_buf_1
Xbuf_c9 c9 a_c9 vdd vss sg13g2_buf_1
Xbuf_tr0 tr0 a_tr0 vdd vss sg13g2_buf_1
Xbuf_tr1 tr1 a_tr1 vdd vss sg13g2_buf_1
Xbuf_tr2 tr2 a_tr2 vdd vss sg13g2_buf_1
Xbuf_tr3 tr3 a_tr3 vdd vss sg13g2_buf_1
Xbuf_tr4 tr4 a_tr4 vdd vss sg13g2_buf_1
Xbuf_tr5 tr5 a_tr5 vdd vss sg13g2_buf_1
Xbuf_tr6 tr6 a_tr6 vdd vss sg13g2_buf_1
Xbuf_tr7 tr7 a_tr7 vdd vss sg13g2_buf_1
Xbuf_tr8 tr8 a_tr8 vdd vss sg13g2_buf_1
Xbuf_tr9 tr9 a_tr9 vdd vss sg13g2_buf_1
Xbuf_tr10 tr10 a_tr10 vdd vss sg13g2_buf_1
Xbuf_tr11 tr11 a_tr11 vdd vss sg13g2_buf_1
Xbuf_tr12 tr12 a_tr12 vdd vss sg13g2_buf_1
Xbuf_tr13 tr13 a_tr13 vdd vss sg13g2_buf_1
Xbuf_tr14 tr14 a_tr14 vdd vss sg13g2_buf_1
Xbuf_tr15 tr15 a_tr15 vdd vss sg13g2_buf_1
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* d_cosim would add 1 ns to every output unless its delay is set
.model logic_sim d_cosim simulation="ivlng" sim_args=["logic_cosim.vvp"] delay=1p
* the bridges drive the kit buffers with 30 ps edges at vdd levels
.model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
* ---- decoupling: MIM (about 1.5 fF/um2); 1 nH of package with 300 pF rings near 290 MHz,
* so a second bank with rppd in series (about 2 ohm, near sqrt(L/C)) damps it
Xdcc vcc vss cap_cmim w=100u l=100u m=20
Xdccd vcc dcc_r cap_cmim w=100u l=100u m=20
Xdccr dcc_r vss vss rppd w=72u l=0.5u
Xdcd vdd vss cap_cmim w=100u l=100u m=14
Xdcdd vdd dcd_r cap_cmim w=100u l=100u m=14
Xdcdr dcd_r vss vss rppd w=60u l=0.5u
.ends
