* bias (behavioural): 50 uA into each consumer's ib pin while en is high. Stands in for
* blocks/bias.sp when the loop is first closed on behavioural blocks; same ports.
.subckt bias en ib_dac ib_div ib_ta vcc vdd vss
Bdac vcc ib_dac I = 50u * (0.5 + 0.5*tanh(20*(v(en,vss) - 0.6)))
Bdiv vcc ib_div I = 50u * (0.5 + 0.5*tanh(20*(v(en,vss) - 0.6)))
Bta  vcc ib_ta  I = 50u * (0.5 + 0.5*tanh(20*(v(en,vss) - 0.6)))
.ends
