"""CMP retimer bench: CKT's delay after cmp and the fine code across one CKC period of cmp delay.

    SKAQPLL_CORNER=tt|slow|fast python3 benches/cmp_retime.py [--fckc-mhz 1600]

benches/cmp_retime.sp: the counter alone, CKC through two kit inverters as the counter bench
drives it, FCW 32 (time-out at F - 4 = 12 counts after CKR, release at 13), REF every 15 CKC
periods. Reference cycles 0 and 1 have no crossing (cycle 0 starts the timer, which the
start state leaves unloaded; cycle 1 must time out); in cycles 2..N+1 cmp, a kit gate's edge,
rises E0 + j Tc/8 after the CKC edge that CKR follows (j = k - 2 = 0..12; E0 = 3.625 Tc puts
the clkb edges that take cmp near steps 2 and 10 at tt and slow), and stays high until 14 Tc
after that edge, past the release. Every flop starts by .ic (counter bench's start state).
The clock is the given one, or without --fckc-mhz each of 1600 MHz and the corner's fastest
counter clock (tt 2.0, slow 2.2, fast 3.0 GHz), one run each, one after the other.
Per step (stderr): cmp after CKR, cmp after the clkb rise that takes it, CKT's delay after
cmp (ports, mid-swing), f read at the next CKR rise as the logic reads it, ovf.
Figures (`name = number`, schematic), each with the clock in MHz in its name:
    ckt_delay_mean_tc_<f>     CKT's delay after cmp, mean over the steps, in CKC periods
    ckt_delay_min_tc_<f>, ckt_delay_max_tc_<f>   least and largest
    code_width_steps_<f>      steps between the two code changes inside the run (8 = Tc/8 x 8)
    q1_slack_ps_<f>           least time from q1's rise (mid-swing) to the clk rise that reads
                              it: what a late q1 has left to settle
    dckt_setup_ps_<f>         least time from dckt's rise to the clk rise that sets CKT
    meta_window_ps_<f>        least time from a clkb rise to the next clk rise (q1's
                              resolution window), against half a period of the corner's
                              fastest clock
Any failed check (a code that skips, falls, or changes by more than one between steps; a
complete code not 8 steps wide; CKT set more or less than once a cycle; ovf not 1 in the
time-out cycle and 0 with a crossing) exits non-zero after the figures of the run.
"""
import argparse
import shutil
import sys
import time

import numpy as np

from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import counter_check as cc  # noqa: E402
import spice  # noqa: E402

FCW = 32
NREF = 15                 # CKC periods a reference cycle (release at 13 after CKR)
E0_TC = 3.625             # first cmp delay after the CKC edge that CKR follows
STEP_TC = 1 / 8           # cmp's step a cycle
N_STEP = 13               # 0 .. 1.5 Tc
CMP_FALL_TC = 14.0        # cmp falls this long after that edge (past the release at 13)
EDGE_PS = 100e-12


def case_lines(fckc_hz, state, vdd, flops):
    """The .param line, the .ic lines and vcm's pwl; returns (lines, tstop)."""
    tc = 1 / fckc_hz
    tref0 = 0.1e-9 + 0.07e-9 + 5.7 * tc - 0.13e-9     # as the counter bench: REF 0.3 Tc early
    tref = NREF * tc
    pts = [(0.0, 0.0)]
    for k in range(2, N_STEP + 2):
        edge = tref0 + k * tref + 0.3 * tc            # the CKC edge CKR follows (source side)
        tr = edge + (E0_TC + (k - 2) * STEP_TC) * tc
        tf = edge + CMP_FALL_TC * tc
        pts += [(tr, 0.0), (tr + EDGE_PS, vdd), (tf, vdd), (tf + EDGE_PS, 0.0)]
    tstop = tref0 + (N_STEP + 2) * tref + 0.3 * tc + 1e-9
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    lines = [f"* cmp retimer bench case: CKC {fckc_hz / 1e9:g} GHz, FCW {FCW}",
             f".param fckc={fckc_hz:.6e} fcw={FCW} nref={NREF} tref0={tref0:.6e} "
             f"tstop={tstop:.6e}",
             f"vcm cm0 0 pwl({pwl})"]
    return lines + cc.ic_lines(state, vdd, flops), tstop


