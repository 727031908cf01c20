# ta bench: the seam at PED's width leaves out the narrowest TIN, where the crossing is steepest

## Seen
ta bench (benches/ta.py), TA alone at trim 8, residue block and bias block as transistors,
schematic. The figure moves with where the sweep starts, that is, with the TIN width taken as
the seam. tt, 1600 MHz, outside signoff (`SIGNOFF_FCNT_MHZ=1600 python3 benches/ta.py`), one
version of the bench for each seam:

| seam | TIN at the seam | inl_lsb |
|---|---|---|
| CKR placed by a straight line from a wide TIN (first version) | 81.5 ps | 0.51 |
| TIN as wide as PED (the bench as committed) | 92.3 ps | 0.30 |
| CKR's rise on ckr_rep's | 100.2 ps | 0.18 |

Near the seam the crossing rises about 20 ps for each ps of TIN (TIN 81.5 ps: 750 ps after
CKR; TIN 100.2 ps: 1126 ps), against a gain of 7.4..7.8 over the period.

The counter's CKR gives a TIN narrower than PED. The residue and TA bench with the counter's
REF retimer (`python3 benches/ta_pedestal.py --corner tt|slow`, outside signoff, the blocks as
committed) read TIN at the seam 77.0 ps against PED 91.6 ps at tt, and 113.8 ps against
128.5 ps at slow. (At slow that bench then stopped on its own check: crossing gain 0.92 over
its fit range, because the crossing sits at 645..733 ps for residues from -70 to +50 ps past
its seam.) The ta bench run again in a copy whose seam is PED less that difference
(build/probe/ta_probe.py, outside signoff, not the bench as committed):

| corner, fcnt | seam PED (the bench) | seam PED less 15 ps (the counter's TIN) |
|---|---|---|
| tt, 1600 | 0.297 | 0.608 (TIN 77.5 ps) |
| tt, 2000 | 0.359 | 0.748 (TIN 76.8 ps) |
| slow, 1600 | 0.452 | 0.545 (TIN 113.7 ps) |
| slow, 2000 | 0.572 | 0.690 (TIN 113.7 ps) |
| fast, 2000 | 0.249 | 0.481 (TIN 58.9 ps; PED less 11.2 ps, the difference in failure note "the R4 run misses TIN's edges, the pedestal's spread and the 2 % line", not measured again) |

## Cause
The steep part is in C_A's drop. In the residue and TA run at tt above, the drop of v(C_A) grows
by 1.2 mV for each ps of TIN's width between 77 and 90 ps, and by 0.36 mV for each ps between 98
and 157 ps. A TIN this narrow does not reach full swing, and its peak still rises with its width
(failure note "the R4 run misses TIN's edges, the pedestal's spread and the 2 % line"). The TA's
input stage and switch pair therefore take more from C_A for each ps of the width at vdd/2 than
they take for a full-swing pulse. As a result the crossing rises at 17..23 ps for each
ps of TIN below about 92 ps, and at about 11 between 92 and 138 ps at tt. PED is the residue
block's copy of the pedestal and is 15 ps wider than the TIN that the counter's CKR gives at the
seam. That is the pedestal's spread of R4, together with the retimer's late window of R11,
within which TIN grows at only 0.2..0.3 of the residue. The bench starts at PED's width and
leaves out the narrowest 15 ps of TIN, which holds the steepest part of the curve.

## Fix
The bench now starts its sweep at the pedestal that the counter's own REF retimer gives, as the
design review's R21 asks. In the same run, short decks hold the TA in precharge behind the
counter's REF retimer: its clock branch, data path, flop and CKR buffers with their loads, fed
from CKC at the counter clock. REF edges come three CKC periods apart, each deck after a lead
edge that is not read. A first scan moves REF from 30 ps before its CKC edge to 70 ps after it
in 10 ps steps (at the sources). If the seam lies outside that scan, up to three more scans of
60 ps continue past the end where it lies. A later REF must be taken one CKC edge late, so the
seam is inside the scan, and an earlier REF must give a wider TIN. A second scan then moves REF
in 2.5 ps steps within 7.5 ps of the narrowest TIN. The narrowest TIN of all the scans is the
pedestal p (`tin_seam_ps`). A secant search places the sweep's CKR so that TIN is p wide, to
within 0.25 ps. It starts from the lead-in deck and from CKR on ckr_rep, and moves back halfway
when a step gives a pulse that does not hold CKR. The sweep covers one counter period of CKR
from that point. `ped_ps` is PED's width in the seam's crossing deck, as the residue former
makes it.

Runs of the bench as committed, at tt and 2000 MHz, on the schematic and then on the extracted
TA (the layout of commit efff573):

    signoff sim signoff/ta.toml ta --corner tt --at fcnt_mhz=2000 --schematic
    signoff sim signoff/ta.toml ta --corner tt --at fcnt_mhz=2000

| | schematic | extracted |
|---|---|---|
| tin_seam_ps (p) | 71.8 | 62.1 |
| ped_ps | 94.6 | 94.0 |
| REF at the narrowest TIN, after its CKC edge (sources) | +2.5 ps | +2.5 ps |
| inl_lsb | 0.636 | 1.863 (the run then stopped: the crossing falls 12.5 ps) |
| wall time | 125 s | 144 s |

Near the seam, TIN narrows by about 0.3 ps for each ps that REF comes later. This is the
retimer's late window, in which CKR follows REF's data path. Over the last 10..25 ps before
the retimer misses the edge, TIN widens again (tt, extracted: 62.3 ps with REF at 0 ps,
67.2 ps at +10 ps, then a TIN one period wide at +20 ps). The 77.0 ps above is the residue and
TA bench's TIN at the smallest residue it took, in 15 ps steps of REF. The scans here find the
schematic's narrowest TIN 5.2 ps narrower, at 71.8 ps (2000 MHz; on the extracted TA p moves by
0.2 ps between 1600 and 2000 MHz). On the extracted TA at 2000 MHz p lies 23..44 ps under PED,
not 15 ps: tt 62.1 against 94.0 ps, slow 88.3 against 132.3 ps, fast 48.4 against 71.1 ps. The
schematic's 0.636 LSB is lower than the 0.748 LSB of the copy above, whose seam was PED less
15 ps. The copy's runs were not repeated. The extracted TA misses ta_inl at every corner with
the seam at p (failure note "ta_inl: the extracted TA misses by two, its floor and a steep
stretch past the seam").
