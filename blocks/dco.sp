* dco: three-stage differential ECL ring oscillator on npn13G2. Each stage is a differential
* pair with cascodes (bases on vcc), rppd collector loads, a cross-coupled pair (latch) on the
* loads, and emitter followers; three non-inverting stages with one crossed connection ring.
* Coarse tuning: a binary switched cap_cmim bank on both load nodes of every stage, band b4..b0
* (32 bands, band 0 lowest frequency, band 31 highest). Fine tuning: the latch tail current,
* which the dac delivers on itail; more latch current means more regeneration a stage, hence a
* longer stage delay and a lower frequency (DAC code 1023 gives no latch current: highest).
* Ports: op on b0 b1 b2 b3 b4 itail vcc vdd vss
*   op/on  ECL outputs of stage 3's followers (high about vcc - 0.9 V, about 0.3 V each side,
*          0.56..0.64 V differential peak to peak), driving the divider's ckp/ckn
*   b0..b4 band, binary, vdd-level logic (a 1 removes that bit's caps)
*   itail  current INTO this block, sourced by the dac from vcc, sunk here by an hv NMOS diode
*          (pin near 0.93 V at 79 uA); 0..79 uA; each stage's latch tail mirrors it 1:1
*   vcc 2.5 V (ring), vdd 1.2 V (band inverters), vss
* The main tails and followers do not use itail: they run from a reference made here, an rppd
* resistor from vcc into an hv NMOS diode, so the swing (I x R) holds over the rppd corners.
* V_CE: the cascodes hold the pairs' collectors at vcc - V_BE, so a pair sees about one V_BE
* (1.12..1.17 V in the explore run at tt; not yet measured at vcc + 5 %) and the cascodes and
* followers V_BE plus the swing (a plain ECL pair sees 2 V_BE = 1.8..1.9 V, over the 1.6 V
* rating: ECL stage table, sizing).
* Measured (dco bench, tt, schematic, divider and c2c load): 2373 MHz (band 0, code 0) to
* 5664 MHz (band 31, code 1023); bands 1.9..3.5 % apart, each band's DAC span 7.2..13.3 %;
* K_D 0.32 MHz per code at 4.0 GHz (band 20); 14.3 mW with the dac. Same bench outside signoff:
* slow 1719..4115 MHz, least overlap 66 %; fast 3248..7692 MHz, band 0 above 3.2 GHz and the
* DAC span of bands 24..31 down to 0.9..3.6 %, so they do not overlap (open: range and top
* span at fast, see the failure notes).

* ---- band bank on one load node: cap_cmim to an lv NMOS switch to vss (the switch sits on the
* cap's ground side, the load node sits near vcc). Gate g high = cap on. ----
.subckt dco_bank x g0 g1 g2 g3 g4 vss
* caps: binary areas at 1.5 fF/um2 (kit figure), 5.3 fF unit (1.83 x 1.83 um); the bank adds
* ~165 fF to a load node, which spans the period 2.4:1 with the latch (ring frequency against
* node C, explore runs: about 1.3 ps of period per fF of load node on 500 ohm)
XC0 x s0 cap_cmim w=1.83u l=1.83u
XC1 x s1 cap_cmim w=1.83u l=3.66u
XC2 x s2 cap_cmim w=3.66u l=3.66u
XC3 x s3 cap_cmim w=3.66u l=7.32u
XC4 x s4 cap_cmim w=7.32u l=7.32u
* switches: 1 um of lv NMOS a 5.3 fF unit; on-resistance about 1 kohm um at V_GS = 1.2 V
* (gm/ID table, 375 uA/um saturated) keeps R_on C at 5 ps, under 1/10 of a 3 GHz radian;
* width doubles with the cap; off, ~1 fF/um of drain in series leaves ~1/6 of the cap
XS0 s0 g0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1 s1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 s2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XS3 s3 g3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XS4 s4 g4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
* fixed cap: 60 fF (6.3 x 6.3 um) puts the top band (all switches off) near 5.5 GHz
XCF x vss cap_cmim w=6.3u l=6.3u
.ends dco_bank

* ---- one ECL stage: inputs inp/inn, outputs outp/outn (non-inverting) ----
.subckt dco_stage inp inn outp outn nt nl g0 g1 g2 g3 g4 vcc vss
* loads: 500 ohm (260 ohm/sq kit figure: 3.6u/2u plus heads), 1.0 mA tail gives 0.5 V swing
XRLP vcc xp vss rppd w=2u l=3.6u b=0
XRLN vcc xn vss rppd w=2u l=3.6u b=0
* cascodes: Nx=1 at 1.0 mA, fT 370 GHz (fT against collector current, sizing table); bases
* on vcc keep the pair's V_CE near one V_BE
XQCP xn vcc cp vss npn13G2 Nx=1
XQCN xp vcc cn vss npn13G2 Nx=1
* pair: Nx=1 at 1.0 mA (fT 370 GHz, sizing table; the ECL stage table gives 2.8 ps a stage)
XQP cp inp e vss npn13G2 Nx=1
XQN cn inn e vss npn13G2 Nx=1
* tail: 20 units of the reference diode's device, 1.0 mA at gm/ID 7.6 (10 uA/um at L = 0.45 um,
* gm/ID table); V_DS about 0.7 V against a 0.3 V saturation voltage
XMT e nt vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=20 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* latch: Nx=1; its tail mirrors itail 1:1 (0..79 uA) and sets the fine tuning: 79 uA, 8 % of
* the tail, slows a stage 7..13 % (explore runs: 60 uA gave 5..9 %, 120 uA 10..17 %)
XQLP xn xp el vss npn13G2 Nx=1
XQLN xp xn el vss npn13G2 Nx=1
XML el nl vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* followers: Nx=1 at 0.42 mA (fT 290 GHz, sizing table); 3.8 kohm rppd pull-down
* (0.5u x 7u, 260 ohm/sq) from the 1.6 V output level, lighter than an NMOS sink's drain
XQFP vcc xp outp vss npn13G2 Nx=1
XQFN vcc xn outn vss npn13G2 Nx=1
XRFP outp vss vss rppd w=0.5u l=7u b=0
XRFN outn vss vss rppd w=0.5u l=7u b=0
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
* ---- reference for the main tails and followers: 100 uA ----
* 15.4 kohm rppd (0.5u x 29.6u at 260 ohm/sq, kit figure) from vcc over the diode's 0.84 V
XRB vcc nt vss rppd w=0.5u l=29.6u b=0
* diode: 2 units of 5u/0.45u hv NMOS, 50 uA each at gm/ID 7.6 (gm/ID table)
XMB nt nt vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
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
