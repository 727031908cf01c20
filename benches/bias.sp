* bias bench: the bias block with each output into an NMOS diode like its consumer's
* (dac and div: sg13_hv_nmos diode on vss; ta: sg13_lv_nmos diode), en high through 1 kohm.
* Runs: DC operating point (output currents, power), output compliance (ib_dac swept by a
* source from 0.3 V to vcc - 1.0 V on a second instance), en low on a third instance (off
* current), start-up transient (vcc ramp 0 -> vcc in 1 us, en high, 4 us) and, in the same run
* on a fourth instance, en rising at 100 ns with vcc on (enable time).
* Prints: ib_dac_ua ib_div_ua ib_ta_ua power_mw off_current_na compliance_err_pct startup_ns
* (from the start of the vcc ramp to the last crossing of 90 % of the operating point, latest
* of the three outputs) en_startup_ns (from en rising, ib_dac) settle_err_pct (at 3.9 us)
* Exits 1 on any failed measurement, a start-up that does not settle within 2 % of the
* operating point, or an off current over 10 nA (0.02 % of one output: the subthreshold
* leakage of the 330 um of output PMOS at V_SG = 0 is 2.3 nA at 125 C).
* Run outside signoff (typical corner): mkdir -p build/bias && cd build/bias &&
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   PDK=ihp-sg13g2 ngspice -b ../../benches/bias.sp
* Other corners: a copy of this deck with the corner's .lib sections, .temp and supplies.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vccv=2.5 vddv=1.2
.include ../blocks/bias.sp

* ---- instance 1: operating point, power and start-up (vcc ramps in the transient)
vvcc vcc 0 dc {vccv} pwl(0 0 1u {vccv})
vvdd vdd 0 dc {vddv}
ven en_drv 0 dc {vddv}
ren en_drv en 1k
xbias en ib_dac ib_div ib_ta vcc vdd 0 bias
* ammeters and the consumers' diodes: dac, div on vcc-side NMOS (hv), ta on a vdd-block NMOS
vmdac ib_dac d_dac 0
vmdiv ib_div d_div 0
vmta ib_ta d_ta 0
xldac d_dac d_dac 0 0 sg13_hv_nmos w=10u l=1u ng=2
xldiv d_div d_div 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlta d_ta d_ta 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* ---- instance 2: ib_dac held by a swept source (compliance), other outputs into diodes
vvcc2 vcc2 0 dc {vccv}
xbias2 en ib_dac2 ib_div2 ib_ta2 vcc2 vdd 0 bias
vpin ib_dac2 0 dc 0.9
xldiv2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlta2 ib_ta2 ib_ta2 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* ---- instance 3: en low, outputs into diodes through ammeters
vvcc3 vcc3 0 dc {vccv}
ren3 en3 0 1k
xbias3 en3 ib_dac3 ib_div3 ib_ta3 vcc3 vdd 0 bias
vmdac3 ib_dac3 d_dac3 0
vmdiv3 ib_div3 d_div3 0
vmta3 ib_ta3 d_ta3 0
xldac3 d_dac3 d_dac3 0 0 sg13_hv_nmos w=10u l=1u ng=2
xldiv3 d_div3 d_div3 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlta3 d_ta3 d_ta3 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* ---- instance 4: vcc on, en rises at 100 ns (100 ps edge through 1 kohm): enable time
vvcc4 vcc4 0 dc {vccv}
ven4 en4_drv 0 dc 0 pwl(0 0 100n 0 100.1n {vddv})
ren4 en4_drv en4 1k
xbias4 en4 ib_dac4 ib_div4 ib_ta4 vcc4 vdd 0 bias
vmdac4 ib_dac4 d_dac4 0
xldac4 d_dac4 d_dac4 0 0 sg13_hv_nmos w=10u l=1u ng=2
xldiv4 ib_div4 ib_div4 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlta4 ib_ta4 ib_ta4 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

