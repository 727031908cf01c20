* ta: time amplifier of the TDC (architecture, "Blocks" and "One reference cycle of the TDC").
* C_A and C_B = 4 C_A (cap_cmim) are precharged to vdd while pre is high. C_A is discharged by I_A
* while tin is high; C_B by I_B = I_A/2 from the rise of ckr until pre (a flop inside the TA holds
* the start after ckr falls, so the clock's duty is not in the gain); a comparator fires cmp when
* v(C_B) falls below v(C_A). Gain G = (C_B/C_A)(I_A/I_B) = 4 x 2 = 8; trim tr0..tr15 adds unit currents to I_A:
* n ones give I_A = (24 + n) units, I_B = 16 units, G = 6 + n/4 (the paper "A 7.6-GHz fractional-N
* counter-assisted digital PLL with a time-amplifier-based TDC", sections II.2 and II.5).
* Unit current 1.25 uA = ib/40: I_A = 40 uA at n = 8, a 0.27 V drop on C_A for the longest
* residue (Tc + p = 0.665 ns at 1.6 GHz), so v(C_A) stays >= 0.75 V at slow with trim 16.
* cmp is high from the crossing until pre rises, low otherwise (gated by the start of I_B).
* Pedestal cancellation (design review R3, R18): tin is r*Tc + p wide; ped, from the same chain
* in the residue block, is p wide. During ped a replica of I_A (see "replica of I_A for the
* pedestal" below) discharges C_B = 4 C_A by about three quarters of the pedestal's own step on
* C_A, so a quarter of the pedestal is amplified with the residue instead of all of it.
* Ports: tin ped ckr pre tr0..tr15 (thermometer, LSB first) ib (50 uA sourced in by the bias block)
*        cmp vdd vss
* Device reasons cite the gm/ID tables of sizing/ (mos_sg13_lv_nmos, mos_sg13_lv_pmos, tt, Vds 0.6 V).
* Junctions: 0.34 um source/drain strips, shared between fingers.
.subckt ta tin ped ckr pre tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13 tr14 tr15 ib cmp vdd vss

* ---- capacitors: one 8 x 8 um cap_cmim unit (97 fF: 1.5 fF/um2 + 40 aF/um edge) for C_A,
* four equal units for C_B, so the ratio of 4 is a count of equal units.
* C_A >= 100 fF class: kT/C noise 0.2 mV, under 1 % of the 33 mV a code is on C_A.
XCA va vss cap_cmim w=8u l=8u
XCB1 vb vss cap_cmim w=8u l=8u
XCB2 vb vss cap_cmim w=8u l=8u
XCB3 vb vss cap_cmim w=8u l=8u
XCB4 vb vss cap_cmim w=8u l=8u

* ---- bias: diode of 40 units takes ib = 50 uA; every current source is made of the same unit
* (W 0.6 um, L 2 um, one finger): gm/ID ~ 11 (ID/W 3.1 uA/um at gm/ID 12, L = 1 um, halved at
* L = 2 um), 1.25 uA a unit with Vdsat ~ 0.15 V, so a unit stays saturated at 0.2 V on its drain;
* long L for matching and output resistance. Each unit has a series switch in its
* source (W 0.5 um, L 0.13 um), gate at vdd where always on, so on and trimmed units match.
XMD ib ib sd vss sg13_lv_nmos w=24u l=2u ng=40 as=4.18p ad=4.18p ps=38.5u pd=38.5u
XMDS sd vdd vss vss sg13_lv_nmos w=20u l=0.13u ng=40 as=3.49p ad=3.49p ps=34.4u pd=34.4u

* ---- I_B: 16 units = 20 uA into node xb.
XMB xb ib sb vss sg13_lv_nmos w=9.6u l=2u ng=16 as=1.73p ad=1.73p ps=16u pd=16u
XMBS sb vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1.45p ad=1.45p ps=14.3u pd=14.3u

* ---- I_A: 24 fixed units (30 uA) and 16 trim units (1.25 uA each, gate of the source switch = tr_k)
XMA xa ib sa vss sg13_lv_nmos w=14.4u l=2u ng=24 as=2.55p ad=2.55p ps=23.5u pd=23.5u
XMAS sa vdd vss vss sg13_lv_nmos w=12u l=0.13u ng=24 as=2.12p ad=2.12p ps=21u pd=21u
XMT0 xa ib st0 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT1 xa ib st1 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT2 xa ib st2 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT3 xa ib st3 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT4 xa ib st4 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT5 xa ib st5 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT6 xa ib st6 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT7 xa ib st7 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT8 xa ib st8 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT9 xa ib st9 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT10 xa ib st10 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT11 xa ib st11 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT12 xa ib st12 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT13 xa ib st13 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT14 xa ib st14 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT15 xa ib st15 vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTS0 st0 tr0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS1 st1 tr1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS2 st2 tr2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS3 st3 tr3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS4 st4 tr4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS5 st5 tr5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS6 st6 tr6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS7 st7 tr7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS8 st8 tr8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS9 st9 tr9 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS10 st10 tr10 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS11 st11 tr11 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS12 st12 tr12 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS13 st13 tr13 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS14 st14 tr14 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTS15 st15 tr15 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- replica of I_A for the pedestal: 65 fixed units and 16 trim units of three, the same
* unit device and source switch as I_A's, into node xr: 89 units at trim 8 against I_A's 32,
* three quarters of the whole node ratio C_B/C_A (~3.8; the comparator's input gates and the
* switches' junctions load both nodes alike), so three quarters of the pedestal's step is
* cancelled (design review R10, R18; failure note "tdc: after trim the top code cleared the
* time-out by 0.1..0.4 count"). Not the whole of it: PED comes out wider than TIN's pedestal at
* tt and slow, so the residues within 15..30 ps of the seam are cancelled past zero even at three
* quarters and cross at the start of I_B; cancelling in full widened that to 75 ps at tt and
* 120 ps at slow (failure notes "with the pedestal cancelled in full the comparator fired on its
* release" and "ta: the comparator's third start").
XMR xr ib sr vss sg13_lv_nmos w=39u l=2u ng=65 as=6.95p ad=6.95p ps=63.5u pd=63.5u
XMRS sr vdd vss vss sg13_lv_nmos w=32.5u l=0.13u ng=65 as=5.74p ad=5.74p ps=56u pd=56u
XMR0 xr ib sr0 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR1 xr ib sr1 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR2 xr ib sr2 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR3 xr ib sr3 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR4 xr ib sr4 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR5 xr ib sr5 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR6 xr ib sr6 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR7 xr ib sr7 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR8 xr ib sr8 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR9 xr ib sr9 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR10 xr ib sr10 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR11 xr ib sr11 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR12 xr ib sr12 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR13 xr ib sr13 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR14 xr ib sr14 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMR15 xr ib sr15 vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.31p ad=0.31p ps=3.76u pd=3.76u
XMRS0 sr0 tr0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS1 sr1 tr1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS2 sr2 tr2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS3 sr3 tr3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS4 sr4 tr4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS5 sr5 tr5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS6 sr6 tr6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS7 sr7 tr7 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS8 sr8 tr8 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS9 sr9 tr9 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS10 sr10 tr10 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS11 sr11 tr11 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS12 sr12 tr12 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS13 sr13 tr13 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS14 sr14 tr14 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u
XMRS15 sr15 tr15 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3 as=0.26p ad=0.26p ps=3.3u pd=3.3u

* ---- steering: each source always runs; a pair of switches driven by complementary logic levels
* sends it to its capacitor or to vdd, so xa and xb stay near 0.6 V (the on switch is then the
* source's cascode) and no charge is shared at the switch. gm/ID ~ 12 at L = 0.13 um (ID/W
* 12 uA/um): W = 4 um for I_A = 40 uA at n = 8, W = 2 um for I_B = 20 uA, the same current
* density, so the two sources see the same drain voltage over the same swing of C_A and C_B
* (their ratio stays 2 whatever their output resistance).
XSA va a xa vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSAD vdd tinb xa vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB vb bon xb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSBD vdd bonb xb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the replica's pair: three times XSA and XSAD (W 12 um at 111 uA), about the same current density
XSR vb r xr vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.55p ad=2.55p ps=16.2u pd=16.2u
XSRD vdd pedb xr vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.55p ad=2.55p ps=16.2u pd=16.2u

* ---- precharge: PMOS to vdd while pre is high. B: W 16 um (about 170 ohm at Vsg 1.2 V, from ID/W
* 34 uA/um at Vsg 0.73 V, L = 0.13 um): tau 70 ps on C_B, so 0.4 V settles to 1 mV in 0.45 ns, a
* time-out's single count. A: a quarter of B, the same tau on C_A and the same kick per farad.
XPA va preb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
XPB vb preb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u

* ---- drive of the switches: kit standard cells (the kit's transistors) and two hand-sized devices.
* The flop (D = vdd, reset while pre is high) holds I_B on from the rise of ckr until pre.
XIP preb pre vdd vss sg13g2_inv_4
* tin input: a low-threshold inverter (~0.45 V: NMOS 1 um, PMOS 0.5 um, the smallest load on the
* residue's gate), since the pulse of the smallest residues has slow edges; what follows sees
* clean full-swing edges, and the width above a fixed low level moves one for one with the residue.
XNT1 tinb tin vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT1 tinb tin vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The on switch takes a = not tinb, the dummy tinb itself: the dummy lets go one gate before the
* on switch takes over (a fixed loan of charge from C_A each pulse, the same for every residue),
* and at the end the on switch lets go first (xa then dips and is refilled from vdd, not from C_A).
XIT2 a tinb vdd vss sg13g2_inv_2
* ped input: the same two stages twice over (NMOS 2 um, PMOS 1 um; kit inv_4), into the
* replica's switches of three times the width
XNT2 pedb ped vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPT2 pedb ped vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT3 r pedb vdd vss sg13g2_inv_4
XFF q ckr vdd preb vdd vss sg13g2_dfrbpq_1
* I_B starts at the rise of ckr itself (nor then inverter, the same two gates as tin's path to the
* on switch), not a clock-to-Q later, and the flop holds it after ckr falls.
XNB bonb ckr q vdd vss sg13g2_nor2_1
XIB bon bonb vdd vss sg13g2_inv_2

* ---- comparator: its inputs sit at 0.75..1.2 V, close to vdd: a resistor-loaded NMOS preamp,
* then a folded cascode (NMOS pair whose drains f1, f2 fold into PMOS cascodes, NMOS mirror at
* the bottom); out rises when vb < va. The ramp at the crossing is only I_B/C_B = 50 mV/ns, so
* the delay is set by the current the fold delivers into out against out's capacitance. out
* rests on a clamp that follows the read-out inverter's own threshold (see "Out stage") and is
* held there, not at vss, until I_B starts: the release puts no edge on out, so a cycle with a
* small "not crossed" input at CKR does not fire on its release (failure notes "ta: with the
* pedestal cancelled in full the comparator fired on its release" and "ta: the comparator fires
* on its release at fast transistors and 125 C"), and the smallest residue sees the same
* comparator as the largest.
* Preamp: NMOS pair with rppd loads (5 kohm: 18 squares of 260 ohm at w 1 um), gain ~3 (1.8..3.2
* over tt, slow, fast and the hot crossings). The load's drop must stay under the pair's Vgs less
* its Vds for saturation: 8 kohm dropped 0.4..0.5 V at 125 C with fast devices, where the pair
* went into triode at an input near vdd and the gain fell to 0.24.
* Pair: gm/ID ~ 15 (weak inversion, ID/W 4.8 uA/um at L = 0.26 um): W 12 um at 50 uA a side;
* L = 0.26 um for offset. It is also the only load on C_A and C_B: its gate capacitance is in
* both, and the B input stays on until the crossing.
XM1 p1 va tail vss sg13_lv_nmos w=12u l=0.26u ng=4 as=2.55p ad=2.55p ps=16.7u pd=16.7u
XM2 p2 vb tail vss sg13_lv_nmos w=12u l=0.26u ng=4 as=2.55p ad=2.55p ps=16.7u pd=16.7u
XRL1 vdd p1 vss rppd w=1u l=18u
XRL2 vdd p2 vss rppd w=1u l=18u
* Tail: 80 units (100 uA); Vdsat ~ 0.2 V keeps it saturated down to an input of 0.72 V.
XMC tail ib sc vss sg13_lv_nmos w=48u l=2u ng=80 as=8.26p ad=8.26p ps=76.1u pd=76.1u
XMCS sc vdd vss vss sg13_lv_nmos w=40u l=0.13u ng=80 as=6.89p ad=6.89p ps=68u pd=68u
* Second stage pair (inputs p2, p1 near 0.85 V): gm/ID ~ 14 at L = 0.13 um (ID/W 8 uA/um):
* W 6 um at 50 uA a side, small to keep the preamp's pole fast.
XM3 f1 p2 tail2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10u pd=10u
XM4 f2 p1 tail2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10u pd=10u
XMC2 tail2 ib sc2 vss sg13_lv_nmos w=48u l=2u ng=80 as=8.26p ad=8.26p ps=76.1u pd=76.1u
XMC2S sc2 vdd vss vss sg13_lv_nmos w=40u l=0.13u ng=80 as=6.89p ad=6.89p ps=68u pd=68u
* Fold sources: 120 uA each (more than the whole tail, so a cascode never starves), twice a PMOS
* diode fed by 48 units (60 uA); gm/ID ~ 8 at L = 0.52 um (ID/W 4.4 uA/um): 14 um a 60 uA, Vdsat ~ 0.2 V.
XMPB pbias ib spb vss sg13_lv_nmos w=28.8u l=2u ng=48 as=5p ad=5p ps=46.1u pd=46.1u
XMPBS spb vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=48 as=4.17p ad=4.17p ps=41.2u pd=41.2u
XPPB pbias pbias vdd vdd sg13_lv_pmos w=14u l=0.52u ng=2 as=3.57p ad=3.57p ps=22u pd=22u
XPF1 f1 pbias vdd vdd sg13_lv_pmos w=28u l=0.52u ng=4 as=5.95p ad=5.95p ps=36.7u pd=36.7u
XPF2 f2 pbias vdd vdd sg13_lv_pmos w=28u l=0.52u ng=4 as=5.95p ad=5.95p ps=36.7u pd=36.7u
* Cascodes: gm/ID ~ 9 at L = 0.13 um (ID/W 12 uA/um): W 6 um at 70 uA, small for the capacitance
* at out. Their gate vcp comes from a long narrow diode (16 units, 20 uA, W 0.5 um, L 0.52 um):
* vcp sits low (~0.1 V at slow), so f1, f2 sit ~0.3 V under vdd, over the fold sources' Vdsat:
* a W 1 um, L 0.13 um diode left f1, f2 0.10..0.14 V under vdd at slow, where the fold sources
* ran in triode and took most of the second pair's signal current away from out (failure note
* "ta: the comparator's third start", its runs).
XPC1 d1 vcp f1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10u pd=10u
XPC2 out vcp f2 vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.53p ad=1.53p ps=10u pd=10u
XPCD vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=0.52u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCB vcp ib scb vss sg13_lv_nmos w=9.6u l=2u ng=16 as=1.73p ad=1.73p ps=16u pd=16u
XMCBS scb vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1.45p ad=1.45p ps=14.3u pd=14.3u
* Bottom mirror: gm/ID ~ 6 at L = 0.26 um (ID/W 39 uA/um at 70 uA): W 1.8 um, small for out.
XN1 d1 d1 vss vss sg13_lv_nmos w=1.8u l=0.26u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XN2 out d1 vss vss sg13_lv_nmos w=1.8u l=0.26u as=0.612p ad=0.612p ps=4.28u pd=4.28u
* Out stage. The clamp is a follower from vdd (XNCL) whose gate is the read-out inverter's own
* output outb: out rises until outb, falling, holds XNCL's source at the current it must source,
* so out settles on the inverter's own transfer curve, where outb = out + Vgs(XNCL), under the
* inverter's threshold at every corner (it tracks the threshold by construction; no bias sets
* it). A fixed sink of one unit (1.25 uA) keeps XNCL on at a balanced input; the comparator
* must source it before out leaves the clamp (a few mV of crossed input at most), so one unit, the
* least the unit source gives.
* XNCL W 1 um: its gate-source capacitance sits between out and outb, which move opposite ways,
* so it counts several times over at out; the narrow device also rests out a little further
* under the threshold.
XNCL vdd outb out vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK out ib sk vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKS sk vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Reset: while I_B is off (bonb high) a further 24 units (30 uA) sink from out through a switch
* at out (W 1 um, so out carries one small drain; its gate's fall at the release kicks out down,
* the safe way). The clamp holds out through the reset as well, so the release at the start of
* I_B moves out by a few tens of mV only and puts no edge into the read-out. 30 uA brings out
* (~20 fF with the read-out's Miller part) from vdd, where the feedback device held it after
* the last crossing, back to the clamp within ~0.7 ns of pre's rise; a third of it was too slow
* at slow (out still near the threshold at the next CKR).
XMRTW out bonb drt vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT drt ib srt vss sg13_lv_nmos w=14.4u l=2u ng=24 as=2.55p ad=2.55p ps=23.5u pd=23.5u
XMRTS srt vdd vss vss sg13_lv_nmos w=12u l=0.13u ng=24 as=2.12p ad=2.12p ps=21u pd=21u
* Read-out inverter skewed low (threshold 0.45..0.53 V over the corners: NMOS 2 um against
* PMOS 0.5 um, minimum L): its NMOS is the clamp's reference, so a skew moves the clamp with
* it. Not smaller: outb drives XNCL's gate and the cmp gate, and a half-size inverter made the
* delay longer.
XNI outb out vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPI outb out vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cmp = crossed and started: NOR of outb and bonb; nor2_2 drives the counter's input.
XNC cmp outb bonb vdd vss sg13g2_nor2_2
* Positive feedback from cmp itself (inverted by a kit inv_1, 2.5 fF more on cmp): once cmp has
* fired, a PMOS (W 0.5 um) from vdd pushes out on up and holds it; before the start of I_B, cmp
* is low and the device is off, so it cannot latch a release.
XIFB cmpb cmp vdd vss sg13g2_inv_1
XPFB out cmpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ta
