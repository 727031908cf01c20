# Counter: the CMP retimer bench's first run saw one code change and CKT twice in its first cycle

## Seen
First runs of the CMP retimer bench on the retimer that takes CMP on CKC's falling edge
(`SKAQPLL_CORNER=tt python3 benches/cmp_retime.py --fckc-mhz 1600`, and slow at 2200 MHz;
build/cmp_retime/tt_1600 and slow_2200, since rerun in place): both stopped on "cycle 0: CKT
rose 2 times; 1 code changes in the run, two expected". The codes stepped once, from 4 to 5,
between steps 4 and 5 (tt) and 5 and 6 (slow), cmp 1.0 ps and 35 ps before the clkb edge that
would take it; no code skipped or fell, ovf was 0 in every crossing cycle and 1 at the time-out.
CKT's delay after cmp: 0.94..1.82 Tc (mean 1.31) at tt, 1600 MHz; 1.45..2.31 Tc (mean 1.85) at
slow, 2200 MHz; clkb to the next clk edge at least 382 and 330 ps.

## Cause
The bench's: its 13 steps of Tc/8 span 1.5 Tc, and the first clkb edge that takes cmp was
placed from an estimate of CKR's delay, half a step range late, so the second code change fell
outside the run. In cycle 0 the timer is still in the start state that the .ic gives every
flop other than the count (q = 0), which matches the time-out window until the timer is loaded
at the second edge after CKR, so CKT is forced before the load and set again by the time-out.
The counter bench skips its first cycle for the same reason.

## Fix
cmp's first delay moved from 3.25 to 3.625 Tc after the CKC edge that CKR follows (the changes
then fall near steps 2 and 10 at tt and slow), and a first cycle left unread before the
time-out cycle that the bench checks. The rerun on the same retimer (ovf's gate then changed,
CKT's path not) met every check at tt, 1600 and 2000 MHz, and at slow, 1600 MHz: codes 4, 4,
then 5 for 8 steps, then 6 (a complete code 8 steps of Tc/8 wide, never a skip or a fall);
at slow, 2200 MHz the codes stepped the same way and the run stopped on ovf at the time-out
(failure note "with the falling-edge CMP retimer, ovf read 0 after a time-out at slow,
2.2 GHz").
