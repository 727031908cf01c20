"""skaqpll's phase-domain model (NumPy and SciPy, one function an equation).

Modules, each with the equations it computes in its docstrings:
  dco      the DCO's frequency law f_dco(band, code) fitted to measured points, and K_D
  tdc      the counter and the time-amplifier TDC of one reference cycle
  plant    DCO, counter and TDC stepped one reference edge at a time, phase exact
  loop     the driver that closes a controller (the logic's reference) around the plant
  figures  deterministic jitter, cold start, step responses and their comparison
  linear   the loop's linear model: loop gain and transfer functions from the bit-exact gains
  noise    the random-jitter estimate: ring (ISF and device noise), TDC, reference, DAC

The measurements that the benches share (edges, TIE, phase, spur, duty, I/Q spacing, power)
are bench code and live in benches/measure.py.
"""
