# ta layout: the input inverters' 1 um NMOS does not fit under a row cell's pSD

## Seen
The first drc of the cell rows (signoff run signoff/ta.toml --only drc, on the script before
commit ca27811): pSD.j "Min. pSD space to NFET gate = 0.30" at both hand-drawn input inverters,
pSD.b at the tin inverter's side, and Cnt.b and ContBar (CntB.a1, CntB.b, CntB.b2) along the
vdd rail that the two rows share.

## Cause
In a row cell the NMOS lies between the vss tap's pSD (to 0.18 um) and the PMOS pSD (from
1.76 um, as in the kit's cells): with 0.30 um to each, a gate is at most 0.98 um wide, and the
schematic's XNT1 is 1 um, XNT2 2 um. The contacts came from the inverters' own well taps and from
kit cells placed off the 0.48 um site grid, whose tap contacts no longer fell on those of the
mirrored row's cells.

## Fix
The inverters are drawn with fingers of 0.5 um: XNT1 two, XNT2 four, XPT1 one, XPT2 two. The
widths are the schematic's, and lvs merges the fingers (the schematic keeps ng=1; the extracted
netlist has the fingers). The inverters tap the shared well through the mirrored row's cells
only, and every cell sits on the site grid; the equal TIN and CKR routes come from tin's level
instead of the inverter's place. drc passes from commit ca27811 on.
