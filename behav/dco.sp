* dco (behavioural): the ring's frequency as the loop bench fits it at the corner from the
* transistor dco at one band:
*   f = dco_f_hz * (1 + dco_kd_hz/dco_f_hz * (code - dco_code_ref)) * (1 + dco_k_band * (band - dco_band_ref))
* (linear in the DAC code near the fitted point; higher bands switch caps out and run faster,
* about dco_k_band a band near the fitted one). The phase is integrated exactly on a 1 nF node in cycles; the output is a limited
* sine at ECL levels. The deck sets the .param values (benches/loop.py writes them); the
* behavioural dac hands the code over as itail = code/1024 volts. Ports as blocks/dco.sp.
.subckt dco op on b0 b1 b2 b3 b4 itail vcc vdd vss
Bband band vss V = (v(b0)>0.6?1:0) + 2*(v(b1)>0.6?1:0) + 4*(v(b2)>0.6?1:0) + 8*(v(b3)>0.6?1:0) + 16*(v(b4)>0.6?1:0)
Bf fghz vss V = dco_f_hz*1e-9 * (1 + dco_kd_hz/dco_f_hz*(v(itail)*1024 - dco_code_ref)) * (1 + dco_k_band*(v(band) - dco_band_ref))
* phase in cycles: d(phi)/dt = f; C = 1 nF and I = f * 1e-9 keep phi in cycles
Bphi vss phi I = v(fghz)
Cphi phi vss 1n
.ic v(phi)=0
Bop op vss V = v(vcc) - 1.2 + 0.2*tanh(3*sin(6.283185307*v(phi)))
Bon on vss V = v(vcc) - 1.2 - 0.2*tanh(3*sin(6.283185307*v(phi)))
.ends
