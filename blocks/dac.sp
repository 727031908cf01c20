* dac: 10-bit binary tail-current DAC for the dco's latch tails. A PTAT reference, a replica of
* the dco's main-tail reference (I0 = V_T ln 8 / R, same devices, same rppd), sets a 0.25 uA
* unit at tt; bit k switches 2^k units into a summing PMOS diode whenever ck = 0, and a 6:16
* PMOS mirror sources the sum out of itail. So itail = (1023 - code) x 96 nA at tt: 98 uA at
* code 0 (the most latch current, lowest dco frequency) and 0 at code 1023 (highest);
* monotonic by construction (binary units of one device, one summing node). With the main
* tails and the latch tails both V_T ln 8 / R, the latch's share of a stage, hence the DAC
* span, holds over the corners (the design review, R5): the latch current against the
* vcc-driven main tail had fallen 0.7x at fast.
* Measured (DC at every code, tt, schematic, bias block on ib, itail into the dco's diode
* device): 97.9 uA at code 0, 0.03 nA at 1023, 95.7 nA an LSB; monotonic, steps 0.995..1.013
* LSB (no mismatch in that run; slow and fast not run). In the dco bench K_D is 0.42 /
* 0.30 / 0.54 MHz a code at tt / slow / fast (4.0 GHz setting; slow from the run before the
* last bank trim), under the 1 MHz step.
* Ports: c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib itail vcc vdd vss (unchanged)
*   c9..c0 code, binary, LSB c0, vdd-level logic
*   ib     the bias block's 50 uA, ended in an hv NMOS diode like its other consumers'; the
*          DAC's current no longer comes from it
*   itail  current OUT of this block from vcc into the dco's hv NMOS diode (pin near 0.9 V)
.subckt dac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib itail vcc vdd vss

* ---- ib: the bias block's current into an 8u/0.45u hv NMOS diode (as the divider ends its
* ib), inside the bias block's 0.3..1.5 V pin range ----
XMIB ib ib vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- PTAT reference: the dco's reference cell, device for device (see blocks/dco.sp for each
* size's reason): Q1 and Q2 (Nx = 8) at 51 uA each, V_T ln 8 on a 1.10 kohm rppd of 2 um width,
* series diodes Q3 and Q4 for Q2's V_CE, 10u/0.5u hv PMOS mirror, the same start-up ----
XQR1 qa qa vss vss npn13G2 Nx=1
XQR2 qc qa er vss npn13G2 Nx=8
XRR er vss vss rppd w=2u l=8.3u b=0
XQR3 qb qb qc vss npn13G2 Nx=1
XQR4 qd qd qa vss npn13G2 Nx=1
XMR1 qb qb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=20.7u pd=10.4u
XMR2 qd qb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=20.7u pd=10.4u
XCQB qb vcc cparasitic c=10f
* start-up sense: the dco senses its tail diode; here a leg of 4 PMOS units into 4 units of
* 5u/0.45u hv NMOS (XMSD) stands in for it, so the start-up is the dco's (the unit diode XMRD
* below, 200 gates on one line, would sense too slowly: su took 9 ns in an explore run)
XMR4 ns qb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 m=4 as=3.4p ad=1.9p ps=20.7u pd=10.4u
XMSD ns ns vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSU1 qb su qa vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSU2 su ns vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSU3 su vss vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCSU vcc su cap_cmim w=5.8u l=5.8u

* ---- unit reference: one PMOS unit (51 uA at tt) into 200 units of 1u/3u hv NMOS, 0.25 uA a
* unit in moderate inversion (gm/ID about 15, hv NMOS at L = 1.8 um and longer, gm/ID table) ----
XMR3 nr qb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=20.7u pd=10.4u
XMRD nr nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=200 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- binary unit sinks: bit k is 2^k units (0.25 uA each) ----
XMU0 d0 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1 d1 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 d2 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 d3 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 d4 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU5 d5 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU6 d6 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7 d7 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU8 d8 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=256 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU9 d9 nr vss vss sg13_hv_nmos w=1u l=3u ng=1 m=512 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- series switches: hv NMOS 1u/0.45u a unit, gate at vdd when the bit is 0; the unit's drain
* then sits at 0.49 V (DC check, tt), over its 0.15 V saturation voltage (2/(gm/ID)) ----
XMS0 s n0 d0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 s n1 d1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 s n2 d2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 s n3 d3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 s n4 d4 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 s n5 d5 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 s n6 d6 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 s n7 d7 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 s n8 d8 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=256 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS9 s n9 d9 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=512 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- code inverters: 1u/0.5u lv devices, each drives at most 512 um of switch gate
* statically (gm/ID table) ----
XIP0 n0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN0 n0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 n1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN1 n1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2 n2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN2 n2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP3 n3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN3 n3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP4 n4 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN4 n4 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP5 n5 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN5 n5 c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP6 n6 c6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN6 n6 c6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP7 n7 c7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN7 n7 c7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP8 n8 c8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN8 n8 c8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP9 n9 c9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN9 n9 c9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- summing diode and output mirror: hv PMOS 2u/2u units, 16 in the diode, 6 out (6:16: 98 uA
* at code 0 at tt, under the latch's 104 uA hold point, see blocks/dco.sp);
* at the full 256 uA a diode unit carries 16 uA (4 uA/um: strong inversion on the hv PMOS
* gm/ID table at L = 1.6 um; V_SG 1.7 V in the DC check at tt, still 0.3 V over the switches'
* drains); L = 2 um for output resistance at itail's 1.6 V of V_SD ----
XMP0 s s vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 itail s vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire load (estimated) on the summing node and the output toward the dco
XWS s vss cparasitic c=10f
XWO itail vss cparasitic c=10f
.ends dac
