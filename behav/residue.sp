* residue (behavioural): REFd = REF delayed by 20 ps (the behavioural counter's 60 ps
* clock-to-Q less a 40 ps pedestal); TIN = (CKR xor REFd) and REFd; PED = REFd and not REFd
* 40 ps later, a pulse of the pedestal's width from the same edge (design review R3).
* Ports as blocks/residue.sp.
.subckt residue ref ckr tin ped vdd vss
Ain [ref ckr] [dref dckr] adc1
Adly dref drefd buf20
Ax [dckr drefd] dx xor1
Aa [dx drefd] dtin and1
Ap drefd drefp buf40
Apn drefp drefpn inv1
Apa [drefd drefpn] dped and1
Aout [dtin dped] [tin0 ped0] dac1
Btin tin vss V = v(vdd)*v(tin0)
Bped ped vss V = v(vdd)*v(ped0)
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model buf20 d_buffer(rise_delay=19e-12 fall_delay=19e-12)
.model buf40 d_buffer(rise_delay=39e-12 fall_delay=39e-12)
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model xor1 d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model and1 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)
.ends
