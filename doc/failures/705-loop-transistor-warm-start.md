# The transistor run's start from a start-up run: what did not work on the way

**Seen.** Building the start of the ten-cycle transistor run from the node voltages of a
start-up run of the analog chain (the design review, R6), outside signoff at tt
(`build/loop-tr`, the committed blocks):

1. The start-up run of the chain (bias, dac, dco, div, both c2c, as wired in the top) started by
   `uic` from the last node voltages of an earlier start-up run (wrnodev's `.ic` lines) stopped
   at 0.43 ns: "Timestep too small ... trouble with xpll.xdiv.xqsh2" (an npn13G2).
2. The same lines with every saved vector of the run, the devices' internal nodes included
   (`save all` gives `q.xpll.xdiv.xqsh2.qnpn13g2#collci` and the PSP nodes `#gp`, `#si`, ...),
   did no better: ngspice ignores `.ic` on a device's internal node ("IC on non-existent node"),
   and the run stopped at its initial time point on `...xqsh2.qnpn13g2#collector`.
3. The `.ic` lines without `uic` (ngspice holds those nodes while it solves the operating point,
   then lets them go) stopped at the initial time point ("trouble with xpll.xdco.x1.xqcp") while
   the lines held the nodes between the package inductors and their sources (vcc_l, vdd_l) a few
   uV off the source.
4. The whole transistor deck from the start-up run's `.ic` lines (no `uic`, the analog chain
   held, RSTN low): "The temperature limiting function received NaN", dynamic and true gmin
   stepping and source stepping failed, "Transient op failed" after about 10 minutes.

**Cause.** 1, 2: wrnodev writes the netlist's nodes, not the devices' own internal nodes, and
`.ic` cannot reach those; with `uic` they start at 0 V behind the HBTs' few-ohm series
resistances, far from the terminals' voltages. 3: an inductor is a short at the operating
point, so a node held a few uV from its source drives a huge current into it, which the first
time step cannot follow. 4: the counter's single-phase flops and latches have dynamic nodes
with no DC path, so the operating point of the CMOS part has no unique solution (the design
review, R1, saw the same arbitrary nodes stop tdc runs at the operating point).

**Fix.** The start-up runs and the transistor run start from an operating point with the
chain's nodes held by `.ic` (the nodes next to the package inductors left out), which fills
in the devices' internal nodes; the transistor run adds `option rshunt=1e9` (1 nA a volt from
every node to ground, 5 us on a 5 fF node) so the dynamic nodes have a path at the operating
point; RSTN is low at the start, so the counter and the logic leave it cleared; the first
start-up run starts its ring from 2 fF more wire on op than on on instead of an .ic kick
(failure note "dco: the kicked points' operating point failed at fast"). Run: the whole transistor deck at tt from the start-up run's lines found
its operating point in 30 s (`option rshunt=1e9`, the deck of item 4 otherwise unchanged);
the ten-cycle run at tt (counter of the commit "Counter with half the devices", outside
signoff, 153 ns in 1947 s with the machine fully loaded) counted 20 every cycle after the
configuration and corrected: 9.6 MHz above the channel in the last cycle at the preset, 0.3
MHz over the last three, code 537 to 508.

**Seen next** (the counter with its rstn clear, outside signoff, `build/loop-tr`): at tt the same
figures (count 20 every cycle, 9.6 to 0.3 MHz, 2191 s); at slow the first cycle after the
configuration counted 18 and the ring ran 63 MHz under the channel in it, then 12, 16.5, 9.7,
26.7, 30.0 MHz above in the next cycles while the logic's first corrections moved the code up
(priming phase) and then down.

**Cause.** Until the configuration applies, two CKR edges after RSTN's release, the logic
drives its reset band and code (band 16, code 512); at slow the fitted band is 31 and the
preset 756, so for some 10 ns the ring runs at about 2.6 GHz with a quarter less tail current,
and its HBTs cool; the switch to the preset then starts a thermal drift of some 15 MHz over
the next cycles. The cycles before the logic's first sample are that start, not lock.

**Fix.** The count rows are read over the run in lock: from the cycle the logic primes on (the
last at the preset before its first correction), ten cycles at slow and eleven at tt;
`tr_count_err_from_config` prints the count from the configuration on beside it. At slow:
tr_count_err_max 1 (steps 20..21), from the configuration 2; tr_correction_ok 1 (16.5 to 11.1
MHz, code 756 to 738 against 715 locked), ref_spur_dbc -42.8, power_mw 20.4,
tr_ref_ckc_distance_lsb 0.12. Open: the drift after the switch; a logic whose reset drives the
configured band and code (or a start-up run that ends in the reset's band and code) would
remove it.
