* counter: the loop counter and the TDC's coarse part, all on the counter clock CKC (DCO/2).
* Built to the architecture's "Blocks" and "One reference cycle of the TDC", the port list's
* counter timing, and design-review findings DR1 (time-out, release), DR4 (Gray sample registers,
* two-stage CMP retimer), DR5 (output registers) and DR6 (counts to 3.0 GHz at fast).
* - a 6-bit synchronous binary count b5..b0 on CKC (true single-phase clock flops); b2..b5 toggle
*   on a registered carry e (high while b1 b0 = 11), so only e is timing-critical;
* - REF retimer: REF sampled on CKC gives CKR (one flop; the residue block replicates its
*   clock-to-Q); CKR is also the logic's clock;
* - CMP retimer: two CKC stages (q1, then the ckt flop), so CKT rises two CKC edges after CMP;
* - Gray-tracking sample registers: every CKC edge loads the Gray code of the count, g = b xor
*   (b >> 1), unless frozen; cnt_r freezes while CKR is high, cnt_t while ckt is high. Gray
*   words differ in one bit between counts, so a late freeze costs one count, never a split word;
* - timer: restarts at every CKR rise: loaded with L = 39 - F (F = floor(FCW/2) = fcw5..fcw1,
*   static) two CKC edges after CKR, it reaches 31 at CKR + (F - 6); that match, registered
*   (mto), forces CKT and captures ovf at CKR + (F - 4); the next edge, CKR + (F - 3), is the
*   release count (tor). A match left over from a cycle that the next CKR cut short (CKC under
*   (F - 4) x 100 MHz, band search only) forces CKT but never releases: pre then stays high;
* - pre (= ckt, buffered): rises at CKT (crossing or time-out), falls at the release count;
* - output registers (kit flops): cnt_t and ovf load at pre's fall, cnt_r at CKR's fall.
* Ports: ckc ref cmp fcw0..fcw5 (FCW 32..40, static; fcw0 sets only FCW's parity, which
* floor(FCW/2) does not use) ckr ckt pre ovf r0..r5 (cnt_r, Gray) t0..t5 (cnt_t, Gray) vdd vss
* One-cycle paths are a flop output, then one inverter or kit gate and up to three pass gates,
* aimed at 2.2 GHz at slow; kit standard cells (sg13g2_stdcell.spice, which the deck includes)
* serve as those single gates, on the upper bits' toggle values (three CKC periods), on the
* static FCW decode and as the output registers.
* Sizes: lv devices at L = 0.13 um; drive from the gm/ID table at V_GS = vdd (L = 0.13 um):
* ID/W = 376 uA/um (n), 170 uA/um (p), so P = 2 N gives equal edges; a gate's delay is
* C*vdd/2 over that current (about 20 ps for 10 fF on 0.84 um at typical).
* Junction areas: as = ad = W * 0.34 um, ps = pd = 2 (W + 0.34 um) (the kit cells' own rule).

* ---------------------------------------------------------------------------------------------
* counter_tspc: positive-edge true single-phase clock flop. Stage 1 (n1 = not d while ck is
* low), stage 2 (n2 precharged while ck is low, evaluates not n1), stage 3 (qb), static output
* inverter q. The plain 9-device flop's stage 3 pulls qb down through ck and n2; with d low, n2
* is still high when ck rises and qb dips (failure note: output glitch of the plain single-phase
* clock flop). Here stage 3 pulls down through ck and nn1 = not n1, which is settled before ck rises,
* so qb never dips; n1 is kept from falling while ck is high and n2 is low (a d rising late)
* by a series device gated by n2 in stage 1, so nn1 cannot turn on against the pull-up.
.subckt counter_tspc d ck q vdd vss
* stage 1: 1.5 um p pair (two in series: a 0.75 um device) charges n1 (about 5 fF) in 40 ps at
* slow, so the setup time stays under a quarter of a 2.2 GHz period; n pair 1.2 um
XM1 n0 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM2 n1 ck n0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3 n1 d w vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM15 w n2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* nn1 = not n1: it drives one 1.2 um gate in stage 3; 0.42/0.84 um, 20 ps at typical
XM12 nn1 n1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.52u pd=1.52u
XM13 nn1 n1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
* stage 2: 1.0 um n pair discharges n2 (about 4 fF) in 15 ps at typical
XM4 n2 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XM5 n2 n1 x vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 x ck vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stage 3: two 1.2 um n in series (a 0.6 um single device, 225 uA at typical) against a 1.5 um
* p pull-up: qb (about 6 fF) moves in 20 ps at typical, within half a 2.2 GHz period at slow
XM7 qb n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM8 qb ck z vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM14 z nn1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* output inverter: 1.0/2.0 um drives up to four pass gates and a 1/2 um inverter (about 12 fF)
* in 20 ps at typical
XM10 q qb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 q qb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends counter_tspc

* counter_mux: y = s ? a1 : a0, two transmission gates (s, sb complementary). Used for the
* XORs (select = one bit, data = the other bit and its complement), the freeze of the sample
* registers and the timer's next states. 0.8 um n with 1.2 um p: about 2 kohm, 10..15 ps into a
* flop's d (about 5 fF), two in series within 40 ps at slow; 2 um of gate on each select line
.subckt counter_mux y a0 a1 s sb vdd vss
XN0 y sb a0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
XP0 y s a0 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XN1 y s a1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
XP1 y sb a1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
.ends counter_mux

* counter_inv: inverter of width wn (n) and 2 wn (p), equal edges (gm/ID table ratio 2.2)
.subckt counter_inv a y vdd vss wn=1u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u}
+ pd={2*wn+0.68u}
XP y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u}
+ ps={4*wn+0.68u} pd={4*wn+0.68u}
.ends counter_inv

