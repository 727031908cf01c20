* dco (behavioural): f = F_TOP / (1 + K_BAND band) * (1 + K_CODE (code - 512)), the shape of a
* ring whose band caps add delay linearly; phase integrated exactly on a 1 nF node in cycles,
* output a limited sine at ECL levels. F_TOP 5.45 GHz and 32 bands as the architecture's
* typical range; K_CODE gives 0.35 MHz per code near 4 GHz (architecture, loop and budgets).
.subckt dco op on b0 b1 b2 b3 b4 itail vcc vdd vss
.param f_top=5.45e9 k_band=0.0426 k_code=8.75e-5
Bband band vss V = (v(b0)>0.6?1:0) + 2*(v(b1)>0.6?1:0) + 4*(v(b2)>0.6?1:0) + 8*(v(b3)>0.6?1:0) + 16*(v(b4)>0.6?1:0)
Bf fghz vss V = f_top*1e-9 / (1 + k_band*v(band)) * (1 + k_code*(v(itail)*1024 - 512))
* phase in cycles: d(phi)/dt = f; C = 1 nF and I = f * 1e-9 keep phi in cycles
Bphi vss phi I = v(fghz)
Cphi phi vss 1n
.ic v(phi)=0
Bop op vss V = v(vcc) - 1.2 + 0.2*tanh(3*sin(6.283185307*v(phi)))
Bon on vss V = v(vcc) - 1.2 - 0.2*tanh(3*sin(6.283185307*v(phi)))
.ends
