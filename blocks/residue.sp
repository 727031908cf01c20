* residue: the TDC's residue pulse former (architecture, "Block diagram" and "One reference
* cycle of the TDC"; design review DR1: a pedestal instead of the retimer's clock-to-Q).
* REF goes through a replica of the counter's path from ckc to the REF retimer's output,
* refd_b = not REFd; TIN = (CKR xor REFd) and REFd, which while
* REFd is high is REFd and not CKR: one nor gate of refd_b and ckr. TIN rises tcq - p after
* REF and ends when CKR rises, r*Tc + tcq after REF: width r*Tc + p.
* The replica is the same inverters with the same loads as the counter's retimer clock branch
* (ckc -> XC1 -> XC2 -> XC3R -> XC4R), then the retimer flop's third stage with its data inputs
* held high (its state for a rising CKR). The counter's CKR passes three more inverters to its
* port (the flop's output inverter, XKB1, XKB3) than refd_b does: that is the pedestal p, made of
* the same kind of stages, so it tracks tcq over process, supply and temperature and stays
* positive. REFd falls one stage after REF's replica clock falls, well before CKR can fall (a
* CKC edge and the flop's slower clock-to-Q later), so no TIN pulse follows REF's fall.
* Ports: ref ckr tin vdd vss
* Sizes: lv devices at L = 0.13 um; P = 2 N from the gm/ID table at V_GS = vdd (376 and
* 170 uA/um); junction areas as = ad = W * 0.34 um, ps = pd = 2 (W + 0.34 um).

* residue_inv: the counter's counter_inv, repeated here so the block stands alone
.subckt residue_inv a y vdd vss wn=1u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u}
+ pd={2*wn+0.68u}
XP y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u}
+ ps={4*wn+0.68u} pd={4*wn+0.68u}
.ends residue_inv

.subckt residue ref ckr tin vdd vss
* ---- replica of the counter's clock path to the retimer (XC1, XC2, XC3R, XC4R) ----
XA1 ref a1 vdd vss residue_inv wn=1u
XA2 a1 a2 vdd vss residue_inv wn=3u
* a2 carries the counter's ck2 load: the main tree's next stage (10 um) and 3 fF of wire
XA2D a2 a2d vdd vss residue_inv wn=10u
XA2W a2 vss cparasitic c=3f
XA3 a2 a3 vdd vss residue_inv wn=1u
XA4 a3 a4 vdd vss residue_inv wn=1u
* ---- replica of the retimer flop's third stage (counter_tspc XM7, XM8, XM14), data held high
* (nn1 high): the pull-up is driven by the replica clock instead of n2, so refd_b rises again
* when REF falls. Same widths as the flop: 1.5 um p, two 1.2 um n in series ----
XRP refd_b a4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRN1 refd_b a4 zr vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XRN2 zr vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* the flop's clock also drives its stage-2 foot device (XM6, 1.0 um n): same gate load on a4
XRD6 vss a4 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the flop's qb drives its output inverter (1.0/2.0 um): same load on refd_b
XRQ refd_b rq vdd vss residue_inv wn=1u
* ---- TIN = not (refd_b or ckr). Series p 2 um each (a 1 um single device, 170 uA) drives the
* TA's input inverter and wire (about 6 fF) in 20 ps; n 1 um each ----
XTP1 tp ckr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTP2 tin refd_b tp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTN1 tin refd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN2 tin ckr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- estimated wire loads ----
XW1 refd_b vss cparasitic c=1f
XW2 tin vss cparasitic c=2f
.ends residue
