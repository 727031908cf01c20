* div: CML master-slave divide-by-2 on npn13G2. The master latch tracks while ckp is high and
* gives I (ip/in); the slave tracks while ckn is high and gives Q (qp/qn); the slave's output,
* crossed, is the master's data, so each latch toggles once an input cycle and Q lags I by a
* quarter of the output period. Outputs are CML at vcc (rppd loads), about 0.3 V each side.
* Input ckp/ckn: the dco's ECL follower outputs, common mode about vcc - 1.2 V, 0.3..0.5 V each
* side; they drive the clock pairs directly (no level shift: the clock pairs keep V_CB <= 0 at
* every corner, see the headroom line below). ib: 50 uA from the bias block into a diode here,
* mirrored 1:20 into each latch tail.
* Ports: ckp ckn ip in qp qn ib vcc vss
* Headroom at vcc = 2.5 V, 27 C: data-pair emitters vcc - 0.9 = 1.6 V; clock high 1.5 V, so the
* clock pairs stay out of saturation; tails at 1.5 - 0.88 = 0.6 V (0.43 V at slow), over the
* mirror's 0.2 V V_DSsat. V_CE of every npn13G2 stays below 1.4 V at the fast corner (vcc + 5 %),
* inside its 1.6 V rating. The kit's npn13G2 mismatch is per instance (10 % of area), whatever Nx.
.subckt div ckp ckn ip in qp qn ib vcc vss

* ---- bias: 50 uA diode, 1:20 mirror to each latch tail (1.0 mA a latch) ----
* diode: sg13_hv_nmos 8u/0.45u, 6.25 uA/um: V_GS = 0.78 V (inside the bias block's 0.3..1.2 V),
* gm/ID = 9.4, so V_DSsat is near 0.2 V (hv_nmos gm/ID table, L = 0.45 um)
XMB ib ib vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* master tail: 20 units of the diode's device, 1.0 mA; the 0.2 V V_DSsat fits under the tail
* node's 0.43 V at the slow corner. 1.0 mA: Nx=1 at fT 372 GHz, 90 % of its peak (HBT fT table)
XMTM tm ib vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* slave tail: equal to the master's, so both latches switch alike (quadrature)
XMTS ts ib vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- master latch: tracks on ckp, data = slave output crossed (qn -> D+, qp -> D-) ----
* clock pair: Nx=1 at 1.0 mA: CML stage delay 2.8 ps against 2.2 ps at 2 mA (HBT delay table,
* Nx=1), so a 125 ps half cycle is ample at half the current; V_BE 0.88 V (HBT fT table)
XQMC1 mta ckp tm vss npn13G2 Nx=1
XQMC2 mhb ckn tm vss npn13G2 Nx=1
* track pair: Nx=1, same current as the clock pair
XQMT1 in qn mta vss npn13G2 Nx=1
XQMT2 ip qp mta vss npn13G2 Nx=1
* hold pair (cross-coupled): Nx=1, equal to the track pair so tracking and holding are balanced
XQMH1 in ip mhb vss npn13G2 Nx=1
XQMH2 ip in mhb vss npn13G2 Nx=1
* loads: rppd 1u x 1.0u, 258 ohm of body plus two 35 ohm heads = 328 ohm (rppd sheet and head
* resistance, kit figure); x 0.95 mA = 0.31 V each side, enough for the c2c and the next latch
XRMP vcc ip vss rppd w=1u l=1.0u
XRMN vcc in vss rppd w=1u l=1.0u

* ---- slave latch: tracks on ckn, data = master output (ip -> D+, in -> D-) ----
* every slave device equals its master counterpart, one for one: I and Q stay 90 deg apart only
* if the two latches switch alike
* clock pair: Nx=1 at 1.0 mA, as the master's
XQSC1 sta ckn ts vss npn13G2 Nx=1
XQSC2 shb ckp ts vss npn13G2 Nx=1
* track pair and hold pair: Nx=1, as the master's
XQST1 qn ip sta vss npn13G2 Nx=1
XQST2 qp in sta vss npn13G2 Nx=1
XQSH1 qn qp shb vss npn13G2 Nx=1
XQSH2 qp qn shb vss npn13G2 Nx=1
* loads: 328 ohm rppd, as the master's
XRSP vcc qp vss rppd w=1u l=1.0u
XRSN vcc qn vss rppd w=1u l=1.0u

* ---- estimated wire loads: 3 fF each output net (about 20 um of metal between the latches),
* 2 fF on each emitter node ----
XCW1 ip vss cparasitic c=3f
XCW2 in vss cparasitic c=3f
XCW3 qp vss cparasitic c=3f
XCW4 qn vss cparasitic c=3f
XCW5 mta vss cparasitic c=2f
XCW6 mhb vss cparasitic c=2f
XCW7 sta vss cparasitic c=2f
XCW8 shb vss cparasitic c=2f
.ends div
