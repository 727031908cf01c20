"""gm/ID tables of the kit's MOS devices at the corner of the environment.

Run: python3 sizing/mos.py [outdir]        (default outdir build/sizing/<corner>)

For sg13_lv_nmos, sg13_lv_pmos (supply vdd) and sg13_hv_nmos, sg13_hv_pmos (supply vcc, the
2.5 V rail they sit on) at L = minimum, 2x, 4x minimum and 1 um, W = 2 um, ng = 1, source and
bulk on their rail, V_DS = supply/2, one DC sweep of |V_GS| from 0 to the supply in 10 mV steps.
From the PSP operating point at each step:
    gm/ID   = gm / ID                                  [1/V]
    ID/W    = ID / W                                   [uA/um]
    fT      = gm / (2 pi (cgg + cgsol + cgdol))        [GHz]  (intrinsic gate capacitance plus
              both overlaps; their sum equals the gate's AC capacitance with the drain shorted)
    gds/ID  = gds / ID                                 [1/V]
Writes <outdir>/mos_<device>.csv (one row per L and V_GS) and prints a short summary as
`name = number` figures. One ngspice run per device, one thread; any error fails the script.
All figures are schematic.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

DEVICES = {  # name: (polarity, minimum L in um, supply key in the corner)
    "sg13_lv_nmos": ("n", 0.13, "vdd"),
    "sg13_lv_pmos": ("p", 0.13, "vdd"),
    "sg13_hv_nmos": ("n", 0.45, "vcc"),
    "sg13_hv_pmos": ("p", 0.40, "vcc"),
}
W_UM = 2.0
VGS_STEP_V = 0.01
OPVARS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]


def lengths_um(lmin_um):
    """L = minimum, 2x, 4x minimum and 1 um (sorted, no repeats)."""
    return sorted({round(lmin_um, 3), round(2 * lmin_um, 3), round(4 * lmin_um, 3), 1.0})


def deck_text(device, header, supply_v, raw_name):
    """One DC sweep of |V_GS| for every L of one device; drains at supply/2."""
    pol, lmin, _ = DEVICES[device]
    ls = lengths_um(lmin)
    lines = [f"* gm/ID sweep of {device}", f".include {header}",
             f"vsup sup 0 {supply_v}", f"vdrain dr 0 {supply_v / 2}"]
    if pol == "n":  # source and bulk at 0, gate = vgs
        lines.append("vgs g 0 0")
    else:  # source and bulk at the supply, gate = supply - vsg
        lines.append("vgs sup g 0")
    saves = []
    for k, l_um in enumerate(ls):
        # each device gets its own zero-volt drain source so its current reads alone
        lines.append(f"vd{k} dr d{k} 0")
        s = "0" if pol == "n" else "sup"
        lines.append(f"xm{k} d{k} g {s} {s} {device} w={W_UM}u l={l_um}u ng=1")
        inst = f"@n.xm{k}.n{device}"
        saves += [f"{inst}[{v}]" for v in OPVARS]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves) + " v(g)",
              f"dc vgs 0 {supply_v} {VGS_STEP_V}",
              f"write {raw_name} " + " ".join(saves) + " v(g)", ".endc", ".end"]
    return "\n".join(lines) + "\n", ls


def table_rows(data, device, ls, supply_v):
    """Rows (l_um, vgs_v, id_ua, gm_id, id_w_ua_um, ft_ghz, gds_id) from the raw vectors."""
    pol = DEVICES[device][0]
    vg = data["v(g)"]
    vgs = vg if pol == "n" else supply_v - vg
    rows = []
    for k, l_um in enumerate(ls):
        inst = f"@n.xm{k}.n{device}"
        ids = np.abs(data[f"i({inst}[ids])"])  # ngspice names a current vector i(...)
        gm = np.abs(data[f"{inst}[gm]"])
        gds = np.abs(data[f"{inst}[gds]"])
        cg = np.abs(data[f"{inst}[cgg]"]) + np.abs(data[f"{inst}[cgsol]"]) \
            + np.abs(data[f"{inst}[cgdol]"])
        ok = ids > 1e-12  # below a pA the ratios are noise of the model
        for i in np.nonzero(ok)[0]:
            rows.append((l_um, vgs[i], ids[i] * 1e6, gm[i] / ids[i], ids[i] / W_UM * 1e6,
                         gm[i] / (2 * np.pi * cg[i]) / 1e9, gds[i] / ids[i]))
    if not rows:
        raise spice.SimError(f"{device}: no current in the sweep")
    return rows


def value_at_gm_id(rows, l_um, gm_id, col):
    """Interpolate column `col` of one L at a gm/ID target (strong-inversion side)."""
    r = np.array([x for x in rows if x[0] == l_um])
    g = r[:, 3]
    top = int(np.argmax(g))
    g, v = g[top:][::-1], r[top:, col][::-1]  # gm/ID falls with V_GS above the peak
    if not (g[0] <= gm_id <= g[-1]):
        return float("nan")
    return float(np.interp(gm_id, g, v))


def main():
    c = spice.corner()
    outdir = Path(sys.argv[1]) if len(sys.argv) > 1 else \
        spice.ROOT / "build" / "sizing" / c["corner"]
    outdir.mkdir(parents=True, exist_ok=True)
    run, header, _ = spice.setup("sizing_mos", cells=[])  # the corner's model header
    (outdir / ".spiceinit").write_text((Path(run) / ".spiceinit").read_text())
    for device, (_, _, supkey) in DEVICES.items():
        supply_v = float(c[supkey])
        raw = f"mos_{device}.raw"
        text, ls = deck_text(device, header, supply_v, raw)
        deck = outdir / f"mos_{device}.sp"
        deck.write_text(text)
        spice.run(deck, outdir)
        rows = table_rows(spice.read_raw(outdir / raw), device, ls, supply_v)
        csv = outdir / f"mos_{device}.csv"
        with open(csv, "w") as fh:
            fh.write(f"# {device} corner={c['corner']} W={W_UM}um ng=1 vds={supply_v / 2}V"
                     " ft=gm/(2pi(cgg+cgsol+cgdol))\n")
            fh.write("l_um,vgs_v,id_ua,gm_id,id_w_ua_um,ft_ghz,gds_id\n")
            for r in rows:
                fh.write("{:.3f},{:.3f},{:.6g},{:.5g},{:.5g},{:.5g},{:.5g}\n".format(*r))
        print(f"wrote {csv}", file=sys.stderr)
        for l_um in ls:
            tag = f"{device}_l{l_um:g}".replace(".", "p")
            spice.figure(f"{tag}_idw_at_gmid10_ua_um", value_at_gm_id(rows, l_um, 10, 4))
            spice.figure(f"{tag}_ft_at_gmid10_ghz", value_at_gm_id(rows, l_um, 10, 5))
            spice.figure(f"{tag}_gds_id_at_gmid10", value_at_gm_id(rows, l_um, 10, 6))


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
