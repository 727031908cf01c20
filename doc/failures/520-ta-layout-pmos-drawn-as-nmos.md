# ta layout: the PMOS stack was drawn without pSD

## Seen
The first whole drawing of the TA (layout/ta.py of commit ca27811, drc clean, with its input
ports' labels mended), matched by

    python3 layout/ta.py && signoff extract signoff/ta.toml ta

failed: "cap_cmim: 1 in the layout, 3 in the schematic; sg13_lv_pmos: 26 in the layout, 37 in the
schematic; ... in the layout, port vdd lacks 11 sg13_lv_pmos body, 9 sg13_lv_pmos source/drain".
In Magic's netlist every capacitor's top plate, the resistors' vdd ends and the drains of the
stack's devices were one node with the PMOS stack's NWell.

## Cause
The stack helper did not pass the PMOS flag on to the device helper, so the stack's devices had
no pSD: n+ Activ inside the NWell, which Magic reads as well contacts. Every source and drain in
that well (va, vb, vc, d1, out, outb, f1, f2 and the stack's vdd) became the well's node, and
the deck's drc has no rule that refuses it.

## Fix
The stack passes the flag (commit 68b22a8). The same command then wrote
build/extracted/ta.spice: the layout matches.
