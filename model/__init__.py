"""skaqpll's phase-domain model (NumPy and SciPy, one function an equation).

The measurements that the benches share (edges, TIE, phase, spur, duty, I/Q spacing, power)
are bench code and live in benches/measure.py.
