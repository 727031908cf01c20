"""Counter bench: runs benches/counter.sp for one case and measures it.

    python3 benches/counter_check.py [--corner tt|slow|fast] [--fckc-ghz 2.0] [--fcw 40]

Run folder build/counter/<corner>_<fckc>ghz_fcw<fcw>/ (header, cells, deck, raw, log). The deck
gives six reference cycles; cycle 1 starts from the flops' power-up states, so figures come from
cycles 2..5, read as the logic reads them: at the next CKR rise. Prints `name = number`:
    count_step          cnt_r step a cycle, bin(cnt_r(k+1)) - bin(cnt_r(k)) mod 64 (= fckc/fref)
    ckr_tcq_ps          CKC edge (port) to CKR rise (port)
    pedestal_ps         TIN width - r*Tc, r*Tc = REF rise to the CKC edge that CKR follows
    timeout_count       f = bin(cnt_t) - bin(cnt_r) mod 64 in the cycles without a crossing
    crossing_count      f in the cycles with a crossing
    cmp_to_ckt_edges    CKC edges (at the flops) from CMP's rise to CKT's rise (two by design)
    release_count       CKC edges (at the flops) from CKR's edge to pre's fall (F - 3)
    release_margin_ns   pre's fall to the next REF rise
    cnt_r_setup_ns      last cnt_r change before a CKR rise, to that rise
    cnt_r_hold_ns       CKR rise to the first cnt_r change after it
    power_mw            vdd power of counter and residue over whole reference periods
When fckc/fref <= F - 4 (a band-search case: no time-out before the next CKR) the time-out and
release figures do not exist; the bench then checks that pre stays high and prints the rest.
Any failed step or out-of-range figure exits non-zero. All figures are schematic.
"""
import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

FREF_HZ = 100e6
CORNERS = {  # the locked corners: mos, res, cap, hbt, dio sections; temp; vdd; vcc
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27, 1.2, 2.5),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 125, 1.14, 2.375),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", -40, 1.26, 2.625),
}


def write_header(path, corner):
    """The corner's model sections, temperature and supplies as .lib/.temp/.param lines."""
    mos, res, cap, hbt, dio, temp, vdd, vcc = CORNERS[corner]
    m = spice.KIT / "libs.tech" / "ngspice" / "models"
    path.write_text("\n".join([
        f"* {corner} corner for the counter bench",
        f".lib {m}/cornerMOSlv.lib {mos}", f".lib {m}/cornerMOShv.lib {mos}",
        f".lib {m}/cornerRES.lib {res}", f".lib {m}/cornerCAP.lib {cap}",
        f".lib {m}/cornerHBT.lib {hbt}", f".lib {m}/cornerDIO.lib {dio}",
        f".temp {temp}", f".param vdd={vdd}", f".param vcc={vcc}"]) + "\n")
    return vdd


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def gray_to_bin(g):
    """b5 = g5, b_i = b_(i+1) xor g_i; g is a list of bits, LSB first."""
    b, acc = 0, 0
    for i in reversed(range(len(g))):
        acc ^= g[i]
        b |= acc << i
    return b


def word_at(t, data, names, when, level):
    """The Gray word on nets `names` (LSB first) at time `when`, decoded to binary."""
    return gray_to_bin([int(np.interp(when, t, data[n]) > level) for n in names])


def edges_between(edges, t0, t1):
    """Number of edges in (t0, t1]."""
    return int(np.count_nonzero((edges > t0) & (edges <= t1)))


def fail(msg):
    raise spice.SimError(msg)


