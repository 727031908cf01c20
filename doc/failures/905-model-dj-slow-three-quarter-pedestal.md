# model: dj at slow rose to 82.5 ps on the TA with three quarters of the pedestal cancelled

## Seen
Model bench on the TA with three quarters of the pedestal cancelled and the former comparator,
schematic, outside signoff, against the last CI run's figures (TA with half the pedestal
cancelled) in brackets:

    signoff sim signoff/skaqpll.toml model --corner slow    # 167 s wall
    signoff sim signoff/skaqpll.toml model --corner tt      # 211 s wall

| figure | slow | tt |
|---|---|---|
| dj_tie_pp_ps | 82.5 at FCW 37 (52.1) | 34.8 at FCW 33 (43.1) |
| rj_rms_ps | 6.18 (6.88) | 7.62 (7.92) |
| coldstart_us | 8.60 (10.96) | 7.17 (5.61) |
| drift_lock_held | 0 (0) | 1 (1) |
| gain16 | 9.06 (9.04) | 9.01 (8.99) |
| tdc_seam_tc | -0.119 (-0.119) | -0.107 (-0.107) |
| tdc_ckr_delay_ps | 501 (501) | 357 (357) |
| tdc_trim, tdc_gain | 11, 8.42 | 12, 8.14 |
| ta_offset_ps | 626 | 949 |
| cal_fail_channels | 1 (FCW 38, trim 16) | 0 |

Every row stays within its limit; at slow dj passes its 70 ps stretch aim by 12.5 ps (52.1 met it).
At slow FCW 35 and 37 read 79.1 and 82.5 ps, with trims 8 and 7; the other channels 19.7..32.8 ps.
The TDC fit's residues -0.097, -0.050, -0.006, 0.041 and 0.085 Tc all read code 3, at 1.18..1.20
ns.

The DAC fault (tests/faults/dac_bit6_half_weight.patch, applied to a copy of the tree at
/tmp/tacirc-fault, `signoff sim signoff/skaqpll.toml model --corner slow` there, 218 s wall):
dj_tie_pp_ps 171.3 ps at FCW 35 (FCW 38 97.1 ps), over the row's 100 ps: still caught at slow
(102.3 ps on the former TA in CI). tt and fast were not run there.

## Cause
At slow the former comparator fires at its own start for the first ~120 ps of residue past the
seam (failure note "ta: the comparator's third start": the residue and TA bench failed there
with a crossing gain of 0.92), so the TDC's bottom code spans about 0.2 Tc. The logic's trim rule
reads the end codes' widths (failure note "model: on the measured TDC the logic's trim rule
stops away from the full scale at tt and slow") and at FCW 35 and 37 stopped at trims 8 and 7,
where those channels' jitter is largest. That the floor is what moved these two channels is
read from the runs, not shown by a run that isolates it.

## Fix
The comparator's third start (failure note "ta: the comparator's third start") removes the
floor at slow: the same bench on it read dj_tie_pp_ps 30.3 ps at slow (FCW 35 18.5 ps, FCW 37
20.3 ps), trims 8..12, cal_fail 0.
