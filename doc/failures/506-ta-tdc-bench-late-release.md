# ta: tdc bench at 1.6 GHz, the precharge ran into the next cycle

## Seen
tdc bench, tt, 1.6 GHz (FCW 32), trim 16, 16-cycle sweep (schematic; counter as it stood at
08:14 UTC): cnt_r stepped by 16 as it should, but in every other cycle pre fell ~17.8 counts
after CKR (13 expected), after the next CKR; that cycle's TA was still precharging when tin
came, and the fine codes read 58, 3, 51, 5, 60 ... (G_est 81). The bench went on to trim 0.

## Cause
With the crossing late in the window (CKT at ~10.7 counts, trim 16) the counter of that time
released at its next timer match; the counter's timer has been redesigned since. The bench had
no check that would stop on it.

## Fix
The bench now fails a cycle whose pre does not fall 0.8 ns before the next CKR (DR1's release
margin), a cnt_r step other than FCW/2 +- 1, and a G_est at trim 16 outside 4..16, before it
trims. Run: the same raw file decoded again stops with "cycle 3: pre not released 0.8 ns before
the next CKR". Not rerun on the present counter.
