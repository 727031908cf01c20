* bias: reference currents for the dac, div and ta blocks. A beta multiplier on vcc (sg13_hv
* devices, rppd resistor, core current 10 uA, MN1/MN2 in weak-to-moderate inversion so the
* current is about n*Vt*ln(K)/R: at the slow corner the rise of Vt at 125 C is partly offset
* by the wcs rppd, at the fast corner the fall at -40 C by the bcs rppd; temperature alone
* at one process moves it -15..+25 %) with a start-up leg; three PMOS mirrors of ratio 5
* from vcc source 50 uA each into the consumers' diodes to vss.
* en (vdd level) high = on; en low turns the core off, holds the PMOS gate line at vcc and
* the NMOS gate line at vss, so ib_dac, ib_div and ib_ta carry no current.
* Ports: en ib_dac ib_div ib_ta vcc vdd vss. Output pin range 0.3..1.5 V (vcc - 1.0 V).
* Sizes from the gm/ID tables of the sizing scripts (sg13_hv_* at tt, V_DS = vcc/2).
* Power 0.43 mW at tt (core 2 x 10 uA, start-up leg 3 uA, outputs 3 x 50 uA, all from vcc).
.subckt bias en ib_dac ib_div ib_ta vcc vdd vss

* ---- enable: en inverted on vdd, then shifted to vcc by a cross-coupled pair (no static current)
* MIP, MIN: small vdd inverter for enb, only gate loads to drive; minimum L, PMOS twice the
* NMOS width (lv tables at |V_GS| = 1.2 V: 170 against 376 uA/um)
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MLN1, MLN2: pull-downs at V_GS = vdd: 80 uA at w 2 um (hv_nmos table, L 0.45 um, ID/W
* 40 uA/um at V_GS 1.1 V), 6x the 13 uA of an MLP, so the shifter flips at en = 1.14 V
XMLN1 yb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLN2 y enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MLP1, MLP2: cross-coupled pull-ups, L = 1.6 um (4x minimum) keeps them weak: ID/W 25 uA/um
* at V_SG = 2.4 V (hv_pmos table, L 1.6 um), 13 uA at w 0.5 um
XMLP1 yb y vcc vcc sg13_hv_pmos w=0.5u l=1.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLP2 y yb vcc vcc sg13_hv_pmos w=0.5u l=1.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- off state
* MOFFP: en low -> y = 0 -> gate line pb at vcc, all PMOS mirrors off; only a switch, any
* ID/W at V_SG = vcc (hv_pmos table, > 100 uA/um at L 0.4 um) holds pb within mV of vcc
XMOFFP pb y vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MOFFN: en low -> enb = vdd -> NMOS gate line na at vss; ~25 uA/um at V_GS = 1 V (L 0.45 um)
XMOFFN na enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- start-up leg: s rises when en is high and the core is off, MS1 pulls current out of pb
* into na; once na reaches its operating V_GS, MS2 pulls s low and MS1 turns off
* MS3: weak pull-up on s, on only when enabled (gate yb); L = 8 um: ~2.5 uA at V_SG = vcc
* (hv_pmos table ID/W ~25 uA/um at L 1.6 um, scaled by L; 3.0 uA on the bias bench at tt),
* the leg's only static current
XMS3 s yb vcc vcc sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MS2: senses na (~0.65 V in operation): ID/W ~ 1 uA/um at V_GS 0.65 V (hv_nmos L 0.45 um),
* w 20 um sinks ~20 uA, 10x MS3, so s sits near vss when the core runs
XMS2 s na vss vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
* MS1: the kick, pulls pb down and na up while s is high; off in operation (V_GS = s - na < 0)
XMS1 pb s na vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MSOFF: holds s at vss when disabled (gate enb)
XMSOFF s enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- beta multiplier core, I0 = 10 uA a branch
* MN1: diode, gm/ID ~ 15 at ID/W = 0.25 uA/um (hv_nmos table, L 1.8 um = 4x minimum);
* the long L cuts gds/ID (0.07 against 0.12 at L 1 um, same V_GS) so vcc moves I0 less
XMN1 na na vss vss sg13_hv_nmos w=40u l=1.8u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
* MN2: K = 4 x MN1 (ID/W 0.06 uA/um, gm/ID ~ 22, weak inversion): dV_GS = I0*R ~ n Vt ln 4
XMN2 pb na r vss sg13_hv_nmos w=160u l=1.8u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
* R: sets I0 = dV_GS/R; rppd w 2 um, l 47.8 um: R = 257 l/w + 70/w = 6.18 kohm (rppd fit in
* the HBT sizing script); dV_GS = 62 mV at tt, length trimmed on the bias bench to 50.0 uA at
* the outputs (I0 goes as R^-1.4 here: MN1 sits at gm/ID 14.7, MN2 at 21.7 on the bench)
XR1 r vss vss rppd w=2u l=47.8u
* MPA, MPB: 1:1 core mirror, gm/ID ~ 8 at ID/W = 0.45 uA/um (hv_pmos table, L 1.6 um,
* gds/ID 0.006): V_SG ~ 0.87 V, and a long L for matching to the output mirrors
XMPB pb pb vcc vcc sg13_hv_pmos w=22u l=1.6u ng=4 as=5.83p ad=4.18p ps=35.1u pd=23.5u
XMPA na pb vcc vcc sg13_hv_pmos w=22u l=1.6u ng=4 as=5.83p ad=4.18p ps=35.1u pd=23.5u
* wire load of the pb gate line across the three output mirrors
XCPB pb vcc cparasitic c=20f

* ---- outputs: 5 x MPB each (m = 5), 50 uA; gds/ID 0.006 (hv_pmos table, L 1.6 um) gives
* under 1 % change over the 0.3..1.5 V pin range; saturated down to V_SD ~ 0.25 V, so no
* cascode is needed for a compliance of vcc - 1.0 V
XMPDAC ib_dac pb vcc vcc sg13_hv_pmos w=22u l=1.6u ng=4 m=5 as=5.83p ad=4.18p ps=35.1u pd=23.5u
XMPDIV ib_div pb vcc vcc sg13_hv_pmos w=22u l=1.6u ng=4 m=5 as=5.83p ad=4.18p ps=35.1u pd=23.5u
XMPTA ib_ta pb vcc vcc sg13_hv_pmos w=22u l=1.6u ng=4 m=5 as=5.83p ad=4.18p ps=35.1u pd=23.5u
* wire loads of the three output routes to the consuming blocks
XCDAC ib_dac vss cparasitic c=50f
XCDIV ib_div vss cparasitic c=50f
XCTA ib_ta vss cparasitic c=50f
.ends bias
