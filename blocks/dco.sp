* dco: three-stage differential ECL ring oscillator on npn13G2. Each stage is a differential
* pair with cascodes (bases on vcc), rppd collector loads, a cross-coupled pair (latch) on the
* loads, and emitter followers with current-sink pull-downs; three non-inverting stages with
* one crossed connection ring.
* Coarse tuning: a binary switched cap_cmim bank on both load nodes of every stage, band b4..b0
* (32 bands, band 0 lowest frequency, band 31 highest). Fine tuning: the latch tail current,
* which the dac delivers on itail; more latch current means more regeneration a stage, hence a
* longer stage delay and a lower frequency (DAC code 1023 gives no latch current: highest).
* Ports: op on b0 b1 b2 b3 b4 itail vcc vdd vss
*   op/on  ECL outputs of stage 3's followers (high about vcc - V_BE), driving the divider's
*          ckp/ckn
*   b0..b4 band, binary, vdd-level logic (a 1 removes that bit's caps)
*   itail  current INTO this block, sourced by the dac from vcc, sunk here by an hv NMOS diode
*          (pin near 0.9 V); 0..98 uA at tt; each stage's latch tail mirrors it 1:1
*   vcc 2.5 V (ring), vdd 1.2 V (band inverters), vss
* Reference (the design review, R5): the main tails and the followers' sinks mirror one PTAT
* current made here, I0 = V_T ln 8 / R with R an rppd of the loads' width, and the dac makes
* its latch current from a replica of the same cell. So the swing I R_L = V_T ln 8 (R_L/R)
* is a fixed multiple of V_T (0.5 V at 27 C) whatever the rppd corner and vcc, the stage's
* gain (swing / V_T) holds over the corners, and the latch-to-tail current ratio does too.
* V_CE: the cascodes hold the pairs' collectors at vcc - V_BE, so a pair sees about one V_BE
* and the cascodes and followers V_BE plus the swing (a plain ECL pair sees 2 V_BE, over the
* 1.6 V rating: the failure note on the pair's V_CE); the dco bench prints the largest V_CE
* of every npn13G2 here and in the dac at each corner against the kit's vce_max.
* Measured (dco bench, schematic, divider and c2c load; signoff sim at tt and fast, slow from
* the waveforms of a signoff sim run stopped by its 30-minute limit after the 64 band points):
*   tt 2159..5766 MHz, least overlap 59.5 %, channel band step <= 3.52 %, K_D 0.42 MHz a code,
*      largest V_CE 1.35 V, dco + dac 16.9 mW;
*   slow 1743..4574 MHz, 59.9 %, <= 3.67 %, largest V_CE 1.42 V;
*   fast 2722..7275 MHz, 63.4 %, <= 3.05 %, K_D 0.54 MHz a code, largest V_CE 1.29 V.

* ---- band bank on one load node: cap_cmim to an lv NMOS switch to vss (the switch sits on the
* cap's ground side, the load node sits near vcc). Gate g high = cap on. ----
.subckt dco_bank x g0 g1 g2 g3 g4 vss
* caps: binary areas at 1.5 fF/um2 (kit figure), 5.94 fF unit (1.99 x 1.99 um); the bank adds
* ~185 fF to a load node, which spans the frequency 2.6:1 with the latch at tt, the range the
* 1.56:1 corner spread of the PTAT-referenced ring needs (explore runs at tt, slow, fast:
* about 1.3 ps of period per fF of load node on 500 ohm); bits 2, 3, 4 are 3.3 %, 4.5 %, 3.6 %
* under binary: their switches' shared drains leave less junction in series when off, so
* they swing more cap than a binary share (steps measured at slow and fast, failure note on
* the bit-2 step)
XC0 x s0 cap_cmim w=1.99u l=1.99u
XC1 x s1 cap_cmim w=1.99u l=3.98u
XC2 x s2 cap_cmim w=3.98u l=3.85u
XC3 x s3 cap_cmim w=3.98u l=7.6u
XC4 x s4 cap_cmim w=7.96u l=7.67u
* switches: 1 um of lv NMOS a 5.9 fF unit; on-resistance about 1 kohm um at V_GS = 1.2 V
* (gm/ID table, 375 uA/um saturated) keeps R_on C at 6 ps, under 1/10 of a 3 GHz radian;
* width doubles with the cap; off, ~1 fF/um of drain in series leaves ~1/6 of the cap
XS0 s0 g0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1 s1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 s2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XS3 s3 g3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XS4 s4 g4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
* fixed cap: 45 fF (5.48 x 5.48 um) puts the top band (all switches off) near 5.8 GHz at tt,
* so slow's top stays over 4.0 GHz (explore runs: 60 fF gave 4.9 GHz at tt with these sinks)
XCF x vss cap_cmim w=5.48u l=5.48u
.ends dco_bank

* ---- one ECL stage: inputs inp/inn, outputs outp/outn (non-inverting) ----
.subckt dco_stage inp inn outp outn nt nl g0 g1 g2 g3 g4 vcc vss
* loads: 500 ohm (260 ohm/sq kit figure: 3.6u/2u plus heads), 1.0 mA tail at tt gives 0.5 V
* swing; the PTAT tail makes it 0.39 V at -40 C and 0.66 V at 125 C (V_T ln 8 x R_L / R)
XRLP vcc xp vss rppd w=2u l=3.6u b=0
XRLN vcc xn vss rppd w=2u l=3.6u b=0
* cascodes: Nx=1 at 1.0 mA, fT 370 GHz (fT against collector current, sizing table); bases
* on vcc keep the pair's V_CE near one V_BE
XQCP xn vcc cp vss npn13G2 Nx=1
XQCN xp vcc cn vss npn13G2 Nx=1
* pair: Nx=1 at 1.0 mA (fT 370 GHz, sizing table; the ECL stage table gives 2.8 ps a stage)
XQP cp inp e vss npn13G2 Nx=1
XQN cn inn e vss npn13G2 Nx=1
* tail: 20 units of the reference diode's device (5:1 on its 4 units), 1.0 mA at tt at gm/ID
* 7.6 (10 uA/um at L = 0.45 um, gm/ID table); V_DS about 0.7 V against a 0.3 V saturation
* voltage
XMT e nt vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=20 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* latch: Nx=1; its tail mirrors itail 1:1 (0..98 uA at tt, 10 % of the tail) and sets the fine
* tuning: the DAC span is 8..18 % a band (explore runs at the three corners; 80 uA gave 6..15 %);
* it stays under I_L R_L = 2 V_T (104 uA at tt), where the latch alone would hold a state
XQLP xn xp el vss npn13G2 Nx=1
XQLN xp xn el vss npn13G2 Nx=1
XML el nl vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* followers: Nx=1 at 0.4 mA (fT 290 GHz, sizing table); the sinks are 8 units of the reference
* diode's device (2:1 on its 4 units) in one 8-finger device, shared drains keeping its
* junction to 7.6 um2; a current sink holds the follower's gm over vcc and rppd (R5)
XQFP vcc xp outp vss npn13G2 Nx=1
XQFN vcc xn outn vss npn13G2 Nx=1
XMFP outp nt vss vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1 as=9.1p ad=7.6p ps=53.6u pd=43u
XMFN outn nt vss vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1 as=9.1p ad=7.6p ps=53.6u pd=43u
* band banks on both load nodes
XBP xp g0 g1 g2 g3 g4 vss dco_bank
XBN xn g0 g1 g2 g3 g4 vss dco_bank
* wire loads (estimated): 5 fF a load node, 5 fF a follower output
XWXP xp vss cparasitic c=5f
XWXN xn vss cparasitic c=5f
XWOP outp vss cparasitic c=5f
XWON outn vss cparasitic c=5f
.ends dco_stage

.subckt dco op on b0 b1 b2 b3 b4 itail vcc vdd vss
* ---- PTAT reference: I0 = V_T ln 8 / R, 51 uA at tt (56 mV on R in the DC check) ----
* Q1 diode and Q2 (Nx=8, 8x the emitter) at equal currents, held equal by a PMOS mirror; the
* V_BE difference V_T ln 8 falls on R. Nx = 1 and 8 at 51 uA sit far below high injection
* (fT table, sizing), so their V_BE difference is V_T ln 8 within 5 %.
XQR1 qa qa vss vss npn13G2 Nx=1
XQR2 qc qa er vss npn13G2 Nx=8
* R: 1.10 kohm, rppd of the loads' width (2 um; R = 257 l/w + 70/w, rppd fit of the HBT sizing
* script), so the tails' I x R_L does not see the rppd corner
XRR er vss vss rppd w=2u l=8.3u b=0
* Q3, Q4: diodes in series with both legs: Q2's V_CE is vcc - V_SG - V_BE (0.55..0.82 V in the
* DC check at the corners) where a lone Q2 would see 1.7 V at vcc + 5 %, over the 1.6 V rating;
* both legs stacked alike keep the PMOS pair at equal V_SD
XQR3 qb qb qc vss npn13G2 Nx=1
XQR4 qd qd qa vss npn13G2 Nx=1
* PMOS mirror: hv PMOS 10u/0.5u, 51 uA at V_SG about 1.0 V (DC check); short L for a small gate
* line (the core settles in ~2 ns after the supply), XMR3 is 4 units: 200 uA into XMB
XMR1 qb qb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=20.7u pd=10.4u
XMR2 qd qb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=20.7u pd=10.4u
XMR3 nt qb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 m=4 as=3.4p ad=1.9p ps=20.7u pd=10.4u
XCQB qb vcc cparasitic c=10f
* start-up: with the core off, su is high (XCSU follows the supply ramp, XMSU3 holds it) and
* XMSU1 pulls current out of the PMOS gate line into Q1; once the tail diode nt carries its
* current, XMSU2 (2 units of the diode's device, ~100 uA against XMSU3's ~10 uA) pulls su to
* vss and XMSU1 is off (V_GS = -V_BE). It senses current, not V_BE: the diodes' voltage alone
* (1.1 V at nA) does not tell a stuck core from a running one (failure note on the reference
* start-up).
XMSU1 qb su qa vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSU2 su nt vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSU3 su vss vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCSU vcc su cap_cmim w=5.8u l=5.8u
* tail diode: 4 units of 5u/0.45u hv NMOS, 50 uA each at gm/ID 7.6 (gm/ID table)
XMB nt nt vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* ---- itail: the dac's current into a diode of the latch tails' unit (1:1 mirrors) ----
XMD itail itail vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* ---- band inverters: a 0 puts that bit's caps on (band 0 = all caps = lowest frequency);
* 2u/1u lv devices drive up to 96 um of switch gate statically (gm/ID table) ----
XIP0 g0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN0 g0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP1 g1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN1 g1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 g2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN2 g2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP3 g3 b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN3 g3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP4 g4 b4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN4 g4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- the ring: three non-inverting stages, stage 1 fed crossed from stage 3 ----
* wire loads (estimated): stage 1's positive output runs to stage 2 the long way round the
* bank (2 fF more than its pair); layout is never exactly symmetric, and this one known
* difference gives the supply ramp a differential kick to start from
XWA a1p vss cparasitic c=2f
X1 on op a1p a1n nt itail g0 g1 g2 g3 g4 vcc vss dco_stage
X2 a1p a1n a2p a2n nt itail g0 g1 g2 g3 g4 vcc vss dco_stage
X3 a2p a2n op on nt itail g0 g1 g2 g3 g4 vcc vss dco_stage
.ends dco