.control
* figures are echoed as each analysis gives them; a failed check quits with 1 at once.
* A failed meas keeps its old value: each is preset to -1 in its analysis' plot and checked.
set num_threads=1

* ---- operating point
op
let ib_dac_ua = i(vmdac) * 1e6
let ib_div_ua = i(vmdiv) * 1e6
let ib_ta_ua = i(vmta) * 1e6
let power_mw = -(i(vvcc) * v(vcc) + i(vvdd) * v(vdd) + i(ven) * v(en_drv)) * 1e3
let off_current_na = (abs(i(vmdac3)) + abs(i(vmdiv3)) + abs(i(vmta3))) * 1e9
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_ta_ua = $&ib_ta_ua"
echo "power_mw = $&power_mw"
echo "off_current_na = $&off_current_na"
if off_current_na > 10
  echo "check failed: off current over 10 nA"
  quit 1
end
let vtop = v(vcc2) - 1.0
let vstep = (vtop - 0.3) / 120
let vend = vtop + vstep
let thr_dac = 0.9 * i(vmdac)
let thr_div = 0.9 * i(vmdiv)
let thr_ta = 0.9 * i(vmta)
let ipin_mid = i(vpin)
set vtop = "$&vtop"
set vstep = "$&vstep"
set vend = "$&vend"
set thr_dac = "$&thr_dac"
set thr_div = "$&thr_div"
set thr_ta = "$&thr_ta"
set op_dac = "$&i(vmdac)"
set op_div = "$&i(vmdiv)"
set op_ta = "$&i(vmta)"
set ipin_mid = "$&ipin_mid"

* ---- compliance: ib_dac from 0.3 V to vcc - 1.0 V (one step past it, so the end is inside)
dc vpin 0.3 $vend $vstep
let ipin_lo = -1
let ipin_hi = -1
meas dc ipin_lo find i(vpin) at=0.3
meas dc ipin_hi find i(vpin) at=$vtop
if ipin_lo = -1
  echo "check failed: no compliance point at 0.3 V"
  quit 1
end
if ipin_hi = -1
  echo "check failed: no compliance point at vcc - 1.0 V"
  quit 1
end
let compliance_err_pct = 100 * max(abs(ipin_lo - $ipin_mid), abs(ipin_hi - $ipin_mid)) / $ipin_mid
echo "compliance_err_pct = $&compliance_err_pct"

* ---- start-up: vcc 0 -> vcc in 1 us, en high from the start
tran 1n 4u 0 2n
let t_dac = -1
let t_div = -1
let t_ta = -1
let f_dac = -1
let f_div = -1
let f_ta = -1
meas tran t_dac when i(vmdac)=$thr_dac cross=last
meas tran t_div when i(vmdiv)=$thr_div cross=last
meas tran t_ta when i(vmta)=$thr_ta cross=last
let t_en = -1
meas tran t_en when i(vmdac4)=$thr_dac cross=last
meas tran f_dac find i(vmdac) at=3.9u
meas tran f_div find i(vmdiv) at=3.9u
meas tran f_ta find i(vmta) at=3.9u
if min(min(min(t_dac, t_div), t_ta), t_en) < 0
  echo "check failed: an output never reached 90 % of its operating point"
  quit 1
end
if min(min(f_dac, f_div), f_ta) < 0
  echo "check failed: no final value"
  quit 1
end
let startup_ns = max(max(t_dac, t_div), t_ta) * 1e9
let settle_err_pct = 100 * max(max(abs(f_dac / $op_dac - 1), abs(f_div / $op_div - 1)), abs(f_ta / $op_ta - 1))
let en_startup_ns = t_en * 1e9 - 100
echo "startup_ns = $&startup_ns"
echo "en_startup_ns = $&en_startup_ns"
echo "settle_err_pct = $&settle_err_pct"
if settle_err_pct > 2
  echo "check failed: outputs at 4 us more than 2 % from the operating point"
  quit 1
end
quit 0
.endc
.end
