* counter: the loop counter and the TDC's coarse part, all on the counter clock CKC (DCO/2).
* - count: a 6-bit Gray counter g5..g0 whose every bit is a flop output, so the sample latches
*   see one clean bit change a count, and whose every state is on the count cycle or joins it
*   within three counts (the design review, R1). All seven count flops are on one count clock,
*   clkd (clk six inversions later, so no count moves near a sample freeze); no flop is
*   clocked by another flop (R2). Low part: the Johnson pair g0, b1 (g0 next = not b1,
*   b1 next = g0) walks the 2-bit Gray sequence from any of its four states; b1 is the count's
*   binary bit 1. Upper part g2..g5: a 4-bit Gray counter that steps at the edge leaving
*   (g0 b1) = (0 1), i.e. when the low part wraps, with its own parity p = g2^g3^g4^g5 (its
*   binary LSB b2). g1 = b1 xor b2 is not kept as free state: g1 next = g0 ? not p : g1, which
*   is g1's own next value on the count cycle and forces it onto the cycle at the first edge
*   with g0 = 1 (at most three counts). The toggle values and p come from bits steady for at
*   least two periods (p changes at the upper step, is read at the edge two later);
* - clear: rstn low (asynchronous) holds every count flop's output at 0 (count 0, on the cycle);
* - REF retimer: REF sampled on CKC gives CKR (one flop; the residue block replicates its
*   clock-to-Q); CKR is also the logic's clock;
* - CMP retimer: CMP taken on CKC's falling edge (q1, on clkb), then on the next rising edge
*   (the ckt flop), so CKT rises 0.5..1.5 CKC periods after CMP plus a fixed delay (t_retime
*   1.5 Tc in the architecture's budget, where two rising edges gave 2 Tc); q1 has from its
*   clkb edge to the next clk edge to resolve, half a period and the clock tree's skew (at
*   least half a period of each corner's fastest clock); the crossing is q1's rise (q1 and
*   not q2, q2 = q1 taken on clk), so a cmp still high after the release does not set CKT
*   again (failure note: CKT set again after the release at 3.0 GHz); CKT is still set on a clk
*   edge, so cnt_t freezes as before, one count of the CKT edge's predecessor;
* - Gray-tracking sample latches: cnt_r's transparent while CKR and its copy one edge later
*   (ckr1) are low, cnt_t's while ckt is low. They freeze two gates after CKR (CKT) rises, so
*   they hold the count of the edge before the CKR (CKT) edge, as a flop on that edge would; the
*   count moves on clkd, at least 0.23 of a period from CKR's rise at each corner's fastest
*   clock (counter bench); a late freeze costs one count, never a split word;
* - timer: a 5-bit linear feedback shift register (x^5 + x^2 + 1, period 31), loaded at the
*   second edge after CKR (ld = start one edge later, start = CKR and not ckr1) with the state
*   that reaches the 4-zero window (unique in a period) F - 8 edges later, i.e. F - 6 edges
*   after CKR (F = floor(FCW/2) = fcw5..fcw1, static); that match,
*   registered (mto), forces CKT and captures ovf at CKR + (F - 4) (a crossing taken by the
*   falling edge before is no overflow); tor, mto one edge later,
*   releases at CKR + (F - 3). Period 31 > 30 counts (3.0 GHz), so it fires once a cycle. A
*   match left over from a cycle that the next CKR cut short (band search) forces CKT but never
*   releases (tor gated by start): pre then stays high;
* - pre (= ckt, buffered): rises at CKT (crossing or time-out), falls at the release count;
* - output latches (static): cnt_r loads while CKR is low and ckr1 high (from CKR's fall for one
*   CKC period), cnt_t and ovf from pre's fall for half a period (rl: tor sampled on clkb,
*   CKC's falling edge).
* - msb: the count's most significant bit g5 (Gray g5 = binary b5: it toggles every 32 CKC
*   cycles, period 64), buffered out as the clock of the logic's LOCK watchdog (the
*   architecture, "Logic"; the design review, DR6).
* Ports: ckc ref cmp fcw0..fcw5 (FCW 32..40, static; fcw0 sets only FCW's parity, which
* floor(FCW/2) does not use) ckr ckt pre ovf r0..r5 (cnt_r, Gray) t0..t5 (cnt_t, Gray)
* msb (free-running count MSB, CKC / 64) rstn (active low, asynchronous clear of the count)
* vdd vss
* One-cycle paths are a flop output, then one inverter and up to two pass gates (or one kit
* nor4 into the match flop); kit standard cells (sg13g2_stdcell.spice, which the deck includes)
* serve on the static FCW decode and on signals steady for a period or more.
* Sizes: lv devices at L = 0.13 um; drive from the gm/ID table at V_GS = vdd (L = 0.13 um):
* ID/W = 376 uA/um (n), 170 uA/um (p), so P = 2 N gives equal edges; a gate's delay is
* C*vdd/2 over that current (about 20 ps for 10 fF on 0.84 um at typical); gate capacitance
* 1.9 fF/um (gm and fT of the same table).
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
* registers and the timer's compare. 0.5 um n with 0.84 um p: about 3 kohm, 10 ps into a flop's
* d (2 fF), and 1.3 um of gate on each select line
.subckt counter_mux y a0 a1 s sb vdd vss
XN0 y sb a0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP0 y s a0 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XN1 y s a1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1 y sb a1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
.ends counter_mux

