"""Residue and TA bench: the pedestal and its cancellation (design review R3, R4), outside signoff.

    python3 benches/ta_pedestal.py --corner slow [--trim 8] [--no-cancel]

Set-up. The counter's REF retimer, as the counter builds it (its clock branch XC1, XC2 with its
load, XC3R, XC4R; REF's data path XRB1..XRB4; the retimer flop; XKB1 and XKB3 with their loads,
the counter's own subcircuits), makes CKR from CKC at 1600 MHz (a pulse source with 40 ps edges
through two kit inverters) and REF (100 ps edges through two kit inverters). REF's period is
13 Tc - 15 ps, so each cycle REF comes 15 ps earlier against CKC and the residue grows by 15 ps,
from 70 ps before the seam (residues near the top of the range) across it to 155 ps after.
residue and ta (trim static) as the blocks are, ta's ib from the bias block; ckr also drives a
kit flop's clock pin and 10 fF (the logic), cmp a kit flop's d (the counter's retimer) and 3 fF.
pre (the counter's precharge) from a pulse source through a kit inverter pair: high from 6.8 to
7.6 ns after each REF rise. With --no-cancel the TA's ped input is held at vss (the residue's
ped output then drives an equal input stage's load, 8 fF).

Per cycle: r = REF rise to the CKC edge that CKR follows (port to port); TIN's and PED's widths
and 20..80 % edges; the drop of v(C_A) over the cycle (just before TIN to just before pre);
v(C_B) - v(C_A) at CKR; t_x = cmp's rise after CKR's rise. The seam is the smallest r seen;
rs = r - seam. Over 0 <= rs <= 150 ps:
    a_lin_pct    peak |drop - line(rs)| over the drop's span on that range (R4: <= 2 %)
    gain         d t_x / d rs, least squares over rs >= 30 ps (past the seam's knee)
    t0_ps        the line's t_x at rs = 0 (the fixed part: G p + t_cmp uncancelled, t_cmp with
                 cancellation)
    x_seam_ps    t_x at the smallest rs, minus t0_ps (a crossing near the seam off the line)
    pedestal_ps  TIN's width at the smallest rs; ped_ps PED's width there
    tin_edge_ps  slowest TIN edge (20..80 %) over the cycles
    dv_ckr_mv    v(C_B) - v(C_A) at CKR's rise at the smallest rs (> 0: no crossing before CKR)
Run folder build/ta/pedestal_<corner>_trim<n>[_nocancel]/. Exits non-zero on a failed step.
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from tdc import crossings  # noqa: E402

F_MHZ = 1600
N_CYCLES = 16
STEP_S = 15e-12
R_START_S = -70e-12              # first cycle: REF 70 ps after a CKC edge (just missed)
PRE_RISE_S, PRE_FALL_S = 6.8e-9, 7.6e-9


def retimer_lines():
    """The counter's REF retimer as blocks/counter.sp builds it: CKC (net ckc) through its clock
    branch into the retimer flop, REF (net ref) through its data path, CKR (net ckr) through its
    buffers, with the loads on ck2, clk, ckrn and ckr."""
    return [
        "* the counter's REF retimer (blocks/counter.sp: XC1, XC2, XC3, XC3B, XC3R, XC4R, XRB1..4,",
        "* XFR, XKB1, XKB3 and the loads on ck2, ckrn and ckr)",
        "xc1 ckc ck1c vdd 0 counter_inv wn=1u", "xc2 ck1c ck2 vdd 0 counter_inv wn=3u",
        "xc3 ck2 ck3 vdd 0 counter_inv wn=6u", "xc3b ck2 clkb vdd 0 counter_inv wn=4u",
        "xcw3 ck2 0 cparasitic c=3f", "xc4 ck3 clk vdd 0 counter_inv wn=12u",
        "xcw1 clk 0 cparasitic c=130f",
        "xc3r ck2 ck3r vdd 0 counter_inv wn=1u", "xc4r ck3r clkr vdd 0 counter_inv wn=1u",
        "xrb1 ref refb vdd 0 counter_inv wn=1u", "xrb2 refb refc vdd 0 counter_inv wn=1u",
        "xrb3 refc refd vdd 0 counter_inv wn=1u", "xrb4 refd refi vdd 0 counter_inv wn=1u",
        "xfr refi clkr ckrq vdd 0 counter_tspc",
        "xkb1 ckrq ckrn vdd 0 counter_inv wn=2u", "xkb3 ckrn ckr vdd 0 counter_inv wn=4u",
        "xcw6 ckr 0 cparasitic c=10f", "xcw4 ckrn 0 cparasitic c=5f",
        "xf1 ckrn clk f1q vdd 0 counter_tspc", "xg1 g1o ckrn f1q vdd 0 sg13g2_nor2_1",
        "xwl1 wl1o ckrn f1q vdd 0 sg13g2_nand2_1", "xwo1 wo1o ckrn f1q vdd 0 sg13g2_nand2_1",
    ]


def deck_text(vdd, vcc, trim_n, cancel, header, netlist, raw):
    tc = 1e-6 / F_MHZ
    tref = 13 * tc - STEP_S
    t_ck0 = 0.2e-9
    # REF port rises ~60 ps after its source's 50 % point (two kit inverters): aim the first
    # cycle's REF R_START_S after CKC edge 3 at the port (CKC port ~45 ps after its source)
    t_ref0 = t_ck0 + 3 * tc - R_START_S - 20e-12
    stop = t_ref0 + N_CYCLES * tref + 1e-9
    trims = ["trh" if i < trim_n else "trl" for i in range(16)]
    ped_ta = "ped" if cancel else "0"
    lines = [
        f"* residue and ta bench: 1600 MHz, trim {trim_n}, pedestal {'cancelled' if cancel else 'not cancelled'}",
        f".include {header}", f".include {spice.STDCELL}", f".include {netlist}",
        f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}", f"vcc vcc 0 {vcc}",
        f"vth trh 0 {vdd}", "vtl trl 0 0",
        f"vck ck0 0 pulse(0 {vdd} {t_ck0:.6e} 40p 40p {tc / 2 - 40e-12:.6e} {tc:.6e})",
        "xck1 ck1 ck0 vdrv 0 sg13g2_inv_1", "xck2 ckc ck1 vdrv 0 sg13g2_inv_2",
        f"vrf rf0 0 pulse(0 {vdd} {t_ref0:.6e} 100p 100p {tref / 2 - 100e-12:.6e} {tref:.6e})",
        "xrf1 rf1 rf0 vdrv 0 sg13g2_inv_1", "xrf2 ref rf1 vdrv 0 sg13g2_inv_1",
        f"vpr pr0 0 pulse(0 {vdd} {t_ref0 + PRE_RISE_S:.6e} 50p 50p "
        f"{PRE_FALL_S - PRE_RISE_S - 50e-12:.6e} {tref:.6e})",
        "xpr1 pr1 pr0 vdrv 0 sg13g2_inv_1", "xpr2 pre pr1 vdrv 0 sg13g2_inv_2",
        *retimer_lines(),
        "* the blocks",
        "xbias vdd ib_dac ib_div ib_ta vcc vdd 0 bias",
        "xldac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "xldiv ib_div ib_div 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "xres ref ckr tin ped vdd 0 residue",
        f"xta tin {ped_ta} ckr pre " + " ".join(trims) + " ib_ta cmp vdd 0 ta",
        "* next stages",
        "xlck lckq ckr vdrv vdrv vdrv 0 sg13g2_dfrbpq_1", "xwck ckr 0 cparasitic c=10f",
        "xlcmp cmp clkb lcq vdd 0 counter_tspc", "xwcmp cmp 0 cparasitic c=3f",
    ]
    if not cancel:
        lines.append("xwped ped 0 cparasitic c=8f")
    # operating point: pre is low at the start, so the TA's C_A and C_B nodes (va, vb) have no
    # DC path, nor have the single-phase clock flops' stage-3 nodes while their clock is low.
    # Preset them (C_A and C_B precharged to vdd; CKR low, the flops' qb high, as the counter
    # bench does): without va and vb the operating point fails at slow and cold
    lines.append(f".ic v(xta.va)={vdd} v(xta.vb)={vdd} v(ckrq)=0 v(xfr.qb)={vdd} "
                 f"v(xf1.qb)={vdd} v(xlcmp.qb)={vdd}")
    save = "v(ckc) v(ref) v(ckr) v(tin) v(ped) v(cmp) v(pre) v(xta.va) v(xta.vb)"
    lines += [".control", "set num_threads=1", "option method=trap",
              f"tran 5p {stop:.6e}", f"write {raw} {save}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tref


def edge_time(t, v, t_cross, lo, hi):
    """20..80 % time of the edge of v through t_cross (rising or falling)."""
    w = (t > t_cross - 200e-12) & (t < t_cross + 200e-12)
    tt, vv = t[w], v[w]
    a = np.concatenate([crossings(tt, vv, lo, True), crossings(tt, vv, lo, False)])
    b = np.concatenate([crossings(tt, vv, hi, True), crossings(tt, vv, hi, False)])
    if not len(a) or not len(b):
        raise spice.SimError(f"edge at {t_cross * 1e9:.3f} ns does not reach 20 and 80 %")
    return abs(b[np.argmin(abs(b - t_cross))] - a[np.argmin(abs(a - t_cross))])


def measure(w, vdd, tref):
    t = w["time"]
    h = vdd / 2
    ref = crossings(t, w["v(ref)"], h)
    ckc = crossings(t, w["v(ckc)"], h)
    ckr = crossings(t, w["v(ckr)"], h)
    tin_r, tin_f = crossings(t, w["v(tin)"], h), crossings(t, w["v(tin)"], h, rising=False)
    ped_r, ped_f = crossings(t, w["v(ped)"], h), crossings(t, w["v(ped)"], h, rising=False)
    cmp_r = crossings(t, w["v(cmp)"], h)
    pre_r = crossings(t, w["v(pre)"], h)
    rows = []
    # the first cycle starts from the operating point; the last REF edge only ends the run
    for t_ref in ref[1:][ref[1:] + tref < t[-1]]:
        k = ckr[(ckr > t_ref) & (ckr < t_ref + 1.5e-9)]
        if len(k) != 1:
            raise spice.SimError(f"REF at {t_ref * 1e9:.3f} ns: {len(k)} CKR edges after it")
        e = ckc[ckc < k[0]][-1]
        ti = tin_r[(tin_r > t_ref) & (tin_r < k[0] + 0.2e-9)]
        tf = tin_f[(tin_f > (ti[0] if len(ti) else t_ref)) & (tin_f < k[0] + 0.4e-9)]
        pr = ped_r[(ped_r > t_ref) & (ped_r < t_ref + 1.0e-9)]
        pf = ped_f[(ped_f > t_ref) & (ped_f < t_ref + 1.2e-9)]
        c = cmp_r[(cmp_r > k[0]) & (cmp_r < t_ref + PRE_RISE_S)]
        p = pre_r[(pre_r > t_ref) & (pre_r < t_ref + tref)]
        if not (len(ti) == len(tf) == len(pr) == len(pf) == len(c) == len(p) == 1):
            raise spice.SimError(f"REF at {t_ref * 1e9:.3f} ns: tin {len(ti)}/{len(tf)}, ped "
                                 f"{len(pr)}/{len(pf)}, cmp {len(c)}, pre {len(p)} edges")
        va0 = np.interp(t_ref, t, w["v(xta.va)"])
        va1 = np.interp(p[0] - 50e-12, t, w["v(xta.va)"])
        dv = np.interp(k[0], t, w["v(xta.vb)"]) - np.interp(k[0], t, w["v(xta.va)"])
        edges = [edge_time(t, w["v(tin)"], x, 0.2 * vdd, 0.8 * vdd) for x in (ti[0], tf[0])]
        rows.append((e - t_ref, tf[0] - ti[0], pf[0] - pr[0], max(edges), va0 - va1, dv,
                     c[0] - k[0]))
    return np.array(rows)


def figures(rows, vdd):
    r, tin_w, ped_w, edge, drop, dv, tx = rows.T
    seam = r.min()
    rs = r - seam
    i0 = int(np.argmin(rs))
    band = (rs >= -1e-15) & (rs <= 150e-12 + 1e-15)
    if band.sum() < 8:
        raise spice.SimError(f"only {band.sum()} cycles within 150 ps of the seam")
    fit = np.polyfit(rs[band], drop[band], 1)
    a_lin = np.abs(drop[band] - np.polyval(fit, rs[band])).max() / np.ptp(drop[band]) * 100
    lin = band & (rs >= 30e-12)
    g, t0 = np.polyfit(rs[lin], tx[lin], 1)
    return {"seam_ps": seam * 1e12, "a_lin_pct": a_lin, "a_slope_mv_per_ps": fit[0] * 1e-9,
            "gain": g, "t0_ps": t0 * 1e12, "x_seam_ps": (tx[i0] - t0) * 1e12,
            "pedestal_ps": tin_w[i0] * 1e12 - rs[i0] * 1e12, "ped_ps": ped_w[i0] * 1e12,
            "tin_edge_ps": edge.max() * 1e12, "dv_ckr_mv": dv[i0] * 1e3,
            "tx_top_ps": (t0 + g * 625e-12) * 1e12}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=["tt", "slow", "fast"])
    ap.add_argument("--trim", type=int, default=8)
    ap.add_argument("--no-cancel", action="store_true")
    a = ap.parse_args()
    os.environ["SKAQPLL_CORNER"] = a.corner
    c = spice.corner()
    vdd, vcc = float(c["vdd"]), float(c["vcc"])
    run = spice.ROOT / "build" / "ta" / f"pedestal_{a.corner}_trim{a.trim}{'_nocancel' if a.no_cancel else ''}"
    run.mkdir(parents=True, exist_ok=True)
    header, netlist = run / "header.spice", run / "cells.spice"
    spice._own_header(header)
    spice._own_netlist(netlist, ["bias", "counter", "residue", "ta"])
    (run / ".spiceinit").write_bytes((spice.KIT / "libs.tech" / "ngspice" / ".spiceinit").read_bytes())
    text, tref = deck_text(vdd, vcc, a.trim, not a.no_cancel, header, netlist, "pedestal.raw")
    (run / "pedestal.sp").write_text(text)
    t0 = time.time()
    spice.run(run / "pedestal.sp", run)
    rows = measure(spice.read_raw(run / "pedestal.raw"), vdd, tref)
    for row in rows:
        print("r {:7.1f} ps  tin {:6.1f}  ped {:6.1f}  edge {:5.1f}  dVa {:6.1f} mV  dv(ckr) {:6.1f} mV"
              "  t_x {:7.1f} ps".format(row[0] * 1e12, row[1] * 1e12, row[2] * 1e12,
                                         row[3] * 1e12, row[4] * 1e3, row[5] * 1e3,
                                         row[6] * 1e12), file=sys.stderr)
    fig = figures(rows, vdd)
    for k, v in fig.items():
        spice.figure(k, v)
    spice.figure("run_s", time.time() - t0)
    check_stretch(fig["gain"])
    return 0


def check_stretch(gain):
    """A TA whose crossing does not stretch the residue (gain <= 1: the comparator fires at a
    fixed time, e.g. on its release) is a failed run, not a figure."""
    if not gain > 1:
        raise spice.SimError(f"crossing gain {gain:.3g}: the TA does not stretch the residue")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as exc:
        print(f"ta pedestal bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
