# ta layout: va's wiring held C_B/C_A at 3.68, and the comparator's nodes carried 10 to 33 fF

## Seen
The first whole drawing (layout/ta.py of commit 6d7f011, drc, lvs and pex passing), extracted with

    signoff extract signoff/ta.toml ta

read 17.7 fF of wiring on va and 34.3 fF on vb (capacitance only, each net's capacitors in
build/extracted/ta.spice summed). The node ratio with wiring was (388 + 34.3) / (97 + 17.7) = 3.68
against the design's 4, so the TA's gain G = (C_B/C_A)(I_A/I_B) fell with it, and at trim 16 the
gain barely reached 8 at some corners. The comparator's nodes read out 18.1 fF, outb 32.8, f1 19.3,
f2 20.6, d1 10.9, p1 10.0 and p2 7.7, where the schematic had estimated 2 to 8 fF. The
comparator's delay is gm/C at out, and the ramp at the crossing is only 50 mV/ns.

## Cause
C_A's lead dropped onto a va track 29 um long between vss shields, down to the input pair in the
middle of the NMOS stack. XSA was at the top of the stack and XPA was across two channels, so va's
wiring was about as long as vb's instead of a quarter of it. The comparator's NMOS and PMOS stacks
stood 31 um apart, with the load resistors and two channels of 14 and 16 tracks between them. Each
connection to out, f1, f2 and d1 therefore ran about 10 um on Metal2 and crossed on Metal4, and
outb ran 57 um to the kit nor2_2 (XNC) in the cell rows.

## Fix
Commits 8e29d76, 838e6a1 and 31fb8cc redraw both parts.

The output stage is now one compact group. XNR sits beside XNI, and the mirror XN1/XN2 beside the
clamp XNCL, in two rows. Their PMOS face them across a channel of five tracks: XPI and XPFB on one
vdd strip, and the cascodes XPC2 and XPC1 level with the mirror. The fold lies beside the second
pair, with its drains below it. XNC sits under the group on the same vss rail, with outb's bars
towards it. out's bars now lie within 3 um, apart from those of outb and d1.

va's devices now lie within 2 um, under C_A. The input pair is drawn B A A B, with va's short gate
bar on top. XSA lies just above the pair with its va bar below it, XPA is level with XSA, and C_A's
lead drops straight onto that short track. C_A stands 4 um from its neighbours, and the C_B strap
runs 8 um above it.

With commit 31fb8cc, `signoff run signoff/ta.toml --only drc,lvs,pex` passes drc, lvs and pex
in 10 s, with ta.area_um2 = 7143.1 against 8079.2 before. The same extraction reads, in fF:

| net | first drawing | second drawing |
| --- | --- | --- |
| va | 17.7 | 6.0 |
| vb | 34.3 | 23.3 |
| va to vb | 1.5 | 0.7 |
| out | 18.1 | 5.5 |
| outb | 32.8 | 2.3 |
| f1, f2 | 19.3, 20.6 | 7.6, 7.4 |
| d1 | 10.9 | 4.2 |
| p1, p2 | 10.0, 7.7 | 5.0, 5.3 |

vb's wiring is now 3.88 times va's, and the node ratio with wiring is (388 + 23.3) / (97 + 6.0) =
3.99. Counting only the wiring to vss and vdd, the ratio is 18.2 / 3.8 = 4.8. A lone 8 x 8 unit
carries 1.6 fF of wiring on its own top plate, or 2.0 fF with a lead. Magic read this with the
kit's rules on a scratch cell holding one unit, so va cannot fall much below 2 fF.

The steering gates' nets grew, because XSA now sits in the middle of the column and the nor at
its bottom: tinb went from 11.6 to 14.5 fF, a from 24.8 to 28.7, bonb from 36.9 to 41.5 and xa
from 41.3 to 44.4. tin and ckr did not change (4.8 and 3.7 fF).