* counter_inv: inverter of width wn (n) and 2 wn (p), equal edges (gm/ID table ratio 2.2)
.subckt counter_inv a y vdd vss wn=1u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u}
+ pd={2*wn+0.68u}
XP y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u}
+ ps={4*wn+0.68u} pd={4*wn+0.68u}
.ends counter_inv

* counter_tspcp: the plain true single-phase clock flop (stages 1-3 of counter_tspc without the
* glitch block, and its output inverter). With d low its q pulses high for a stage delay after
* ck rises (failure note: output glitch of the plain single-phase clock flop); used only where
* every reader is a flop on the same clock, which has sampled before the pulse comes. Same
* widths as counter_tspc.
.subckt counter_tspcp d ck q vdd vss
XM1 n0 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM2 n1 ck n0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3 n1 d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM4 n2 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XM5 n2 n1 x vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 x ck vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 qb n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM8 qb ck z vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM9 z n2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* output inverter: drives up to three pass gates, two latch inputs and an inverter (about 10 fF)
XM10 q qb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 q qb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends counter_tspcp

* counter_lat: latch (sample and output registers), y = not d while en (enb = not en) is high,
* held by a weak keeper while low. Pass gate 0.5/0.84 um (3 kohm, 10 ps into 3 fF); inverter
* 0.5/1 um drives the next latch's input or the port (the logic's input and 3 fF) in 10 ps;
* keeper 0.15 um at L = 0.5 um (about 15 uA, a tenth of the pass gate's drive), so the input
* overwrites it in one stage delay. Static: cnt_t's sample stays frozen while pre is held high
* (band search), and a bit caught mid-change regenerates
.subckt counter_lat d y en enb vdd vss
XN0 x en d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP0 x enb d vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XN1 y x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1 y x vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 x y vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XP2 x y vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends counter_lat

* counter_tspcr: counter_tspc with an asynchronous clear (rstn low: q = 0) and an output
* inverter of width wo (n; p = 2 wo) for its load. Clear: a p device pulls qb up while rstn is
* low, and a series n device gated by rstn cuts stage 3's pull-down, so nothing fights it
* whatever the clock does. The series device is 3 um (always on in operation, at the stack's
* foot), so the three-high pull-down keeps about 0.5 um of effective width against the 0.6 um
* of two 1.2 um devices; the pull-up 0.3 um, the least load on qb: every count flop is low
* 0.6 ns after rstn falls at typical (counter bench), far inside any clear
.subckt counter_tspcr d ck q rstn vdd vss wo=1u
XM1 n0 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM2 n1 ck n0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3 n1 d w vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM15 w n2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM12 nn1 n1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.52u pd=1.52u
XM13 nn1 n1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XM4 n2 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XM5 n2 n1 x vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 x ck vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 qb n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM8 qb ck z vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM14 z nn1 y vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM16 y rstn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM17 qb rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XM10 q qb vss vss sg13_lv_nmos w={wo} l=0.13u ng=1 as={wo*0.34u} ad={wo*0.34u} ps={2*wo+0.68u}
+ pd={2*wo+0.68u}
XM11 q qb vdd vdd sg13_lv_pmos w={2*wo} l=0.13u ng=1 as={2*wo*0.34u} ad={2*wo*0.34u}
+ ps={4*wo+0.68u} pd={4*wo+0.68u}
.ends counter_tspcr

* counter_tspcpr: counter_tspcp with the same clear (series 3 um n at the foot of stage 3, 0.3 um
* p pull-up on qb). Only where every reader is a flop on the same clock (b1)
.subckt counter_tspcpr d ck q rstn vdd vss
XM1 n0 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM2 n1 ck n0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3 n1 d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM4 n2 ck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XM5 n2 n1 x vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 x ck vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 qb n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM8 qb ck z vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM9 z n2 y vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XM16 y rstn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM17 qb rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* output inverter 1.5/3 um: b1 drives b1n (1.5/3 um) and four pass-gate selects, about 19 fF
XM10 q qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM11 q qb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends counter_tspcpr

* ---------------------------------------------------------------------------------------------
.subckt counter ckc ref cmp fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ckr ckt pre ovf r0 r1 r2 r3 r4 r5 t0 t1
+ t2 t3 t4 t5 msb rstn vdd vss

* ---- CKC clock tree. Input stage and second stage as before (1, 3 um), so ck2 carries the
* same gate (11 um of inverters) and 3 fF that the residue block's replica copies. ck2 feeds the
* logic tree (6 um, then 12 um: 11 flops x 8 fF plus 40 fF of wire, about 130 fF, fanout 3),
* clkb (4 um, one inversion: rises at CKC's fall; it clocks two flops, rl and the CMP retimer's
* first stage q1, 17 fF of gate and 3 fF of wire, and makes up ck2's load) and the retimer branch ----
XC1 ckc ck1 vdd vss counter_inv wn=1u
XC2 ck1 ck2 vdd vss counter_inv wn=3u
XC3 ck2 ck3 vdd vss counter_inv wn=6u
XC4 ck3 clk vdd vss counter_inv wn=12u
XC3B ck2 clkb vdd vss counter_inv wn=4u
* retimer branch: its own two light stages, so the residue block can replicate the path from
* ckc to the retimer's clock exactly (same inverters, same loads)
XC3R ck2 ck3r vdd vss counter_inv wn=1u
XC4R ck3r clkr vdd vss counter_inv wn=1u
XCW1 clk vss cparasitic c=40f
XCW2 ck3 vss cparasitic c=5f
XCW3 ck2 vss cparasitic c=3f
XCW16 clkb vss cparasitic c=3f
* count clock clkd: clk six inversions later (0.5, 0.5, 0.5, 1, 2, 6 um; 240 ps at typical,
* 340 ps at slow, counter bench). With the count flops' clock-to-Q (95..145 ps at typical,
* 130..200 ps at slow) the count then moves 0.23..0.32 of a period before CKR's rise and
* 0.57..0.81 after at slow, 2.2 GHz; 0.46..0.52 and 0.39..0.47 at fast, 3.0 GHz; 0.57 and
* 0.36..0.43 at typical, 2.0 GHz: clear of the cnt_r freeze at CKR's rise. Four inversions were
* too few at slow, where the count moved into the cnt_r freeze (failure note: cnt_r one count
* low at the slow corner, 2.2 GHz).
* The last stages drive seven count flops (4.5 um of clock gate each, 60 fF) and 15 fF of wire,
* fanout about 3 a stage. Low while CKC is low, like clk, so the operating point finds every
* flop in its precharge phase (failure note: no operating point with the count on CKC's falling
* edge)
XD1 clk cd1 vdd vss counter_inv wn=0.5u
XD2 cd1 cd2 vdd vss counter_inv wn=0.5u
XD3 cd2 cd3 vdd vss counter_inv wn=0.5u
XD4 cd3 cd4 vdd vss counter_inv wn=1u
XD5 cd4 cd5 vdd vss counter_inv wn=2u
XD6 cd5 clkd vdd vss counter_inv wn=6u
XCW18 clkd vss cparasitic c=15f

* ---- REF retimer: REF through four 1/2 um inverters into the flop's d. They isolate the port
* and delay REF about as much as the clock branch delays CKC (XC1, XC2, XC3R, XC4R), so the
* retimer's decision point (the seam) sits near REF = CKC at the ports ----
XRB1 ref refb vdd vss counter_inv wn=1u
XRB2 refb refc vdd vss counter_inv wn=1u
XRB3 refc refd vdd vss counter_inv wn=1u
XRB4 refd refi vdd vss counter_inv wn=1u
XFR refi clkr ckrq vdd vss counter_tspc
* CKR buffers: ckrn (2/4 um) drives the port stage and three gates (about 25 fF) in 20 ps; the
* port stage (4/8 um) drives the residue's gate, the TA and the logic's clock input (about
* 40 fF with wire) in 25 ps
XKB1 ckrq ckrn vdd vss counter_inv wn=2u
XKB3 ckrn ckr vdd vss counter_inv wn=4u
XCW6 ckr vss cparasitic c=10f
XCW4 ckrn vss cparasitic c=5f
* ckr1n = not CKR one CKC edge later (glitch-free flop: it times the cnt_r latches); ckr1 (1/2 um:
* two gates and an inverter) and ckr1nd, ckr1n two inversions later (0.5/1 um: one gate)
XF1 ckrn clk ckr1n vdd vss counter_tspc
XIK1 ckr1n ckr1 vdd vss counter_inv wn=1u
XIK2 ckr1 ckr1nd vdd vss counter_inv wn=0.5u
* start = CKR and not ckr1 (one CKC period from CKR's rise): registered as ld, which loads the
* timer at the second edge after CKR, and blocks a left-over release. Kit nor2_1 with ckrn on
* its B pin (the p device next to the output, so the series node is charged before ckrn falls);
* it drives two gates (ld's flop and the release gate, about 9 fF). Loading at the first edge
* missed it at slow, 2.2 GHz: start and its complement reached the timer's selects 450 ps
* after the clk edge, against a 455 ps period (failure note: timer loaded one edge late at slow,
* 2.2 GHz); ld is a flop output, a whole period ahead of its edge
XSG1 start ckr1 ckrn vdd vss sg13g2_nor2_1
* cnt_r latch timing (kit nand2_1, inverters 1/2 um: each line drives six pass gates, 8 fF):
* sample latches transparent while CKR and ckr1 are low (wl), frozen two gates after CKR rises;
* output latches transparent while CKR is low and ckr1 high (wo: from CKR's fall for one CKC
* period). The sample latches open on ckr1nd, two inversions after the output latches close on
* ckr1, so the output latches are shut before the new word reaches them
XWL1 wln ckrn ckr1nd vdd vss sg13g2_nand2_1
XWL2 wln wl vdd vss counter_inv wn=1u
XWO1 won ckrn ckr1 vdd vss sg13g2_nand2_1
XWO2 won wo vdd vss counter_inv wn=1u

* ---- clear: rstn through two inverters (0.5/1 um, then 2/4 um: eight clear gates of 3.3 um,
* about 50 fF, in 50 ps at typical; the clear is static) ----
XRS1 rstn rstb vdd vss counter_inv wn=0.5u
XRS2 rstb rsti vdd vss counter_inv wn=2u

* ---- count on clkd ----
* Johnson pair: b1 next = g0, g0 next = not b1. g0 is read by the sample latches, so it is a
* glitch-free flop; its output inverter is 2/4 um: g0 drives b1's d, g0n, five selects and two
* latches (about 32 fF) in 25 ps at typical. b1 is read only by flops on clkd (plain flop)
XB1 g0 clkd b1 rsti vdd vss counter_tspcpr
XG0 b1n clkd g0 rsti vdd vss counter_tspcr wo=2u
* b1n, g0n (1.5/3 um): each drives four or five pass-gate selects and a flop's d (about 17 fF)
* in 20 ps at typical: the one-cycle paths of the count are a flop, this inverter, one pass gate
XIB1 b1 b1n vdd vss counter_inv wn=1.5u
XIG0 g0 g0n vdd vss counter_inv wn=1.5u
* g1 next = g0 ? not p : g1
XG1 dg1 clkd g1 rsti vdd vss counter_tspcr
XM1 dg1 g1 pn g0 g0n vdd vss counter_mux
* upper bits g2..g5 (glitch-free flops: the sample latches read them); each holds unless
* (g0 b1) = (0 1): d = g0 ? g : y, y = b1 ? x : g, x the bit's Gray step value. y is formed on
* the complements and inverted (1/2 um), so the last pass gate, which g0's fall switches about
* 0.45 of a period before the next edge at slow, is driven by an inverter and not by a chain of
* pass gates (failure note: the count's enable too slow at slow, 2.2 GHz)
XG2 d2 clkd g2 rsti vdd vss counter_tspcr
XG3 d3 clkd g3 rsti vdd vss counter_tspcr
XG4 d4 clkd g4 rsti vdd vss counter_tspcr
XG5 d5 clkd g5 rsti vdd vss counter_tspcr
XE2 y2n g2n x2n b1 b1n vdd vss counter_mux
XE3 y3n g3n x3n b1 b1n vdd vss counter_mux
XE4 y4n g4n x4n b1 b1n vdd vss counter_mux
XE5 y5n g5n x5n b1 b1n vdd vss counter_mux
XIY2 y2n y2 vdd vss counter_inv wn=1u
XIY3 y3n y3 vdd vss counter_inv wn=1u
XIY4 y4n y4 vdd vss counter_inv wn=1u
XIY5 y5n y5 vdd vss counter_inv wn=1u
XH2 d2 y2 g2 g0 g0n vdd vss counter_mux
XH3 d3 y3 g3 g0 g0n vdd vss counter_mux
XH4 d4 y4 g4 g0 g0n vdd vss counter_mux
XH5 d5 y5 g5 g0 g0n vdd vss counter_mux
* complements of the upper bits (steady for four periods): g2n, g3n 1/2 um (up to four pass
* gates and a kit gate input, about 8 fF), g4n, g5n 0.5/1 um (two pass gates)
XIG2 g2 g2n vdd vss counter_inv wn=1u
XIG3 g3 g3n vdd vss counter_inv wn=1u
XIG4 g4 g4n vdd vss counter_inv wn=0.5u
XIG5 g5 g5n vdd vss counter_inv wn=0.5u
* msb port: g5 through an inverter pair. First stage 0.3/0.6 um: 0.9 um of gate (1.7 fF) on g5,
* against the 10..15 fF that g5 drives already (five pass gates, g5n's inverter, 2 fF of wire),
* so the count's timing does not move; it drives the second stage (6 fF) in about 35 ps at
* typical. Second stage 1/2 um: the logic's input (a kit buffer or flop pin, about 3 fF) and the
* 20 fF of wire to it (XCW20) in about 40 ps at typical. msb follows g5 by 150 ps at typical,
* 105..115 ps at fast and 220..240 ps at slow (counter bench, g5's mid-swing to msb's); the
* watchdog reads only the rising edges, 64 CKC periods apart, so it needs no more speed
XMB1 g5 msbn vdd vss counter_inv wn=0.3u
XMB2 msbn msb vdd vss counter_inv wn=1u
XCW20 msb vss cparasitic c=20f
* parity p = (g2 ^ g3) ^ (g4 ^ g5): pass-gate XORs, complements 0.5/1 um; pn 1/2 um (three
* selects and g1's data). Read two or more periods after it changes
XP1 x23 g3 g3n g2 g2n vdd vss counter_mux
XP2 x45 g5 g5n g4 g4n vdd vss counter_mux
XIP1 x23 x23n vdd vss counter_inv wn=0.5u
XIP2 x45 x45n vdd vss counter_inv wn=0.5u
XP3 p x45 x45n x23 x23n vdd vss counter_mux
XIP3 p pn vdd vss counter_inv wn=1u
* Gray step of g5..g2: g2 toggles if p = 0; else the bit left of the lowest one of g2, g3, g4,
* and g5 toggles when g2 = g3 = 0 (g4 = 1, or the wrap 1000 -> 0000). Formed as complements:
* x2n = p ? not g2 : g2; x3n = p ? (g2 ? g3 : not g3) : not g3
XS2 x2n g2 g2n p pn vdd vss counter_mux
XA3 a3n g3n g3 g2 g2n vdd vss counter_mux
XS3 x3n g3n a3n p pn vdd vss counter_mux
* z = not (p and not g2) (kit nand2_1, and a 0.5/1 um inverter: selects of two pass gates each)
XZ1 z p g2n vdd vss sg13g2_nand2_1
XZ2 z nz vdd vss counter_inv wn=0.5u
* x4n = z ? not g4 : (g3 ? g4 : not g4); x5n = z ? not g5 : (g3 ? not g5 : g5)
XA4 a4n g4n g4 g3 g3n vdd vss counter_mux
XS4 x4n a4n g4n z nz vdd vss counter_mux
XA5 a5n g5 g5n g3 g3n vdd vss counter_mux
XS5 x5n a5n g5n z nz vdd vss counter_mux
XCW7 g0 vss cparasitic c=3f
XCW8 g1 vss cparasitic c=2f
XCW9 g2 vss cparasitic c=2f
XCW10 g3 vss cparasitic c=2f
XCW11 g4 vss cparasitic c=2f
XCW17 g5 vss cparasitic c=2f
XCW5 b1n vss cparasitic c=3f
XCW19 g0n vss cparasitic c=3f

* ---- cnt_r: sample latches (sr = not g) and output latches (r = g) ----
XLR0 g0 sr0 wl wln vdd vss counter_lat
XLR1 g1 sr1 wl wln vdd vss counter_lat
XLR2 g2 sr2 wl wln vdd vss counter_lat
XLR3 g3 sr3 wl wln vdd vss counter_lat
XLR4 g4 sr4 wl wln vdd vss counter_lat
XLR5 g5 sr5 wl wln vdd vss counter_lat
XOR0 sr0 r0 wo won vdd vss counter_lat
XOR1 sr1 r1 wo won vdd vss counter_lat
XOR2 sr2 r2 wo won vdd vss counter_lat
XOR3 sr3 r3 wo won vdd vss counter_lat
XOR4 sr4 r4 wo won vdd vss counter_lat
XOR5 sr5 r5 wo won vdd vss counter_lat
* ---- cnt_t: sample latches transparent while ckq and rld are low; output latches (and ovf)
* transparent while ckq is low and rl high: from pre's fall to the next clkb edge ----
XLT0 g0 st0 wlt wltn vdd vss counter_lat
XLT1 g1 st1 wlt wltn vdd vss counter_lat
XLT2 g2 st2 wlt wltn vdd vss counter_lat
XLT3 g3 st3 wlt wltn vdd vss counter_lat
XLT4 g4 st4 wlt wltn vdd vss counter_lat
XLT5 g5 st5 wlt wltn vdd vss counter_lat
XOT0 st0 t0 wot wotn vdd vss counter_lat
XOT1 st1 t1 wot wotn vdd vss counter_lat
XOT2 st2 t2 wot wotn vdd vss counter_lat
XOT3 st3 t3 wot wotn vdd vss counter_lat
XOT4 st4 t4 wot wotn vdd vss counter_lat
XOT5 st5 t5 wot wotn vdd vss counter_lat
XOO ovb ovf wot wotn vdd vss counter_lat
* rl = tor sampled on clkb: high from half a period before the release to half a period after
* (glitch-free: it times the latches); rln, rld one and two inversions later (0.5/1 um)
XRL tor clkb rl vdd vss counter_tspc
XIRL1 rl rln vdd vss counter_inv wn=0.5u
XIRL2 rln rld vdd vss counter_inv wn=0.5u
* wlt = not (ckq or rld), wot = not (ckq or rln), kit nor2_1; complements 1/2 um (seven pass
* gates, 9 fF). The sample latches open on rld, two inversions after the output latches shut
XWT1 wlt ckq rld vdd vss sg13g2_nor2_1
XWT2 wlt wltn vdd vss counter_inv wn=1u
XWT3 wot ckq rln vdd vss sg13g2_nor2_1
XWT4 wot wotn vdd vss counter_inv wn=1u

* ---- timer: shift register q0..q4 on clk, q0 next = q4 xor q1 (period 31), loaded while ld
* is high with L'(F), one step of the register after L(F), the state that reaches
* q3..q0 = 0000 after F - 7 edges (found by stepping the register back from 10000 for
* F = 16..20, F - 16 = fcw3 fcw2 fcw1): L0 = not fcw2, L1 = fcw3 or (fcw1 xnor fcw2),
* L2 = fcw2 or fcw3, L3 = fcw1 or L2, L4 = 1; L' = (not L1, L0, L1, L2, L3), which reaches it
* after F - 8 edges. Static (FCW is), so kit gates of any speed ----
XT0 u0 clk q0 vdd vss counter_tspcp
XT1 u1 clk q1t vdd vss counter_tspcp
XT2 u2 clk q2t vdd vss counter_tspcp
XT3 u3 clk q3t vdd vss counter_tspcp
XT4 u4 clk q4t vdd vss counter_tspcp
XIQ1 q1t q1tn vdd vss counter_inv wn=1u
XIQ4 q4t q4tn vdd vss counter_inv wn=0.5u
* feedback: n0 = q1 ? not q4 : q4 (one pass gate after a flop and its complement)
XN0 n0 q4t q4tn q1t q1tn vdd vss counter_mux
* ld = start one edge later (glitch-free flop: it drives selects only, 1/2 um output stage);
* ldn 1/2 um drives the other five selects (7 um of gate, 13 fF)
XST2 start clk ld vdd vss counter_tspc
XILD ld ldn vdd vss counter_inv wn=1u
XU0 u0 n0 l1n ld ldn vdd vss counter_mux
XU1 u1 q0 l0 ld ldn vdd vss counter_mux
XU2 u2 q1t l1 ld ldn vdd vss counter_mux
XU3 u3 q2t l2 ld ldn vdd vss counter_mux
XU4 u4 q3t l3 ld ldn vdd vss counter_mux
XLD0 fcw2 l0 vdd vss counter_inv wn=0.5u
XLD1 xn12 fcw1 fcw2 vdd vss sg13g2_xnor2_1
XLD2 l1 fcw3 xn12 vdd vss sg13g2_or2_1
XLD3 l2 fcw2 fcw3 vdd vss sg13g2_or2_1
XLD4 l3 fcw1 l2 vdd vss sg13g2_or2_1
XLD5 l1 l1n vdd vss counter_inv wn=0.5u
* match: q3..q0 = 0000 (kit nor4_1 into one flop input), registered as mto
XMT1 dmto q0 q1t q2t q3t vdd vss sg13g2_nor4_1
XMT dmto clk mto vdd vss counter_tspcp
XIMT mto mton vdd vss counter_inv wn=1u
* tor = mto one edge later, unless CKR has just restarted the timer (start): a time-out left
* over from a cycle that the next CKR cut short (CKC slower than (F - 4) x 100 MHz, band search)
* never releases the precharge
XDTR dtor mton start vdd vss sg13g2_nor2_1
XTR dtor clk tor vdd vss counter_tspcp
XITR tor torn vdd vss counter_inv wn=1u

* ---- CMP retimer and CKT: cmp taken on CKC's fall (q1, on clkb), then on the next rise (the
* ckt flop, on clk), so CKT rises at the first clk edge after the clkb edge that takes CMP:
* 0.5..1.5 CKC periods after CMP, plus the flops' clock-to-Q (the architecture's t_retime of
* 1.5 Tc; two clk edges, 1..2 Tc, before). q1's resolution window is its clkb edge to the next
* clk edge: half a period and the clock tree's skew (clkb is one inversion after ck2, clk two
* and the heavier load), never shorter than half a period ----
* q1: glitch-free flop on clkb (its reader samples on the other edge, half a period later, so
* the plain flop's output pulse would reach the ckt flop's d); it drives two pass gates and
* q2's input (about 6 fF)
XQ1 cmp clkb q1 vdd vss counter_tspc
* q2 = q1 taken on clk by the edge that also reads q1 into the ckt flop, so q1 and not q2 is
* seen by exactly one clk edge after q1 rises; plain flop (its reader, the ckt flop through sel,
* is on the same clock)
XQ2 q1 clk q2 vdd vss counter_tspcp
* ckt next = ckq ? not tor : (mto or (q1 and not q2)): set by the crossing or by the time-out
* (mto), held, cleared at the release count (tor), as ckt next = sel ? q1 : s with
* sel = not (ckq or mto or q2) and s = ckq ? torn : mto. sel and s are clk flop outputs through
* one gate, early in the period (mto's rise turns sel off through the nor's parallel
* pull-down), so q1, the one signal with only half a period, reaches the flop's d through one
* pass gate (three before). sel: kit nor3_1 (two selects, 2.7 um of gate); seln 0.5/1 um
XSL sel ckq mto q2 vdd vss sg13g2_nor3_1
XISL sel seln vdd vss counter_inv wn=0.5u
XCS s mto torn ckq ckqn vdd vss counter_mux
XCD dckt s q1 sel seln vdd vss counter_mux
XCK dckt clk ckq vdd vss counter_tspc
* ovf: at the time-out edge (mto high) load ovb = ckq or q1 (low: no CKT yet, an overflow; q1
* high there is a crossing taken by the falling edge before, whose CKT comes at this same edge);
* hold otherwise, so it is steady when pre's fall loads it (inverted) into the ovf latch.
* ovo = ckq ? 1 : q1 (a pass gate in place of the kit or2_1, so q1, which has half a period,
* reaches the flop's d through two pass gates); mto stays the last select, the timer's path as
* before (a select decoded from mto through a kit gate came 80 ps before the edge at slow,
* 2.2 GHz, and ovf read 0 at a time-out: failure note on the falling-edge CMP retimer's ovf).
* Glitch-free flop: the ovf latch is open right after a clk edge
XOV1 ovo q1 vdd ckq ckqn vdd vss counter_mux
XOVM dov ovb ovo mto mton vdd vss counter_mux
XOV dov clk ovb vdd vss counter_tspc

* ---- CKT flop ckq and its buffers: ckqn (1/2 um) drives two selects (s, ovo) and the port
* stages; pre drives the TA's precharge inverter (kit inv_4, 10 fF) and wire, taken as 20 fF:
* 2/4 um, 15 ps; ckt is an observation port: 1/2 um ----
XICK ckq ckqn vdd vss counter_inv wn=1u
XTB3 ckqn pre vdd vss counter_inv wn=2u
XTB5 ckqn ckt vdd vss counter_inv wn=1u
XCW14 pre vss cparasitic c=10f
XCW12 ckq vss cparasitic c=4f
.ends counter