* ---------------------------------------------------------------------------------------------
.subckt counter ckc ref cmp fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ckr ckt pre ovf r0 r1 r2 r3 r4 r5 t0 t1
+ t2 t3 t4 t5 vdd vss

* ---- CKC clock tree. The input stage is one 1/2 um inverter (4 fF), the load the c2c block is
* built to drive; four inversions keep the flops on CKC's rise. The main tree's load is 33 flops
* x 7 fF of clock gate (3.7 um at 1.9 fF/um, from gm/fT of the gm/ID table) plus 60 fF of wire
* and its driver's drains, about 350 fF; stages 1, 3, 10, 32 um (fanout about 3 a stage) keep
* the clock at full swing and 40 ps edges up to 2.2 GHz at slow ----
XC1 ckc ck1 vdd vss counter_inv wn=1u
XC2 ck1 ck2 vdd vss counter_inv wn=3u
XC3 ck2 ck3 vdd vss counter_inv wn=10u
XC4 ck3 clk vdd vss counter_inv wn=32u
* retimer branch: its own two light stages, so the residue block can replicate the path from
* ckc to the retimer's clock exactly (same inverters, same loads)
XC3R ck2 ck3r vdd vss counter_inv wn=1u
XC4R ck3r clkr vdd vss counter_inv wn=1u
XCW1 clk vss cparasitic c=60f
XCW2 ck3 vss cparasitic c=5f
XCW3 ck2 vss cparasitic c=3f

* ---- REF retimer: REF through four 1/2 um inverters into the flop's d. They isolate the port
* and delay REF about as much as the clock branch delays CKC (XC1, XC2, XC3R, XC4R), so the
* retimer's decision point (the seam) sits near REF = CKC at the ports ----
XRB1 ref refb vdd vss counter_inv wn=1u
XRB2 refb refc vdd vss counter_inv wn=1u
XRB3 refc refd vdd vss counter_inv wn=1u
XRB4 refd refi vdd vss counter_inv wn=1u
XFR refi clkr ckrq vdd vss counter_tspc
* CKR buffers: ckrn (2/4 um) drives the port stage, the internal copy and the start gate (about
* 28 fF) in 20 ps; the port stage (4/8 um) drives the residue's gate, the TA and the logic's
* clock input (about 40 fF with wire) in 25 ps
XKB1 ckrq ckrn vdd vss counter_inv wn=2u
XKB3 ckrn ckr vdd vss counter_inv wn=4u
* internal CKR (ckri) and its complement (ckrni): freeze select of six pass-gate pairs, the
* ckr1 flop and the cnt_r output registers' clock (about 25 fF each), 2/4 um
XKB2 ckrn ckri vdd vss counter_inv wn=2u
XKB4 ckri ckrni vdd vss counter_inv wn=2u
XCW4 ckri vss cparasitic c=8f
XCW5 ckrni vss cparasitic c=8f
XCW6 ckr vss cparasitic c=10f
* ckr1 = CKR one CKC edge later; start = CKR and not ckr1 (one CKC period after CKR rises);
* ld = start one edge later, a flop output, loads the timer and clears done, so no gate in
* those paths hangs on the retimer's late output. Kit nor2_1: start drives two gates
XF1 ckri clk ckr1 vdd vss counter_tspc
XG1 start ckrn ckr1 vdd vss sg13g2_nor2_1
XS1 start clk ld vdd vss counter_tspc
XIS1 ld ldn vdd vss counter_inv wn=2u

