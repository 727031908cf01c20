"""skaqpll's Python side: the phase-domain model and the measurements that the benches share.

`model.measure` turns ngspice waveforms ({name: array} from benches/spice.py's read_raw, on the
simulator's non-uniform time grid) into the specification's figures: edges, period, TIE,
phase to the nearest edge, spur, duty, I/Q spacing and average power.
"""
