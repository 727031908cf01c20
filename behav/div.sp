* div (behavioural): divide by 2 of the differential input; I toggles on the input's rising
* crossing (master), Q copies I on the falling crossing (slave), so Q lags I by a quarter of
* the output period. XSPICE flip-flops with explicit 5 ps delays; CML outputs at vcc.
.subckt div ckp ckn ip in qp qn ib vcc vss
Rib ib vss 10k
Bdif dif vss V = 0.5 + 2*v(ckp,ckn)
Adif [dif] [dck] adc1
Ainv dck dckn inv1
* master: D = its own complement, so I toggles on each rising input crossing
Ami ibar dck NULL NULL iq ibar dff1
* slave: copies I on the falling crossing, half an input period later
Asl iq dckn NULL NULL qd qdn dff1
Aout [iq qd] [ia qa] dac1
Bip ip vss V = v(vcc) - 0.15 - 0.15*(1 - 2*v(ia))
Bin in vss V = v(vcc) - 0.15 + 0.15*(1 - 2*v(ia))
Bqp qp vss V = v(vcc) - 0.15 - 0.15*(1 - 2*v(qa))
Bqn qn vss V = v(vcc) - 0.15 + 0.15*(1 - 2*v(qa))
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dff1 d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.ends
