"""The CMP retimer bench's measurement code (benches/cmp_retime.py) on hand-made waveforms with
known answers: CKC at 1.6 GHz, a 200 ps clock tree to clk, clkb 60 ps ahead of clk's falling
edge, flop outputs 60 ps after their clock; cmp taken on clkb, CKT on the next clk edge."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cmp_retime as cr  # noqa: E402
import counter_check as cc  # noqa: E402

VDD = 1.2
FCKC = 1.6e9
TC = 1 / FCKC
TREE = 0.2e-9
SKEW = 60e-12          # clkb's rise ahead of clk's fall
TCQ = 60e-12
TREF0 = 3.5e-9
CKC0 = 0.12e-9


def gray(n):
    return n ^ (n >> 1)


def wave(t, changes, init=0):
    """0/1 levels changing at the given (time, level) pairs, 10 ps ramps centred on each."""
    xp, fp, lv = [t[0]], [init], init
    for tk, new in sorted(changes):
        xp += [tk - 5e-12, tk + 5e-12]
        fp += [lv, new]
        lv = new
    xp.append(t[-1])
    fp.append(lv)
    return VDD * np.interp(t, xp, fp)


def synth(skip_at=None):
    """Waveforms of a right-working retimer; skip_at: the step whose CKT comes one edge late."""
    tref = cr.NREF * TC
    n_ref = cr.N_STEP + 3
    t = np.arange(0, TREF0 + n_ref * tref + 2e-9, 2e-12)
    ckc_r = CKC0 + TC * np.arange(int(t[-1] / TC) + 2)
    clk_r = ckc_r + TREE
    clkb_r = clk_r + TC / 2 - SKEW
    d = {"time": t}
    d["v(ckc)"] = wave(t, [(x, 1) for x in ckc_r] + [(x + TC / 2, 0) for x in ckc_r])
    d["v(xcnt.clk)"] = wave(t, [(x, 1) for x in clk_r] + [(x + TC / 2, 0) for x in clk_r])
    d["v(xcnt.clkb)"] = wave(t, [(x, 1) for x in clkb_r] + [(x + TC / 2, 0) for x in clkb_r])
    refs = TREF0 + tref * np.arange(n_ref)
    d["v(ref)"] = wave(t, [(x, 1) for x in refs] + [(x + tref / 2, 0) for x in refs])
    ei = [int(np.nonzero(clk_r > r)[0][0]) for r in refs]      # index of the edge CKR follows
    ckr = [clk_r[i] + TCQ for i in ei]
    d["v(ckr)"] = wave(t, [(x, 1) for x in ckr] + [(x + tref / 2, 0) for x in ckr])
    cmp, q1, dckt, ckt, r_ch, t_ch, ovf = [], [], [], [], [], [], []
    for k in range(n_ref - 1):
        w_r = (7 + cr.NREF * k) % 64
        if k < 2:
            n_edges, ov = 12, 1
        else:
            c = ckr[k] + (3.175 + (k - 2) * cr.STEP_TC) * TC
            cmp += [(c, 1), (clk_r[ei[k]] + 14 * TC, 0)]
            b = clkb_r[clkb_r > c][0]
            q1 += [(b + TCQ, 1), (clk_r[ei[k]] + 14 * TC + TCQ, 0)]
            e = int(np.nonzero(clk_r > b)[0][0]) + (1 if k - 2 == skip_at else 0)
            dckt += [(b + TCQ + 10e-12, 1), (clk_r[e] + TCQ, 0)]
            n_edges, ov = e - ei[k], 0
        ckt += [(clk_r[ei[k] + n_edges] + TCQ, 1), (clk_r[ei[k] + 13] + TCQ, 0)]
        load = clk_r[ei[k] + 13] + 0.1e-9
        r_ch.append((ckr[k] + tref / 2 + 0.1e-9, gray(w_r)))
        t_ch.append((load, gray((w_r + n_edges) % 64)))
        ovf.append((load, ov))
    for i in range(6):
        d[f"v(r{i})"] = wave(t, [(x, (w >> i) & 1) for x, w in r_ch])
        d[f"v(t{i})"] = wave(t, [(x, (w >> i) & 1) for x, w in t_ch])
    d["v(cmp)"] = wave(t, cmp)
    d["v(xcnt.q1)"] = wave(t, q1)
    d["v(xcnt.dckt)"] = wave(t, dckt)
    d["v(ckt)"] = wave(t, ckt)
    d["v(ovf)"] = wave(t, ovf)
    return d


def test_a_right_retimer_gives_the_known_figures():
    out = {}
    cr.measure(synth(), VDD, FCKC, 2.0e9, "1600", out)
    assert out["code_width_steps_1600"] == 8
    # CKT: cmp to the next clkb rise (0..1 Tc, mean 0.5 over whole steps), then half a period
    # and the skew to clk, then TCQ
    assert out["ckt_delay_mean_tc_1600"] == pytest.approx(
        0.5 + 0.5 + (SKEW + TCQ) / TC, abs=0.07)
    assert out["meta_window_ps_1600"] == pytest.approx(1e12 * (TC / 2 + SKEW), abs=1)
    assert out["q1_slack_ps_1600"] == pytest.approx(1e12 * (TC / 2 + SKEW - TCQ), abs=1)


def test_a_late_ckt_is_a_code_that_skips():
    with pytest.raises(cc.BenchError, match="code changes by"):
        cr.measure(synth(skip_at=5), VDD, FCKC, 2.0e9, "1600", {})
