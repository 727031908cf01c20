* counter bench: the counter alone, CKC at fckc, REF 100 MHz, FCW fcw, six reference cycles, then
* a clear. benches/counter_check.py writes case.spice beside this deck (the .param line of the case
* and the .ic lines that set the count's start state), puts the corner's model header and the
* cells' netlist in the two .include lines marked below, runs the deck and reads counter.raw.
* CKC: a pulse with 40 ps edges through two kit inverters (inv_1, inv_2): the c2c output's
* kind of edge and impedance. REF: 100 MHz, 50 % duty, 100 ps edges through two kit inverters.
* cmp: the TA's comparator stands in as a pulse through two kit inverters, rising tcmp after REF
* in odd cycles only (cycles 1, 3, 5); cycles 2, 4 and 6 have no crossing and must time out.
* rstn: high through a kit inverter until trst, then low to the end (the clear).
* Loads: ckr -> the logic's clock input and the TA's flop clock (kit flop clock pins), the TA's
* and the residue's ckr gates (kit nor2_1 and nor2_2 inputs), 10 fF of wire; pre -> the TA's
* inv_4 and 2 fF; cnt_r, cnt_t, ovf, ckt -> 3 fF each (the logic's input bridge and wire);
* msb -> the logic's LOCK watchdog clock input (a kit flop's clock pin; the counter carries the
* 20 fF of wire to it).
* Only the counter hangs on the measured supply vdd; the sources' inverters and loads use vdrv.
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
vref rf0 0 pulse(0 {vdd} {tref0} 100p 100p {5n-100p} 10n)
xrf1 rf1 rf0 vdrv 0 sg13g2_inv_1
xrf2 ref rf1 vdrv 0 sg13g2_inv_1
* ---- cmp: a crossing tcmp after REF in odd cycles, held until well after pre rises ----
vcm cm0 0 pulse(0 {vdd} {tref0+tcmp} 100p 100p 3n 20n)
xcm1 cm1 cm0 vdrv 0 sg13g2_inv_1
xcm2 cmp cm1 vdrv 0 sg13g2_inv_1
* ---- rstn: high, low from trst (the clear) ----
vrs rs0 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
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
write counter.raw v(xcnt.clk) v(xcnt.clkd) v(ckc) v(ref) v(cmp) v(ckr) v(ckt) v(pre) v(ovf) v(rstn) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(msb) v(xcnt.g0) v(xcnt.b1) v(xcnt.g1) v(xcnt.g2) v(xcnt.g3) v(xcnt.g4) v(xcnt.g5) i(vdd) v(vdd)
quit
.endc
.end
