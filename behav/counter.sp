* counter (behavioural): the counter's timing in Verilog (behav/counter_behav.v) through
* d_cosim, compiled by `ngspice vlnggen -- --timing counter_behav.v` into counter_behav.so in
* the run folder. Ports as blocks/counter.sp.
.subckt counter ckc ref cmp fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ckr ckt pre ovf r0 r1 r2 r3 r4 r5 t0 t1 t2 t3 t4 t5 vdd vss
Ain [ckc ref cmp fcw0 fcw1 fcw2 fcw3 fcw4 fcw5] [dckc dref dcmp df0 df1 df2 df3 df4 df5] adc1
* d_cosim maps a vector's bits MSB first
Acnt [df5 df4 df3 df2 df1 df0 dcmp dref dckc] [dt5 dt4 dt3 dt2 dt1 dt0 dr5 dr4 dr3 dr2 dr1 dr0 dovf dpre dckt dckr] cnt1
Aout [dckr dckt dpre dovf dr0 dr1 dr2 dr3 dr4 dr5 dt0 dt1 dt2 dt3 dt4 dt5]
+ [ckr0 ckt0 pre0 ovf0 r00 r10 r20 r30 r40 r50 t00 t10 t20 t30 t40 t50] dac1
Bckr ckr vss V = v(vdd)*v(ckr0)
Bckt ckt vss V = v(vdd)*v(ckt0)
Bpre pre vss V = v(vdd)*v(pre0)
Bovf ovf vss V = v(vdd)*v(ovf0)
Br0 r0 vss V = v(vdd)*v(r00)
Br1 r1 vss V = v(vdd)*v(r10)
Br2 r2 vss V = v(vdd)*v(r20)
Br3 r3 vss V = v(vdd)*v(r30)
Br4 r4 vss V = v(vdd)*v(r40)
Br5 r5 vss V = v(vdd)*v(r50)
Bt0 t0 vss V = v(vdd)*v(t00)
Bt1 t1 vss V = v(vdd)*v(t10)
Bt2 t2 vss V = v(vdd)*v(t20)
Bt3 t3 vss V = v(vdd)*v(t30)
Bt4 t4 vss V = v(vdd)*v(t40)
Bt5 t5 vss V = v(vdd)*v(t50)
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
* delay: d_cosim adds 1 ns to every output unless told otherwise
.model cnt1 d_cosim simulation="./counter_behav.so" delay=1e-12
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.ends
