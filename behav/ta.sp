* ta (behavioural): C_A = 100 fF discharged by I_A = 75 uA x (6 + n/4)/8 during TIN; C_B = 4 C_A
* by I_B = 37.5 uA from CKR's rise (latched) until precharge; both precharged to vdd while pre
* is high; cmp = v(C_B) < v(C_A). Gain 8 at n = 8 ones. During PED, 2 I_A discharges C_B: its
* step is half C_A's for the pedestal, whose other half alone is amplified (design review R3).
* Ports as blocks/ta.sp.
.subckt ta tin ped ckr pre tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13 tr14 tr15 ib cmp vdd vss
Rib ib vss 10k
Bn n vss V = (v(tr0)>0.6?1:0)+(v(tr1)>0.6?1:0)+(v(tr2)>0.6?1:0)+(v(tr3)>0.6?1:0)+(v(tr4)>0.6?1:0)
+ +(v(tr5)>0.6?1:0)+(v(tr6)>0.6?1:0)+(v(tr7)>0.6?1:0)+(v(tr8)>0.6?1:0)+(v(tr9)>0.6?1:0)
+ +(v(tr10)>0.6?1:0)+(v(tr11)>0.6?1:0)+(v(tr12)>0.6?1:0)+(v(tr13)>0.6?1:0)+(v(tr14)>0.6?1:0)+(v(tr15)>0.6?1:0)
* run latch: set by CKR's rise, cleared by pre
Ain [ckr pre] [dckr dpre] adc1
Arun one dckr NULL dpre drun drunn dff1
Aone one hi1
.model hi1 d_pullup
Aout [drun] [run] dac1
Bsw sw vss V = (v(pre) > 0.6 ? 1 : 0)
* C_A and C_B with their currents; a 500 ohm precharge path to vdd while pre is high
CA va vss 100f
CB vb vss 400f
* 1 Gohm leaks define the floating caps at the operating point
RLA va vdd 1g
RLB vb vdd 1g
BIA va vss I = 75u*(6 + v(n)/4)/8 * (v(tin) > 0.6 ? 1 : 0) * (v(va) > 0.05 ? 1 : 0) + v(sw)*(v(va) - v(vdd))/500
BIB vb vss I = (37.5u * v(run) + 2*75u*(6 + v(n)/4)/8 * (v(ped) > 0.6 ? 1 : 0)) * (v(vb) > 0.05 ? 1 : 0)
+ + v(sw)*(v(vb) - v(vdd))/500
* the comparator is enabled by the run latch: before CKR both nodes may sit at vdd
Bcmp c0 vss V = v(vdd)*(0.5 + 0.5*tanh(200*v(va,vb)))*v(run)*(1 - v(sw))
Rc c0 cmp 100
Cc cmp vss 20f
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)
.ends
