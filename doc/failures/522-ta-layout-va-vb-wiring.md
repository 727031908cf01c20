# ta layout: va and vb coupled 14.6 fF, and C_A's wiring was 29 % of C_A

## Seen
The first layout to pass drc, lvs and pex (commit 68b22a8, with the schematic's estimated wire
loads removed):

    signoff run signoff/ta.toml --only drc,lvs,pex

extracted (build/signoff/ta/netlists/ta.spice) 14.6 fF between va and vb, 5.1 fF between vb and
f1, and 27.5 fF of wiring on va and 44.7 fF on vb in all. C_B over C_A with wiring was
(388 + 44.7) / (97 + 27.5) = 3.48 against the design's 4.

## Cause
va and vb ran on neighbouring M3 tracks in both channels, on parallel Metal4 runs 0.6 um apart
for ~40 um from the capacitors (then above the arrays) to the channels, and down to the input
pair at the bottom of the NMOS stack.

## Fix
vss shield tracks on both sides of va and vb in both channels (commit 8705b11): va-vb 1.55 fF,
va 28.6 fF, vb 49.7 fF. Then the capacitors moved above the channels with C_A's lead straight
onto its track, the input pair and its loads to the top of the NMOS stack and the precharge to
the top of the PMOS stack (commit 7af90bc): with the layout of commit efff573 the same
run extracts va 17.7 fF, vb 34.3 fF (va-vb 1.5 fF), p1 10.0 fF and p2 7.7 fF, and the ratio with
wiring is (388 + 34.3) / (97 + 17.7) = 3.68. The rest of the gap to 4 is wiring that both nodes
need; the trim takes it (extracted layout, capacitance only).
The second drawing cut va's wiring to about a quarter of vb's instead (failure note "ta layout: va's
wiring held C_B/C_A at 3.68, and the comparator's nodes carried 10 to 33 fF").
