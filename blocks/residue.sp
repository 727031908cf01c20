* residue: the TDC's residue pulse former (architecture, "Block diagram", "One reference cycle of
* the TDC"; design review R3 and R4).
* TIN = (CKR xor REFd) and REFd; while REFd is high that is REFd and not CKR: one nor gate of
* refd_b (= not REFd) and ckr. PED is a pulse of the pedestal's width from the same REFd edge,
* the TA's cancellation input (design review R3).
* Where the pedestal comes from. The counter's REF retimer takes REF through four 1/2 um
* inverters (XRB1..XRB4) into its flop's d; CKC reaches the flop's clock through XC1, XC2, XC3R,
* XC4R; CKR leaves through the flop's third stage, its output inverter, XKB1 and XKB3. At the
* seam (the smallest residue the flop still catches) the clock edge sits a setup time from d by
* definition (here d may come up to ~75 ps after the clock, and CKR then follows d), so there
* CKR comes REF + (data path) + (setup) + (clock to CKR), whatever the clock branch's own delay;
* the clock branch only moves where the seam lies against the ports.
* This block therefore copies REF's data path (the four inverters into a copy of the flop's
* first stage and its nn1 inverter), the clock branch's last two stages with the flop's clock
* load (so the copy's third stage sees clkr's edge), and the flop's third stage, output
* inverter and CKR buffers with their loads: ckr_rep is CKR at the seam. refd_b taps the copy
* of REF's path at the flop's d; then
*   TIN width = r*Tc + p   (r = residue past the seam, p = CKR at the seam less refd_b's fall)
*   PED width = p_rep      (ckr_rep less refd_b's fall, the same stages: p_rep ~ p; residue and
*                          TA bench, tt: PED 92 ps, TIN 77 ps at the seam, 0.2 ps a ps for the
*                          next ~75 ps while CKR follows d, then 1 ps a ps)
* The pedestal p is the delay of six stages (the flop's first stage, nn1, its third stage, its
* output inverter, XKB1, XKB3) less the tap's three inverters: a gate chain of
* the same kind as CKR's, so it tracks CKR over process, supply and temperature; both pulses end
* in equal gates into equal loads (the TA's input stages are sized as the currents they steer).
* REFd falls when REF falls, before CKR or ckr_rep can fall (those follow a CKC edge or the copy's
* chain), so neither pulse follows REF's fall.
* Ports: ref ckr tin ped vdd vss
* Sizes: lv devices at L = 0.13 um; P = 2 N from the gm/ID table at V_GS = vdd (376 and
* 170 uA/um); junction areas as = ad = W * 0.34 um, ps = pd = 2 (W + 0.34 um).

* residue_inv: the counter's counter_inv, repeated here so the block stands alone
.subckt residue_inv a y vdd vss wn=1u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u}
+ pd={2*wn+0.68u}
XP y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u}
+ ps={4*wn+0.68u} pd={4*wn+0.68u}
.ends residue_inv

* residue_gate: gate load of one lv device of width w (drain, source and body at vss)
.subckt residue_ngate g vss w=1u
XN vss g vss vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u}
+ pd={2*w+0.68u}
.ends residue_ngate
.subckt residue_pgate g vdd w=1u
XP vdd g vdd vdd sg13_lv_pmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u}
+ pd={2*w+0.68u}
.ends residue_pgate

* residue_nor: y = not (a or b); series p 2 wp, parallel n wn
.subckt residue_nor a b y vdd vss wn=1u wp=3u
XP1 m b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u}
+ pd={2*wp+0.68u}
XP2 y a m vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u}
+ pd={2*wp+0.68u}
XN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u}
+ pd={2*wn+0.68u}
XN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u}
+ pd={2*wn+0.68u}
.ends residue_nor

