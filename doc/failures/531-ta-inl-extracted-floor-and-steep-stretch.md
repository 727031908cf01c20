# ta_inl: the extracted TA misses by two, its floor and a steep stretch past the seam

## Seen
This is the first recorded attempt at the row ta_inl (max 0.75 LSB). The ta bench ran as
committed at commit 56ce6ee, with its seam at the pedestal p behind the counter's own REF
retimer (failure note "ta bench: the seam at PED's width leaves out the narrowest TIN, where
the crossing is steepest"). The TA was extracted from the layout of commit efff573
(build/extracted/ta_merged.spice, `make extract`). Each run drives two ngspice processes:

    signoff sim signoff/ta.toml ta --corner C --at fcnt_mhz=F

| corner, fcnt | inl_lsb | inl_at_lsb | tin_seam_ps | ped_ps | t_seam_ps | gain | gain_lsq | wall |
|---|---|---|---|---|---|---|---|---|
| tt, 1600 | 1.662 | 1.76 | 62.3 | 94.0 | 1455 | 8.74 | 7.31 | 137 s |
| tt, 2000 | 1.863 (not measured) | 2.18 | 62.1 | 94.0 | 1455 | 9.20 | 7.70 | 144 s |
| slow, 1600 | 1.584 | 2.31 | 89.1 | 132.3 | 1650 | 9.26 | 8.17 | 145 s |
| slow, 2000 | 1.692 | 2.80 | 88.3 | 132.3 | 1650 | 9.82 | 9.14 | 132 s |
| fast, 1600 | 1.433 | 1.46 | 48.4 | 71.1 | 1248 | 8.09 | 6.75 | 137 s |
| fast, 2000 | 1.655 | 1.79 | 48.4 | 71.1 | 1248 | 8.40 | 6.96 | 169 s |

At tt and 2000 MHz the bench printed its figures and then stopped on its rising check. The
crossing falls from 1454.6 ps at TIN 62.1 ps to 1442.1 ps at TIN 105.4 ps, against a tolerance
of 0.02 Tc (10 ps). signoff therefore reads that run as not measured.

The same bench on the schematic (`signoff sim signoff/ta.toml ta --corner tt --at
fcnt_mhz=2000 --schematic`) read inl_lsb 0.636 at 0.99 LSB, with p 71.8 ps, PED 94.6 ps,
t_seam_ps 554, gain 7.95 and 125 s of wall time.

The crossing near the seam, in ps after CKR, from each run's list of cycles:

| run | floor: crossings within 30 ps of the seam's | steep stretch | crossing at p + Tc |
|---|---|---|---|
| tt, 2000, extracted | TIN 62.1..105.4 ps at 1455..1442 | 34 ps/ps over TIN 105..144 ps (1442 to 2756), 23 to 179 ps | 6264 |
| tt, 1600, extracted | TIN 62.3..115.5 ps at 1455..1452 | 39 ps/ps over 115..162 ps, 18 to 173 ps | 7117 |
| slow, 2000, extracted | TIN 88.3..134.4 ps at 1650..1650 (1873 at 174.7) | 45 ps/ps over 175..212 ps, 19 to 247 ps | 6898 |
| slow, 1600, extracted | TIN 89.1..145.3 ps at 1650..1647 | 25..28 ps/ps over 145..239 ps, 13 to 250 ps | 7753 |
| fast, 2000, extracted | none (1248 at 48.4 ps, 1440 at 89.6 ps) | 32 ps/ps over 90..125 ps, 19 to 133 ps | 5569 |
| fast, 1600, extracted | none (1248 at 48.4 ps, 1801 at 99.1 ps) | 25 ps/ps over 99..141 ps, 12 to 151 ps | 6419 |
| tt, 2000, schematic | none (554 at 71.8 ps) | 15.7 ps/ps over 72..110 ps, 9.4 to 119 ps | 4612 |

Past the steep stretch, the extracted crossing rises at about 6..7 ps for each ps of TIN up to
the top of the period.

## Cause
Not found yet. The curve has this shape. At tt and slow, TIN from p to 43..56 ps past p
crosses at one time, 1.45 ns (tt) or 1.65 ns (slow) after CKR. This is the comparator's floor,
where the smallest residues cross at its start (the design review, R21). At fast the crossing
leaves p at 5..11 ps/ps. In every run, the next 35..95 ps of TIN then climb at 25..45 ps/ps. The
endpoint line runs from the floor to a top 5.6..7.8 ns after CKR. Its slope (gain 8.1..9.8) is
above the crossing's own slope over most of the period (least squares 6.7..9.1). The crossing
therefore lies 1.4..1.9 LSB above that line, 1.5..2.8 LSB past the seam, where its slope comes
back down to the line's.

On the schematic the same bench sees no floor at tt. There the seam crosses at 554 ps, not
1455 ps, and the period ends at 4.6 ns, not 6.3 ns. On the extracted TA the seam's crossing
comes about 0.9 ns later and the top's about 1.65 ns later. The extracted netlist was read but
not simulated piece by piece. It puts 18 fF of wiring on the comparator's out node (4.4 fF of
it to d1, 3.6 fF to outb), 4.9 fF between the fold nodes f1 and f2, and 17.7 fF on va against
34.3 fF on vb, with 1.5 fF between them. Which of these sets the floor and the long crossing
has not been run.

The TA and its layout were not changed here, because the blocks and the layout belong to the
TA's own work.

## Fix
None yet.
