# residue: the first copies of the sense-amplifier retimer gave a 9 ps PED and a 25 ps pedestal

## Seen
Residue and TA bench, tt, 1600 MHz, trim 8, seam walk (`python3 benches/ta_pedestal.py --corner
tt --walk seam --seam-ps S`, outside signoff, schematic), the counter's retimer of failure note
"counter: the sense-amplifier REF retimer still takes a late REF for ~60 ps, and CKR drifts":
- copy flop clocked by d2 (the copy of refc, two stages before the flop's d), refd_b tapped at
  the copy of the flop's d (d4) as the former block did: PED 8.8..10.4 ps wide in every cycle
  (a runt), TIN 120.6 ps at 72 ps past the port's zero, so the pedestal p was about 25 ps
  against R4's 80..100 ps;
- refd_b tapped at d2, copy clocked by kc = not d1 through a 1 um inverter: PED 104.5 ps against
  p 76.6 ps (flop on a 2 um clock inverter from ck1);
- XD1 and XK2 2 um (flop on its branch from the port, 1 um and 2 um): PED 70.7 ps against
  p ~81 ps (read from TIN's width 84..114 ps past the port's zero; the seam walk started 40 ps
  early at that clock and read only four cycles).

## Cause
The sense-amplifier flop decides about two stages after its clock, with d near its clock at the
seam, so CKR on the line at the seam comes two data-path stages earlier against REF than the
single-phase clock flop's did: tapped at the flop's d, refd_b fell only ~25 ps before it. A copy
clocked two stages before the tap then decided before refd_b had fallen. Where the copy decides
against refd_b's fall is set by its clock's stage (XK2) alone: refd_b is common to PED and TIN.

## Fix
refd_b from d2 through the three tap inverters; the copy flop clocked by kc = not d1 through a
1.5 um inverter, XD1 2 um. Same bench, tt (flop on its port branch, 1 um and 1 um):
pedestal_line_ps 83.8 (TIN's width on its line past the band, at the seam), ped_ps 83.0,
dv_ckr_mv +4.2 at the seam (no crossing before CKR). Fast (branch of attempt 3): pedestal_line_ps
60.9, ped_ps 61.8, dv_ckr_mv +3.9. Slow: pedestal_line_ps 129.2, ped_ps 119.1, dv_ckr_mv +10.2:
the copy is 10 ps short at slow, and p itself spans 61..129 ps over the corners (R4's
80..100 ps holds at tt only), as the chain of gate delays it is. Open at slow.
This copy is not kept in blocks/residue.sp, with the retimer it copies (failure note
"counter: the sense-amplifier REF retimer still takes a late REF for ~60 ps, and CKR drifts").
