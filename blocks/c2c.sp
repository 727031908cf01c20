* c2c: CML to CMOS. Each CML side is AC-coupled (cap_cmim) into a self-biased inverter (rppd
* feedback from its output to its input holds the input at the inverter's own switching point,
* so the duty is kept whatever the process); two more inverters of the same P/N ratio bring
* each side to the vdd rails; a weak cross-coupled inverter pair on the full-swing third-stage
* outputs holds the two sides complementary and averages their edges; an output inverter
* drives out. out is in phase with inp (four inversions from inp); an equal dummy inverter
* with an equal load ends the inn side, so both CML outputs of the divider see one load.
* No bias pin: the inverters bias themselves. Range (div bench outside signoff, schematic): ckc up to
* 3.0 GHz at tt, slow and fast; at slow transistors and -40 C only to 2.2 GHz (failure note
* "the c2c runs out of speed at slow transistors and -40 C").
* Ports: inp inn out vcc vdd vss (vcc is not used inside: the inputs reach here AC-coupled)
.subckt c2c inp inn out vcc vdd vss

* ---- coupling: 100 fF cap_cmim, 8.2 x 8.2 um at 1.5 fF/um2 (kit figure); against about 10 fF
* of first-stage gate it passes 90 % of the CML swing ----
XCCP inp a cap_cmim w=8.2u l=8.2u
XCCN inn b cap_cmim w=8.2u l=8.2u
* ---- self-bias: 40 kohm rppd, 0.5u x 78u (260 ohm/sq, kit figure); with the 100 fF the
* high-pass corner is 40 MHz (a few hundred MHz with the stage's own gain), far under the
* 1.6..2.0 GHz clock; the bias settles in about 3 ns time constants after the clock starts ----
XRFA a1 a vss rppd w=0.5u l=78u
XRFB b1 b vss rppd w=0.5u l=78u

* ---- first stage: self-biased at V_M = 0.61 V (tt); 2u/4u: about 47 uA standing at
* gm/ID near 10 for both devices (lv_nmos and lv_pmos gm/ID tables, L = 0.13 um); twice the
* second stage, so its own gain holds at 2 GHz at the slow corner ----
XMA1N a1 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA1P a1 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1N b1 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1P b1 b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- second stage: same P/N ratio as the first, so it switches at the first stage's bias
* point and keeps the duty; 1u/2u, half the first stage, a light load on it at 2 GHz ----
XMA2N a2 a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2P a2 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2N b2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2P b2 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- third stage: 1.5u/3u, fan-out 1.5 from the second, reaches the rails ----
XMA3N a3 a2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMA3P a3 a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMB3N b3 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB3P b3 b2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---- weak cross-coupled pair on the full-swing third-stage outputs: 0.4 of the third stage,
* so it pulls the two sides' edges together without holding a partial swing (on the partial-
* swing second-stage outputs it held the slow corner at 19 % duty error) ----
XMXAN a3 b3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMXAP a3 b3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMXBN b3 a3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMXBP b3 a3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ---- output: out = not a3 = inp's phase (four inversions); 1.5u/3u drives 10 fF plus a
* sg13g2_inv_2 gate (about 6 fF); the dummy on b3 is equal so both sides see one load ----
XMON out a3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMOP out a3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDN outd b3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDP outd b3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* dummy's own load, equal to what out drives in the counter (10 fF + one inverter's gate)
XCDL outd vss cparasitic c=16f

* ---- estimated wire loads: 1 fF on each internal net ----
XCW1 a1 vss cparasitic c=1f
XCW2 b1 vss cparasitic c=1f
XCW3 a2 vss cparasitic c=1f
XCW4 b2 vss cparasitic c=1f
XCW5 a3 vss cparasitic c=1f
XCW6 b3 vss cparasitic c=1f
.ends c2c
