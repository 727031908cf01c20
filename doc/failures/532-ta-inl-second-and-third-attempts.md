# ta_inl: the second and third attempts on the extracted TA

## Seen
Second attempt: the TA drawn a third time (the switches' drive cells beside the switches, the
comparator's output stage together; failure notes "the TA layout's switch gate nets" and "ta:
the comparator's third start"), extraction of commit b6bf2c9, the ta bench as committed there
(seam at the pedestal p behind the counter's own REF retimer), each run in its own copy of the
tree, two processes a run, the machine otherwise lightly loaded:

    signoff sim signoff/ta.toml ta --corner C --at fcnt_mhz=F

| corner, fcnt | inl_lsb | inl_at_lsb | p (tin_seam_ps) | ped_ps | t_seam_ps | t0_ps | gain | gain_lsq | run_s |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1600 | 0.865 | 1.78 | 72.1 | 93.4 | 463 | 1094 | 8.53 | 7.63 | 180 |
| tt, 2000 | 0.994 | 2.14 | 71.9 | 93.4 | 463 | 1074 | 8.77 | 7.75 | 124 |
| slow, 1600 | 1.025 | 1.96 | 103.1 | 131.3 | 520 | 1296 | 8.78 | 7.71 | 179 |
| slow, 2000 | 1.151 | 2.27 | 102.4 | 131.3 | 521 | 1252 | 9.07 | 7.91 | 127 |
| fast, 1600 | 0.710 (met) | 1.61 | 55.3 | 70.8 | 384 | 882 | 8.33 | 7.59 | 178 |
| fast, 2000 | 0.825 | 1.92 | 55.2 | 70.8 | 384 | 871 | 8.52 | 7.66 | 115 |

The same bench on the schematic of the same commit (`--schematic`): tt 1600 MHz 0.531 LSB (gain
8.15, t0 733 ps, t_seam 374 ps), slow 1600 MHz 0.591 LSB (gain 8.27, t0 842 ps, t_seam 435 ps).
The floor of the first drawing is gone at every corner; what is left is the steep stretch over
the first one to two LSB past the seam, which lifts the endpoint line's slope over the crossing's
own (least squares) slope by 0.9..1.2.

Third attempt: PED made as wide as p. PED is 15..28 ps wider than TIN's own pedestal p, and the
TA cancels three quarters of PED's step, so at tt it cancels the equivalent of 70 ps against p =
72 ps: the smallest residues are cancelled almost in full, as in failure note "with the pedestal
cancelled in full the comparator fired on its release". The residue block's copy of the retimer
was made device for device (the flop's second stage added and its first stage's foot switch on
n2, as the counter's flop has it). One run, on a copy of the tree at b6bf2c9:
tt 2000 MHz, p 70.7 ps, PED 74.2 ps (matched to 3.5 ps), inl_lsb 1.900 at 1.00 LSB past the
seam, t_seam 690 ps, t0 1911 ps, gain 9.86 against 7.60 by least squares; 121 s.

## Cause
The steep stretch is the TA's, not only PED's width: with PED matched the quarter of the
pedestal left raises the whole curve (t0 1.91 ns against 1.07), and the first LSB past the seam
still climbs far faster than the line. The extraction adds 0.36..0.45 ns to the TA's intercept
against its schematic (t0 above) and moves the crossing near the seam most: the comparator at a
small overdrive, with the extracted loads on its fold and output nodes, responds more slowly the
nearer the residue is to the seam, so the smallest residues cross later than the line through
the larger ones predicts, then catch up. Which extracted load sets it has not been run node by
node.

## Fix
None kept: the residue block stays as it was (the third attempt made ta_inl worse, and it would
move the tdc, loop and model benches). Three attempts are recorded (failure note "ta_inl: the
extracted TA misses by two, its floor and a steep stretch past the seam", and the two above);
the row stays on the pending list with the second attempt's figures, met at fast 1600 MHz only.
Next to try: the comparator's fold and output nodes' loads against its bias at a small overdrive
(the near-seam crossing), then the pedestal cancelled to a fraction that keeps the smallest
residue's overdrive above the comparator's slow region at every corner.