def measure(data, vdd, fckc_hz, fast_hz, tag, out):
    t = data["time"]
    h = vdd / 2
    tc = 1 / fckc_hz
    up = lambda n: cc.crossings(t, data[n], h, True)  # noqa: E731
    ref, ckr, cmp_r, ckt_r = up("v(ref)"), up("v(ckr)"), up("v(cmp)"), up("v(ckt)")
    clk, clkb, q1 = up("v(xcnt.clk)"), up("v(xcnt.clkb)"), up("v(xcnt.q1)")
    dckt = up("v(xcnt.dckt)")
    if len(ref) != N_STEP + 3 or len(ckr) != N_STEP + 3:
        cc.fail(f"{len(ref)} REF and {len(ckr)} CKR rises, {N_STEP + 3} expected")
    rn = [f"v(r{i})" for i in range(6)]
    tn = [f"v(t{i})" for i in range(6)]
    codes, delays, slack, setup, bad = [], [], [], [], []
    for k in range(1, N_STEP + 2):
        wr = cc.word_at(t, data, rn, ckr[k + 1], h)
        wt = cc.word_at(t, data, tn, ckr[k + 1], h)
        f = (wt - wr) % 64
        ovf = int(np.interp(ckr[k + 1], t, data["v(ovf)"]) > h)
        n_ckt = int(np.count_nonzero((ckt_r > ckr[k]) & (ckt_r < ref[k + 1])))
        if n_ckt != 1:
            bad.append(f"cycle {k}: CKT rose {n_ckt} times")
        if k == 1:
            print(f"cycle 1 (no crossing): f {f}, ovf {ovf}", file=sys.stderr)
            if ovf != 1 or f != FCW // 2 - 4:
                bad.append(f"time-out cycle: f {f}, ovf {ovf}; {FCW // 2 - 4} and 1 expected")
            continue
        c = cmp_r[(cmp_r > ref[k]) & (cmp_r < ref[k + 1])]
        if len(c) != 1:
            cc.fail(f"cycle {k}: {len(c)} cmp rises")
        c = c[0]
        kt = ckt_r[ckt_r > c][0]
        b = clkb[clkb > c][0]
        q = q1[(q1 > c) & (q1 < kt)]
        if len(q) != 1:
            cc.fail(f"cycle {k}: {len(q)} q1 rises between cmp and CKT")
        e_read = clk[clk > q[0]][0]
        slack.append(e_read - q[0])
        dk = dckt[(dckt > c) & (dckt < e_read)]
        if len(dk):
            setup.append(e_read - dk[-1])
        if ovf != 0:
            bad.append(f"cycle {k}: crossing but ovf 1")
        codes.append(f)
        delays.append((kt - c) / tc)
        print(f"step {k - 2:2d}: cmp {1e12 * (c - ckr[k]):7.1f} ps after CKR "
              f"({(c - ckr[k]) / tc:.3f} Tc), clkb {1e12 * (b - c):6.1f} ps later, "
              f"CKT {1e12 * (kt - c):6.1f} ps after cmp ({(kt - c) / tc:.3f} Tc), f {f}, "
              f"ovf {ovf}", file=sys.stderr)
    diffs = [(b - a) % 64 for a, b in zip(codes, codes[1:])]
    for j, d in enumerate(diffs):
        if d not in (0, 1):
            bad.append(f"code changes by {d if d < 32 else d - 64} between steps {j} and {j + 1}")
    ups = [j for j, d in enumerate(diffs) if d == 1]
    print(f"codes {codes}", file=sys.stderr)
    out[f"ckt_delay_mean_tc_{tag}"] = float(np.mean(delays))
    out[f"ckt_delay_min_tc_{tag}"] = float(min(delays))
    out[f"ckt_delay_max_tc_{tag}"] = float(max(delays))
    if len(ups) == 2:
        out[f"code_width_steps_{tag}"] = float(ups[1] - ups[0])
        if ups[1] - ups[0] != round(1 / STEP_TC):
            bad.append(f"a complete code is {ups[1] - ups[0]} steps wide, "
                       f"{round(1 / STEP_TC)} expected")
    else:
        bad.append(f"{len(ups)} code changes in the run, two expected")
    out[f"q1_slack_ps_{tag}"] = 1e12 * min(slack)
    if setup:
        out[f"dckt_setup_ps_{tag}"] = 1e12 * min(setup)
    win = [clk[clk > x][0] - x for x in clkb if x < clk[-1]]
    out[f"meta_window_ps_{tag}"] = 1e12 * min(win)
    print(f"half a period of the corner's fastest clock: {0.5e12 / fast_hz:.1f} ps",
          file=sys.stderr)
    if bad:
        cc.fail("; ".join(bad))
    return out


def run_one(name, vdd, fckc_hz, fast_hz):
    tag = f"{round(fckc_hz / 1e6)}"
    run = spice.ROOT / "build" / "cmp_retime" / f"{name}_{tag}"
    run.mkdir(parents=True, exist_ok=True)
    header, netlist = run / "header.spice", run / "cells.spice"
    spice._own_header(header)
    spice._own_netlist(netlist, ["counter"])
    shutil.copy(spice.KIT / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    flops = cc.flop_instances(netlist.read_text())
    lines, _ = case_lines(fckc_hz, cc.start_state(""), vdd, flops)
    (run / "case.spice").write_text("\n".join(lines) + "\n")
    deck = (spice.ROOT / "benches" / "cmp_retime.sp").read_text()
    for mark, path in ((".include HEADER", header), (".include NETLIST", netlist)):
        if deck.count(mark) != 1:
            cc.fail(f"the deck's line {mark!r} was not found once")
        deck = deck.replace(mark, f".include {path}")
    (run / "cmp_retime.sp").write_text(deck)
    t0 = time.monotonic()
    spice.run(run / "cmp_retime.sp", run)
    print(f"{name} {tag} MHz: ngspice {time.monotonic() - t0:.0f} s ({run})", file=sys.stderr)
    figs = {}
    try:
        measure(spice.read_raw(run / "cmp_retime.raw"), vdd, fckc_hz, fast_hz, tag, figs)
    finally:
        for k, v in figs.items():
            spice.figure(k, v)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fckc-mhz", type=float, help="one counter clock (default: both)")
    a = ap.parse_args()
    c = spice.corner()
    name, vdd = c["corner"], float(c["vdd"])
    fast_hz = cc.FCKC_GHZ[name] * 1e9
    clocks = [a.fckc_mhz * 1e6] if a.fckc_mhz else [1600e6, fast_hz]
    for f in clocks:
        run_one(name, vdd, f, fast_hz)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