* ---- count: b0 toggles, b1 = b1 xor b0, carry e = (b1 b0 = 10) registered, b2..b5 toggle
* on e with their own carries (slow paths: b2..b4 are steady for three CKC periods) ----
XB0 d0 clk b0 vdd vss counter_tspc
XB1 d1 clk b1 vdd vss counter_tspc
XB2 d2 clk b2 vdd vss counter_tspc
XB3 d3 clk b3 vdd vss counter_tspc
XB4 d4 clk b4 vdd vss counter_tspc
XB5 d5 clk b5 vdd vss counter_tspc
XE de clk e vdd vss counter_tspc
* complements of the count bits: 2/4 um, each drives up to four pass gates (about 10 fF) in
* 15 ps at typical, 40 ps at slow: they are data of the Gray pass-gate XOR, on the one-cycle path
* to the sample registers (failure note: cnt_r one count low at slow); the timer's and the
* carry's complements 1/2 um
XIB0 b0 b0n vdd vss counter_inv wn=2u
XIB1 b1 b1n vdd vss counter_inv wn=2u
XIB2 b2 b2n vdd vss counter_inv wn=2u
XIB3 b3 b3n vdd vss counter_inv wn=2u
XIB4 b4 b4n vdd vss counter_inv wn=2u
XIB5 b5 b5n vdd vss counter_inv wn=2u
XIE e en vdd vss counter_inv wn=1u
* next-state: d0 = not b0 (its own complement)
XD0 b0 d0 vdd vss counter_inv wn=0.5u
XD1 d1 b1 b1n b0 b0n vdd vss counter_mux
* e next = not b0 and b1 = (b0 ? 0 : b1), a pass-gate pair (no gate between flops)
XDE de b1 vss b0 b0n vdd vss counter_mux
XD2 d2 b2 b2n e en vdd vss counter_mux
* b3..b5: toggle values x3..x5 from kit gates (settle in three CKC periods), chosen by e
XX3 x3 b3 b2 vdd vss sg13g2_xor2_1
XP4 p4 b2 b3 vdd vss sg13g2_and2_1
XX4 x4 b4 p4 vdd vss sg13g2_xor2_1
XP5 p5 b2 b3 b4 vdd vss sg13g2_and3_1
XX5 x5 b5 p5 vdd vss sg13g2_xor2_1
XD3 d3 b3 x3 e en vdd vss counter_mux
XD4 d4 b4 x4 e en vdd vss counter_mux
XD5 d5 b5 x5 e en vdd vss counter_mux

* ---- Gray code of the count: g_i = b_i xor b_(i+1) (pass-gate XOR selected by b_(i+1)),
* g5 = b5 ----
XG0X g0 b0 b0n b1 b1n vdd vss counter_mux
XG1X g1 b1 b1n b2 b2n vdd vss counter_mux
XG2X g2 b2 b2n b3 b3n vdd vss counter_mux
XG3X g3 b3 b3n b4 b4n vdd vss counter_mux
XG4X g4 b4 b4n b5 b5n vdd vss counter_mux