def measure(data, vdd, fckc_hz, fcw):
    """All figures of one run, as a dict; raises SimError on any failed check."""
    t = data["time"]
    h = vdd / 2
    ckc = crossings(t, data["v(ckc)"], h, True)
    ref = crossings(t, data["v(ref)"], h, True)
    ckr = crossings(t, data["v(ckr)"], h, True)
    ckr_f = crossings(t, data["v(ckr)"], h, False)
    tin_r = crossings(t, data["v(tin)"], h, True)
    tin_f = crossings(t, data["v(tin)"], h, False)
    if len(ref) != 6 or len(ckr) != 6:
        fail(f"{len(ref)} REF rises and {len(ckr)} CKR rises, six of each expected")
    if len(tin_r) != 6 or len(tin_f) != 6:
        fail(f"TIN rose {len(tin_r)} and fell {len(tin_f)} times: six pulses expected")
    tc = 1 / fckc_hz
    rn = [f"v(r{i})" for i in range(6)]
    tn = [f"v(t{i})" for i in range(6)]
    f_half = fcw // 2
    out = {}

    # retimer, residue: per cycle, the internal clock edge CKR follows is the last one before
    # CKR's rise; its port edge is the last port edge before that
    clk = crossings(t, data["v(xcnt.clk)"], h, True)
    edge_int, tcq, ped = [], [], []
    for k in range(1, 6):
        ei = clk[clk < ckr[k]][-1]
        e = ckc[ckc < ei][-1]
        rtc = e - ref[k]
        if not 0 < rtc < 1.1 * tc:
            fail(f"cycle {k + 1}: CKR follows a CKC edge {1e12 * rtc:.0f} ps after REF")
        edge_int.append(ei)
        tcq.append(ckr[k] - e)
        ped.append((tin_f[k] - tin_r[k]) - rtc)
    out["ckr_tcq_ps"] = 1e12 * np.mean(tcq)
    out["pedestal_ps"] = 1e12 * np.mean(ped)
    print(f"r*Tc {[round(1e12 * (tin_f[k] - tin_r[k] - p)) for k, p in zip(range(1, 6), ped)]} ps",
          file=sys.stderr)
    if min(ped) <= 0:
        fail("pedestal not positive")

    # count: cnt_r of cycle k read at CKR rise k+1, cycles 2..5
    words_r = [word_at(t, data, rn, ckr[k], h) for k in range(2, 6)]
    steps = [(b - a) % 64 for a, b in zip(words_r, words_r[1:])]
    n_exp = round(fckc_hz / FREF_HZ)
    print(f"cnt_r words {words_r}, steps {steps}", file=sys.stderr)
    if any(s != n_exp for s in steps):
        fail(f"cnt_r steps {steps}, {n_exp} expected")
    out["count_step"] = float(steps[0])

    # cnt_r output registers against CKR
    chg = np.sort(np.concatenate([crossings(t, data[n], h, True) for n in rn]
                                 + [crossings(t, data[n], h, False) for n in rn]))
    setup, hold = [], []
    for k in range(2, 6):
        before, after = chg[chg < ckr[k]], chg[chg > ckr[k]]
        if len(before) == 0 or len(after) == 0:
            fail(f"no cnt_r change around CKR rise {k + 1}")
        setup.append(ckr[k] - before[-1])
        hold.append(after[0] - ckr[k])
    out["cnt_r_setup_ns"] = 1e9 * min(setup)
    out["cnt_r_hold_ns"] = 1e9 * min(hold)

    pre_f = crossings(t, data["v(pre)"], h, False)
    if n_exp > f_half - 4:
        # time-out in cycles 2, 4 (no cmp); crossing in cycles 3, 5
        ckt_r = crossings(t, data["v(ckt)"], h, True)
        cmp_r = crossings(t, data["v(cmp)"], h, True)
        to_f, cr_f, rel, marg, c2 = [], [], [], [], []
        for k in range(1, 5):  # cycle k+1, read at CKR rise k+2 (index k+1)
            wr = word_at(t, data, rn, ckr[k + 1], h)
            wt = word_at(t, data, tn, ckr[k + 1], h)
            ovf = int(np.interp(ckr[k + 1], t, data["v(ovf)"]) > h)
            f = (wt - wr) % 64
            pf = pre_f[(pre_f > ckr[k]) & (pre_f < ref[k + 1])]
            if len(pf) != 1:
                fail(f"cycle {k + 1}: {len(pf)} falls of pre before the next REF")
            rel.append(edges_between(clk, edge_int[k - 1], pf[0]))
            marg.append(ref[k + 1] - pf[0])
            if k % 2 == 1:  # cycles 2, 4: no crossing
                if ovf != 1:
                    fail(f"cycle {k + 1}: no crossing but ovf = 0")
                to_f.append(f)
            else:
                if ovf != 0:
                    fail(f"cycle {k + 1}: crossing but ovf = 1")
                cr_f.append(f)
                cr = cmp_r[(cmp_r > ref[k]) & (cmp_r < ref[k + 1])][0]
                kr = ckt_r[ckt_r > cr][0]
                c2.append(edges_between(clk, cr, kr))
        print(f"time-out f {to_f}, crossing f {cr_f}, release edges {rel}", file=sys.stderr)
        if len(set(to_f)) != 1 or to_f[0] != f_half - 4:
            fail(f"time-out codes {to_f}, {f_half - 4} expected")
        if len(set(rel)) != 1 or rel[0] != f_half - 3:
            fail(f"release after {rel} CKC edges, {f_half - 3} expected")
        if len(set(cr_f)) != 1:
            fail(f"crossing codes differ: {cr_f}")
        if set(c2) != {2}:
            fail(f"CKT came {c2} CKC edges after CMP, 2 expected")
        out["timeout_count"] = float(to_f[0])
        out["crossing_count"] = float(cr_f[0])
        out["cmp_to_ckt_edges"] = float(c2[0])
        out["release_count"] = float(rel[0])
        out["release_margin_ns"] = 1e9 * min(marg)
    else:
        # band-search case: the timer never reaches the release; pre must stay high
        late = pre_f[pre_f > ckr[1]]
        if len(late):
            fail(f"pre fell at {1e9 * late[0]:.2f} ns in a case with no release count")
        print("no release count before the next CKR (band-search case): pre held high",
              file=sys.stderr)

    # power over the four whole reference periods from REF rise 2 to REF rise 6
    m = (t >= ref[1]) & (t <= ref[5])
    p = -data["i(vdd)"][m] * data["v(vdd)"][m]
    out["power_mw"] = 1e3 * np.trapezoid(p, t[m]) / (t[m][-1] - t[m][0])
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--fckc-ghz", type=float, default=2.0)
    ap.add_argument("--fcw", type=int, default=40)
    a = ap.parse_args()
    if not 32 <= a.fcw <= 40:
        fail("FCW outside 32..40")
    run = spice.ROOT / "build" / "counter" / f"{a.corner}_{a.fckc_ghz:g}ghz_fcw{a.fcw}"
    run.mkdir(parents=True, exist_ok=True)
    vdd = write_header(run / "header.spice", a.corner)
    spice._own_netlist(run / "cells.spice", ["counter", "residue"])
    shutil.copy(spice.KIT / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    deck = (spice.ROOT / "benches" / "counter.sp").read_text()
    # REF reaches the port 0.3 Tc before the sixth CKC edge (port: pulse delay 0.1 ns plus
    # about 0.07 ns of the source's inverters; REF's inverters about 0.13 ns)
    tref0 = 0.1e-9 + 0.07e-9 + 5.7 / (a.fckc_ghz * 1e9) - 0.13e-9
    # CMP about 3.3 ns after REF, half a period after a CKC edge at the flops (tree about
    # 0.2 ns), so the two-edge count of its retimer is not decided by the flop's aperture
    tc = 1 / (a.fckc_ghz * 1e9)
    tcmp = round(3.3e-9 / tc) * tc + 0.8 * tc + 0.27e-9
    new = (f".param fckc={a.fckc_ghz}e9 fcw={a.fcw} tref0={tref0 * 1e9:.3f}n "
           f"tcmp={tcmp * 1e9:.3f}n")
    deck = deck.replace(".param fckc=2.0e9 fcw=40 tref0=2.39n tcmp=3.3n", new)
    if new not in deck:
        fail("the deck's .param line was not found")
    (run / "counter.sp").write_text(deck)
    spice.run(run / "counter.sp", run)
    figs = measure(spice.read_raw(run / "counter.raw"), vdd, a.fckc_ghz * 1e9, a.fcw)
    for name, value in figs.items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
