# ta layout: the comparator's out carried 46 fF of wiring

## Seen
The layout of commit 7af90bc (va and vb shielded, the input pair at the top of the NMOS stack)
with f1 and f2 split by vc in the channels,

    signoff run signoff/ta.toml --only drc,lvs,pex

extracted 46.1 fF of wiring on out, 19.8 fF of it to outb and 16.8 fF to d1, where the schematic
had estimated 2 fF. The comparator's delay is gm/C at out.

## Cause
out's devices were at both ends of the PMOS stack (its cascode at the top, the feedback and
read-out PMOS at the bottom), so its tracks ran the whole height of both channels and its
channel link sat above the stacks; out, outb and d1 were neighbouring tracks all the way.

## Fix
The output stage's PMOS (XPFB, XPI, XPC2, XPC1) moved to the bottom of the PMOS stack beside the
NMOS ones, the channel links to where both tracks begin, and vss shields between d1, out and
outb (commit 54b2c70): out 25.9 fF. out then took the track nearest its devices in both channels
(commit 3686f11): out 18.1 fF (4.4 fF to d1, 3.6 fF to outb), d1 10.9 fF, outb 32.8 fF (outb runs
to the kit nor in the cell rows). Not done: a compact output stage of its own next to that nor,
which would shorten outb too.
The second drawing did this (failure note "ta layout: va's wiring held C_B/C_A at 3.68, and the
comparator's nodes carried 10 to 33 fF").
