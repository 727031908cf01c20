# dco: the kicked points' operating point failed at fast

**Seen.** With the PTAT reference and current-sink followers, the dco bench's kicked points
(.nodeset from the start-up run, .ic on stage 1's follower outputs at vcc - 0.85 V and 0.4 V
below) stopped at fast on the first point: "Transient op failed, timestep too small; The
operating point could not be simulated successfully" (gmin and source stepping failed). The
same deck converged at tt and slow, and at fast with the .ic removed. Smaller kicks at fast,
0.3 V and 0.1 V about the start-up run's own mean of the two nodes, and a kick on the load
nodes instead, failed the same way; `uic` from all the start-up run's node voltages stopped in
the divider's HBTs at 5 fs.

**Cause.** Not found in full: any .ic on the ring's nodes holds them through a large
conductance during the operating point, and with the followers' current sinks (no resistor to
take up the forced level) the stepping at -40 C did not find a solution. Without .ic the same
operating point converges at every corner.

**Fix.** The points start from the operating point alone (the start-up run's .nodeset); the
ring starts from its one known asymmetry, 2 fF more wire on stage 1's positive output, as the
start-up run does. Run (explore deck at fast, band 0, code 0, no .ic): the ring swings 0.52 V
by 0.6 ns and is settled from 0.9 ns, inside the point's first 6 cycles; the bench's settling
check still fails any point that does not start.
