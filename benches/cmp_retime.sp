* CMP retimer bench: the counter alone, CKC at fckc, FCW fcw, REF every nref CKC periods; cmp
* rises at a delay that grows by one step a reference cycle (the first cycle has no crossing and
* times out), so CKT's delay after cmp and the fine code f = bin(cnt_t) - bin(cnt_r) mod 64 are
* read across more than one CKC period of cmp delay. benches/cmp_retime.py writes case.spice
* beside this deck (the .param line, the .ic lines of the start state and cmp's stepped source
* vcm), puts the corner's model header and the cells' netlist in the two .include lines marked
* below, runs the deck and reads cmp_retime.raw.
* CKC: a pulse with 40 ps edges through two kit inverters (inv_1, inv_2), as the counter bench
* drives it. REF: 50 % duty, 100 ps edges through two kit inverters. cmp: the TA's comparator
* stands in as a pwl with 100 ps edges through two kit inverters (inv_1), held high until after
* the release count, so a cmp still high after the release is in every cycle.
* Loads as the counter bench: ckr, pre, cnt_r, cnt_t, ovf, ckt, msb.
.include case.spice
* the corner's model header, then the cells' netlist (paths set by the script)
.include HEADER
.include sg13g2_stdcell.spice
.include NETLIST
.param tck={1/fckc}
.csparam tstop={tstop}
.csparam tmax={tck/50}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* ---- CKC ----
vck ck0 0 pulse(0 {vdd} 0.1n 40p 40p {tck/2-40p} {tck})
xck1 ck1 ck0 vdrv 0 sg13g2_inv_1
xck2 ckc ck1 vdrv 0 sg13g2_inv_2
* ---- REF ----
vref rf0 0 pulse(0 {vdd} {tref0} 100p 100p {nref*tck/2-100p} {nref*tck})
xrf1 rf1 rf0 vdrv 0 sg13g2_inv_1
xrf2 ref rf1 vdrv 0 sg13g2_inv_1
* ---- cmp: vcm (in case.spice) into cm0 ----
xcm1 cm1 cm0 vdrv 0 sg13g2_inv_1
xcm2 cmp cm1 vdrv 0 sg13g2_inv_1
* ---- rstn high (no clear in this bench) ----
vrs rs0 0 0
xrs1 rstn rs0 vdrv 0 sg13g2_inv_1
* ---- FCW, static (fcw = 32..40) ----
vf0 fcw0 0 {vdd*(floor(fcw/1)-2*floor(fcw/2))}
vf1 fcw1 0 {vdd*(floor(fcw/2)-2*floor(fcw/4))}
vf2 fcw2 0 {vdd*(floor(fcw/4)-2*floor(fcw/8))}
vf3 fcw3 0 {vdd*(floor(fcw/8)-2*floor(fcw/16))}
vf4 fcw4 0 {vdd*(floor(fcw/16)-2*floor(fcw/32))}
vf5 fcw5 0 {vdd*(floor(fcw/32)-2*floor(fcw/64))}

* ---- the block ----
xcnt ckc ref cmp fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ckr ckt pre ovf r0 r1 r2 r3 r4 r5 t0 t1 t2 t3
+ t4 t5 msb rstn vdd 0 counter

* ---- next stages ----
xlpre lpre pre vdrv 0 sg13g2_inv_4
cwpre pre 0 2f
xlckr lckq ckr vdrv vdrv vdrv 0 sg13g2_dfrbpq_1
xtckr tckq ckr vdrv vdrv vdrv 0 sg13g2_dfrbpq_1
xtnor tnor ckr 0 vdrv 0 sg13g2_nor2_1
xrnor rnor ckr 0 vdrv 0 sg13g2_nor2_2
cwckr ckr 0 10f
cr0 r0 0 3f
cr1 r1 0 3f
cr2 r2 0 3f
cr3 r3 0 3f
cr4 r4 0 3f
cr5 r5 0 3f
ct0 t0 0 3f
ct1 t1 0 3f
ct2 t2 0 3f
ct3 t3 0 3f
ct4 t4 0 3f
ct5 t5 0 3f
covf ovf 0 3f
cckt ckt 0 3f
xlmsb lmsbq msb vdrv vdrv vdrv 0 sg13g2_dfrbpq_1

.control
set num_threads=1
option method=trap klu
tran 10p $&tstop 0 $&tmax
write cmp_retime.raw v(xcnt.clk) v(xcnt.clkb) v(xcnt.q1) v(xcnt.dckt) v(ckc) v(ref) v(cmp) v(ckr) v(ckt) v(pre) v(ovf) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
quit
.endc
.end
