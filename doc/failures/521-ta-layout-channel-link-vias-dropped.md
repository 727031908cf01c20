# ta layout: Metal4 links lost their vias where a track already had a point nearby

## Seen
On the script between commits ca27811 and 68b22a8, `signoff extract signoff/ta.toml ta` reported
"in the layout, port vdd lacks 11 sg13_lv_pmos body". A connectivity probe of the GDS with the
script's own net names (KLayout, metal and vias only, outside the project) found vdd, vb and vss
each in two pieces.

## Cause
A track point closer than 0.6 um to an earlier point of the same track was joined to it on the
lower metal instead of getting a via of its own. That is right for an M2 run arriving at an M3
track, but for a Metal4 link the lower metal is the track itself: the link's Via3 was left out,
and the vdd strap, vss strap and vb's channel link ended on nothing.

## Fix
Only M2 arrivals are joined on the lower metal; M4 links always get their via (commit 68b22a8).
The probe then found every net in one piece; with the fix of failure note "ta layout: the PMOS
stack was drawn without pSD" as well, the match passed.
