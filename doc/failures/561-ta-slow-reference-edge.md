# residue and TA: with a slow reference edge the seam is still the retimer's band

## Seen
Residue and TA bench, tt, 1600 MHz, trim 8, REF from an off-chip source (a 375 ps ramp, 300 ps
10..90 %, through 50 ohm into the pad's 300 fF at REF's port), duty 45 %, seam walk (outside
signoff, schematic):

    python3 benches/ta_pedestal.py --corner tt --walk seam --seam-ps 101 --slow-edge --duty 0.45

seam 30.2 ps at the ports (REF must lead the CKC edge ~30 ps more than with the kit inverters'
edge: the first inverter's delay grows with the input's slope); band_ps 60, late_seam_ps 103,
ckr_delay_ps 346.0; pedestal_line_ps 85.0 against ped_ps 83.1; dv_ckr_mv +4.1; x_seam_ps 686;
a_lin_pct 76; gain 6.57 (rs >= 30 ps, through the band's tail); TIN's edges 33 ps. The same
walk with the kit inverters' edge (flop branch 1 um, 1 um): band_ps 33..63, pedestal_line_ps
83.8 against ped_ps 83.0, x_seam_ps 684, a_lin_pct 58. A first walk with the coarse steps and
the fast edge's aim missed the seam (it came after all but four cycles) and read nothing.

## Cause
The counter's XRB1 and the residue's XD1 see the same port with the same p-to-n ratio, so the
slow edge moves the seam and the copy's clock alike: PED still follows p (2 ps apart). What moves
the crossing near the seam off the line and C_A's drop off its line is the retimer's late band
(failure note "counter: the sense-amplifier REF retimer still takes a late REF for ~60 ps, and
CKR drifts"), with either edge; the slow edge adds ~18 points of a_lin_pct there.

## Fix
Open with the band. No squaring buffer was added: at this edge the copy's tracking holds, and
the seam's fault is the band's. At 55 % duty (`--duty 0.55`, otherwise the same) every figure
read the same to the printed digits: seam 30.2 ps, band_ps 60, pedestal_line_ps 85.0, ped_ps
83.1, x_seam_ps 686, a_lin_pct 76: the duty changes nothing. Not run: the slow edge at the slow
and fast corners.
The blocks keep the single-phase clock flop and its copy (failure note
"counter: the sense-amplifier REF retimer still takes a late REF for ~60 ps, and CKR drifts"). On them, the tdc bench with a 300 ps edge through 50 ohm and 0.4 pF
(`SKAQPLL_CORNER=fast SIGNOFF_FCNT_MHZ=2000 SKAQPLL_REF_SLOW=1 python3 benches/tdc.py`, outside
signoff) read no code that falls; the seam moved by about 0.05 Tc against the fast edge, and the
bench's seam residues, then 0.05 Tc apart, left a gap of 0.051 Tc and stopped the run (they are
now 0.045 Tc apart). tt and slow stop at the seam with either edge (R11).
