# Counter: CKT set again after the release at 3.0 GHz

**Seen.** Counter bench at the fast corner, 3.0 GHz, FCW 40
(`counter_check.py --corner fast --fckc-ghz 3.0 --fcw 40`): "cycle 2: no crossing but ovf = 0".
In the crossing cycles CKT rose at CKR + 12 counts, pre fell at the release (CKR + 17) and CKT
rose again at CKR + 18, so pre stayed high into the next cycle, whose time-out never fired.

**Cause.** The crossing was taken at level: CKT's next state was mto or q1. The bench holds cmp
high for 3 ns, nine CKC periods at 3.0 GHz, so q1 was still high after the release count.

**Fix.** The crossing is q1's rise, q1 and not q2 (q2 = q1 one edge later, one more plain flop
and a pass gate), as the behavioural counter takes it. The rerun of the same command
(build/counter-slim/fast_3ghz_fcw40) set CKT once a cycle (crossing at CKR + 12, time-out at
CKR + 16), released at CKR + 17 and read ovf 1 after every time-out cycle; that run fails on
the count itself (failure note: count four ahead a cycle at 3.0 GHz).
