* c2c (behavioural): comparator on inp - inn to vdd rails, ~15 ps edges. Ports as blocks/c2c.sp.
.subckt c2c inp inn out vcc vdd vss
Bcmp o0 vss V = v(vdd)*(0.5 + 0.5*tanh(30*v(inp,inn)))
Ro o0 out 100
Co out vss 50f
.ends
