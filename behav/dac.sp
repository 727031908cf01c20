* dac (behavioural): the 10-bit code as a voltage on itail, code/1024 volts. The behavioural
* dco reads that voltage; dac and dco are swapped to transistors together, since their itail
* interface is the transistor designer's own. Ports as blocks/dac.sp.
.subckt dac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib itail vcc vdd vss
Rib ib vss 10k
Bcode itail0 vss V = (  (v(c0)>0.6?1:0) + 2*(v(c1)>0.6?1:0) + 4*(v(c2)>0.6?1:0) + 8*(v(c3)>0.6?1:0)
+ + 16*(v(c4)>0.6?1:0) + 32*(v(c5)>0.6?1:0) + 64*(v(c6)>0.6?1:0) + 128*(v(c7)>0.6?1:0)
+ + 256*(v(c8)>0.6?1:0) + 512*(v(c9)>0.6?1:0) ) / 1024
* 20 ps settling: the transistor DAC's output pole is of that order
Rout itail0 itail 1k
Cout itail vss 20f
.ends