.subckt residue ref ckr tin ped vdd vss
* ---- REF's data path (XRB1..XRB4). d2 also drives the clock stages' copy (3 um of gate, twice
* the counter's refc load): XD1, XD2 2 um each keep the counter's fanout of one ----
XD1 ref d1 vdd vss residue_inv wn=2u
XD2 d1 d2 vdd vss residue_inv wn=2u
XD3 d2 d3 vdd vss residue_inv wn=1u
XD4 d3 d4 vdd vss residue_inv wn=1u
* ---- the retimer flop's first stage (counter_tspc XM1, XM2, XM3, XM15), its load XM5 and the
* nn1 inverter (XM12, XM13). At the seam the clock edge comes before d (the flop still takes a d
* that comes up to ~75 ps after its clock at typical, before n2 has discharged): XM2 is then off
* and n2 high, so here XM2's gate is the clock copy (high before d4 rises) and XM15's is vdd ----
XS1 s0 d4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS2 n1 ck s0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS3 n1 d4 s15 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XS15 s15 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XS5 n1 vss residue_ngate w=1.0u
XS12 nn1 n1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.52u pd=1.52u
XS13 nn1 n1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
* ---- the clock branch's last two stages (XC3R, XC4R) into the flop's clock load (XM2 1.5 um
* p, XM4 0.84 um p, XM6 1.0 um n, XM8 1.2 um n; XM2's is XS2 itself), from d2: ck rises two
* stages before nn1, so the copy's third stage is released by nn1 with its clock already high ----
XK3 d2 k3 vdd vss residue_inv wn=1u
XK4 k3 ck vdd vss residue_inv wn=1u
XK4B ck vdd residue_pgate w=0.84u
XK4C ck vss residue_ngate w=1.0u
* ---- the third stage (XM7 1.5 um p, XM8 and XM14 1.2 um n in series); its pull-up from nn1, so
* qb rises again when REF falls ----
XS7 qb nn1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS8 qb ck z vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XS14 z nn1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* output inverter (XM10, XM11: 1.0/2.0 um)
XS10 ckrq qb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS11 ckrq qb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- CKR buffers (XKB1 2/4 um, XKB3 4/8 um) and their loads: on ckrn the counter's flop d
* (1.5 um p, 1.2 um n), a kit nor2_1 and two nand2_1 inputs and 5 fF; on ckr_rep the PED nor's
* input (10.6 um of gate) in place of TIN's (5.3 um) and 21 fF for what else CKR drives (the
* counter's 10 fF of wire, the TA's flop clock and nor2_1, the logic's clock pin and its wire,
* about 26 fF, less the 5 um of gate the PED nor has over TIN's) ----
XB1 ckrq ckrn vdd vss residue_inv wn=2u
XB3 ckrn ckr_rep vdd vss residue_inv wn=4u
XB1A ckrn vdd residue_pgate w=1.5u
XB1B ckrn vss residue_ngate w=1.2u
XB1C nc1 ckrn vss vdd vss sg13g2_nor2_1
XB1D nc2 ckrn vdd vdd vss sg13g2_nand2_1
XB1E nc3 ckrn vdd vdd vss sg13g2_nand2_1
XB1W ckrn vss cparasitic c=5f
XB3W ckr_rep vss cparasitic c=21f
* ---- tap: refd_b = not d4 through three inverters (0.34/0.68 um, 1.5/3 um, 6/12 um: fanout
* about 4 a stage into the two nor gates' 16 um of gate). The first adds 1 um of gate to d4,
* where the flop's d has 2.7 um. The pedestal p is then six stages (the flop's first stage, nn1,
* its third stage, its output inverter, XKB1, XKB3) less these three ----
XT1 d4 t1 vdd vss residue_inv wn=0.34u
XT2 t1 t2 vdd vss residue_inv wn=1.5u
XT3 t2 refd_b vdd vss residue_inv wn=6u
* ---- TIN = not (refd_b or ckr): series p 4 um each (a 2 um device, 340 uA) and n 1.3 um drive
* the TA's input inverter (1.5 um of gate), 4 fF of wire and their own drains (about 9 fF).
* A nor followed by two inverters was tried for sharper edges: the chain shrank the pulse at
* the seam to a runt (29 ps at typical, against 64 ps from the nor alone). PED = not (refd_b
* or ckr_rep): the same gate twice over, into the TA's input stage of twice the width (its
* replica current is about twice I_A) ----
XTIN refd_b ckr tin vdd vss residue_nor wn=1.3u wp=4u
XPED refd_b ckr_rep ped vdd vss residue_nor wn=2.6u wp=8u
* ---- estimated wire loads ----
XW1 refd_b vss cparasitic c=2f
XW2 tin vss cparasitic c=2f
XW3 ped vss cparasitic c=4f
.ends residue