* ---- Gray-tracking sample registers: load g while the freeze is low, hold while high ----
* cnt_r samples: frozen by CKR (internal copy ckri, ckrni: the port path to ckr stays unloaded,
* so the residue's replica matches it)
XSRM0 sd0 g0 sr0 ckri ckrni vdd vss counter_mux
XSRM1 sd1 g1 sr1 ckri ckrni vdd vss counter_mux
XSRM2 sd2 g2 sr2 ckri ckrni vdd vss counter_mux
XSRM3 sd3 g3 sr3 ckri ckrni vdd vss counter_mux
XSRM4 sd4 g4 sr4 ckri ckrni vdd vss counter_mux
XSRM5 sd5 b5 sr5 ckri ckrni vdd vss counter_mux
XSR0 sd0 clk sr0 vdd vss counter_tspc
XSR1 sd1 clk sr1 vdd vss counter_tspc
XSR2 sd2 clk sr2 vdd vss counter_tspc
XSR3 sd3 clk sr3 vdd vss counter_tspc
XSR4 sd4 clk sr4 vdd vss counter_tspc
XSR5 sd5 clk sr5 vdd vss counter_tspc
* cnt_t samples: frozen by ckt (internal copies ckti, cktn2)
XSTM0 td0 g0 st0 ckti cktn2 vdd vss counter_mux
XSTM1 td1 g1 st1 ckti cktn2 vdd vss counter_mux
XSTM2 td2 g2 st2 ckti cktn2 vdd vss counter_mux
XSTM3 td3 g3 st3 ckti cktn2 vdd vss counter_mux
XSTM4 td4 g4 st4 ckti cktn2 vdd vss counter_mux
XSTM5 td5 b5 st5 ckti cktn2 vdd vss counter_mux
XST0 td0 clk st0 vdd vss counter_tspc
XST1 td1 clk st1 vdd vss counter_tspc
XST2 td2 clk st2 vdd vss counter_tspc
XST3 td3 clk st3 vdd vss counter_tspc
XST4 td4 clk st4 vdd vss counter_tspc
XST5 td5 clk st5 vdd vss counter_tspc
XCW7 g0 vss cparasitic c=2f
XCW8 g1 vss cparasitic c=2f
XCW9 g2 vss cparasitic c=2f
XCW10 g3 vss cparasitic c=2f
XCW11 g4 vss cparasitic c=2f

* ---- timer: tm4..tm0 loaded with L = 39 - F (mod 32) at the edge after ld (CKR + 2), then
* counts; carry et registered like e. It reaches 31 at CKR + (F - 6), so the match is
* et and tm4 tm3 tm2 = 111, whose upper part has settled three CKC periods before: the
* registered match mto forces CKT at CKR + (F - 4), tor releases at CKR + (F - 3). Every
* next state is chosen by pass gates (one flop output, at most two pass gates, then a flop) ----
XT0 u0 clk m0 vdd vss counter_tspc
XT1 u1 clk m1 vdd vss counter_tspc
XT2 u2 clk m2 vdd vss counter_tspc
XT3 u3 clk m3 vdd vss counter_tspc
XT4 u4 clk m4 vdd vss counter_tspc
XET uet clk et vdd vss counter_tspc
XIM0 m0 m0n vdd vss counter_inv wn=1u
XIM1 m1 m1n vdd vss counter_inv wn=1u
XIM2 m2 m2n vdd vss counter_inv wn=1u
XIM3 m3 m3n vdd vss counter_inv wn=1u
XIM4 m4 m4n vdd vss counter_inv wn=1u
XIET et etn vdd vss counter_inv wn=1u
* load value L = 39 - F = (not F) + 8: L2..L0 = not F2..F0, L3 = F3, L4 = F4 xor F3; the et
* load value is L1 and L0. Static (FCW is), so kit gates of any speed
XIF1 fcw1 l0 vdd vss counter_inv wn=0.5u
XIF2 fcw2 l1 vdd vss counter_inv wn=0.5u
XIF3 fcw3 l2 vdd vss counter_inv wn=0.5u
XLF4 l4 fcw5 fcw4 vdd vss sg13g2_xor2_1
XLFE le fcw2 fcw1 vdd vss sg13g2_nor2_1
* next states (y_i), then the load (u_i = ld ? L_i : y_i)
XU0 u0 m0n l0 ld ldn vdd vss counter_mux
XY1 y1 m1 m1n m0 m0n vdd vss counter_mux
XU1 u1 y1 l1 ld ldn vdd vss counter_mux
XY2 y2 m2 m2n et etn vdd vss counter_mux
XU2 u2 y2 l2 ld ldn vdd vss counter_mux
* xt3, xt4: toggle values of the upper bits, kit gates (they settle in three CKC periods)
XXT3 xt3 m3 m2 vdd vss sg13g2_xor2_1
XY3 y3 m3 xt3 et etn vdd vss counter_mux
XU3 u3 y3 fcw4 ld ldn vdd vss counter_mux
XQ4 qt4 m2 m3 vdd vss sg13g2_and2_1
XXT4 xt4 m4 qt4 vdd vss sg13g2_xor2_1
XY4 y4 m4 xt4 et etn vdd vss counter_mux
XU4 u4 y4 l4 ld ldn vdd vss counter_mux
* et next = m1 and not m0 (the next state ends in 11) = (m0 ? 0 : m1)
XZE ze m1 vss m0 m0n vdd vss counter_mux
XUE uet ze le ld ldn vdd vss counter_mux
* match: tm = 31 = et and (tm4 tm3 tm2 = 111); the upper part from kit gates (slow path)
XKH khn m2 m3 m4 vdd vss sg13g2_nand3_1
XKHI khn kh vdd vss counter_inv wn=0.5u
XKM dmto vss et kh khn vdd vss counter_mux
XMT dmto clk mto vdd vss counter_tspc
XIMT mto mton vdd vss counter_inv wn=1u
* to_r = mto one edge later, unless CKR has just restarted the timer (start): a time-out left
* over from a cycle that the next CKR cut short (CKC slower than (F - 4) x 100 MHz, band search)
* never releases the precharge
XDTR dtor mton start vdd vss sg13g2_nor2_1
XTR dtor clk tor vdd vss counter_tspc

* ---- CMP retimer and CKT ----
XQ1 cmp clk q1 vdd vss counter_tspc
XIQ1 q1 q1n vdd vss counter_inv wn=1u
* ckt next = mto or ((ckq or q1) and not tor and not done): set by the crossing (q1, so CKT
* comes two CKC edges after CMP) or by the time-out (mto; tor and done are low then), held,
* cleared at the release count (tor). Pass gates: ckp0 = ckq ? P : 0, ckp1 = q1 ? P : ckp0,
* dckt = mto ? 1 : ckp1, P = not (tor or done) (kit nor2)
XCP nrel tor done vdd vss sg13g2_nor2_1
XICK ckq ckqn vdd vss counter_inv wn=1u
XCM0 ckp0 vss nrel ckq ckqn vdd vss counter_mux
XCM1 ckp1 ckp0 nrel q1 q1n vdd vss counter_mux
XCM2 dckt ckp1 vdd mto mton vdd vss counter_mux
XCK dckt clk ckq vdd vss counter_tspc
* done: set at the release count, cleared by ld, so the crossing sets CKT once a cycle:
* ddone = tor ? not ld : (done ? not ld : 0), pass gates
XITR tor torn vdd vss counter_inv wn=1u
XIDN done donen vdd vss counter_inv wn=1u
XDM0 dnp vss ldn done donen vdd vss counter_mux
XDM1 ddone dnp ldn tor torn vdd vss counter_mux
XDN ddone clk done vdd vss counter_tspc
* ovf_int: at the time-out edge (mto high) load "no CKT yet" (not ckq and not q1); hold
* otherwise, so it is steady when pre's fall loads it into the ovf output register
XOV1 ovn ckq q1 vdd vss sg13g2_nor2_1
XOVM dov ovi ovn mto mton vdd vss counter_mux
XOV dov clk ovi vdd vss counter_tspc

* ---- CKT flop ckq and its buffers: cktn (1/2 um) drives only the port stages and ckti, so pre
* follows ckq by two stages; ckti and cktn2 (2/4 um) drive the six freeze pass-gate pairs and
* the output registers' clock (7 kit flops, about 25 fF each line) ----
XTB1 ckq cktn vdd vss counter_inv wn=1u
XTB2 cktn ckti vdd vss counter_inv wn=2u
XTB6 ckti cktn2 vdd vss counter_inv wn=2u
XCW12 cktn2 vss cparasitic c=8f
XCW13 ckti vss cparasitic c=8f
* port stages from cktn (one inversion: pre and ckt in ckq's sense): pre drives the TA's
* precharge inverter (kit inv_4, 10 fF) and wire, taken as 20 fF: 2/4 um, 15 ps; ckt is an
* observation port: 1/2 um
XTB3 cktn pre vdd vss counter_inv wn=2u
XTB5 cktn ckt vdd vss counter_inv wn=1u
XCW14 pre vss cparasitic c=10f

* ---- output registers (kit flops, clocked once a reference period) ----
* cnt_r loads at CKR's fall: clock = not CKR (ckrni); cnt_t and ovf at pre's fall: clock =
* cktn2 (rises when ckq, hence pre, falls). Reset held off.
XOR0 r0 ckrni sr0 vdd vdd vss sg13g2_dfrbpq_1
XOR1 r1 ckrni sr1 vdd vdd vss sg13g2_dfrbpq_1
XOR2 r2 ckrni sr2 vdd vdd vss sg13g2_dfrbpq_1
XOR3 r3 ckrni sr3 vdd vdd vss sg13g2_dfrbpq_1
XOR4 r4 ckrni sr4 vdd vdd vss sg13g2_dfrbpq_1
XOR5 r5 ckrni sr5 vdd vdd vss sg13g2_dfrbpq_1
XOT0 t0 cktn2 st0 vdd vdd vss sg13g2_dfrbpq_1
XOT1 t1 cktn2 st1 vdd vdd vss sg13g2_dfrbpq_1
XOT2 t2 cktn2 st2 vdd vdd vss sg13g2_dfrbpq_1
XOT3 t3 cktn2 st3 vdd vdd vss sg13g2_dfrbpq_1
XOT4 t4 cktn2 st4 vdd vdd vss sg13g2_dfrbpq_1
XOT5 t5 cktn2 st5 vdd vdd vss sg13g2_dfrbpq_1
XOO ovf cktn2 ovi vdd vdd vss sg13g2_dfrbpq_1
.ends counter
