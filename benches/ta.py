"""ta bench: the TA alone, its crossing time against TIN's width over one counter period.

    python3 benches/ta.py        (SIGNOFF_FCNT_MHZ 1600 or 2000; SKAQPLL_CORNER outside signoff)
"""
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import ta_pedestal  # noqa: E402
import tdc  # noqa: E402
from tdc import crossings  # noqa: E402

SIDE_BY_SIDE = 2                 # ngspice processes at once
TRIM = 8                         # nominal trim: tr0..tr7 high
N_TRIM = 16
COARSE_LSB = 0.5                 # the period in steps of half an input LSB (Tc/8)
REFINE_LSB = ((0.5, 0.125), (0.125, 1 / 32))   # then around the peak: (half span, step)
REFINE_CANDIDATES = 2            # peaks refined, at most
REFINE_MARGIN_LSB = 0.1          # a separate peak this close to the highest is refined too
SEAM_TRIES = 5                   # decks a seam search adds, at most
SEAM_TOL_S = 0.25e-12            # TIN's width at the seam within this of the pedestal
T_PRE_S = 0.3e-9                 # pre's source falls (the precharge released)
PRE_LEAD_S = 0.8e-9              # pre released this long before REF (the architecture's least)
REF_EDGE_S = 100e-12
CKR_EDGE_S = 40e-12
HIGH_S = 5e-9                    # REF and CKR high for half the reference period
LEAD_S = 0.8e-9                  # the lead-in deck's CKR source after REF's: past the seam
T_STOP_S = 14e-9                 # a cycle's deck ends here (one stop, one step limit, for all)
GAIN_MIN = 2.0                   # a crossing that does not stretch the width: a failed run
T_CKC0_S = 0.2e-9                # the pedestal decks' CKC source starts (40 ps edges)
CKC_EDGE_S = 40e-12
PED_REF_TC = 3                   # a pedestal deck's REF edge every three CKC periods, high 1.5
PED_FIRST_EDGE = 2               # its first REF edge (a lead edge, not read) at CKC's third edge
PED_COARSE_S = tuple(k * 10e-12 for k in range(-3, 8))   # REF after its CKC edge, at the sources
PED_MORE_S = tuple(k * 10e-12 for k in range(1, 7))       # a further scan past either end
PED_MORE = 3                     # further scans where the seam is not inside, at most
PED_FINE_S = tuple(k * 2.5e-12 for k in (-3, -2, -1, 1, 2, 3))   # around the narrowest TIN
PED_MISSED_TC = 0.5              # a TIN this much wider than the narrowest: REF taken an edge late


class BenchError(RuntimeError):
    """A step of the bench that could not be done or measured."""


def ref_source_s():
    """REF's source edge (its 50 % point): pre's release, then PRE_LEAD_S (the kit inverter
    pairs of pre and REF delay both about alike)."""
    return T_PRE_S + PRE_LEAD_S


def around_lines(header, netlist):
    """The deck's models and cells, the supplies and the trim levels."""
    c = spice.corner()
    vdd, vcc = float(c["vdd"]), float(c["vcc"])
    root = spice.ROOT / "blocks"
    return [
        f".include {header}",
        f".include {spice.STDCELL}",
        f".include {netlist}",
        f".include {root / 'residue.sp'}",
        f".include {root / 'bias.sp'}",
        f".include {root / 'counter.sp'}",
        f"vdd vdd 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        f"vcc vcc 0 {vcc}",
        f"vth trh 0 {vdd}", "vtl trl 0 0",
    ]


def block_lines():
    """ib_ta from the bias block, the residue former and the TA at nominal trim."""
    trims = ["trh" if i < TRIM else "trl" for i in range(N_TRIM)]
    return [
        "* ib_ta from the bias block, its other outputs into diodes like their consumers'",
        "xbias vdd ib_dac ib_div ib_ta vcc vdd 0 bias",
        "xldac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "xldiv ib_div ib_div 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "* the residue former and the TA",
        "xres ref ckr tin ped vdd 0 residue",
        "xta tin ped ckr pre " + " ".join(trims) + " ib_ta cmp vdd 0 ta",
    ]


def deck_text(ckr_s, stop_s, header, netlist, raw, lead_in=False):
    """One cycle of the TA: the precharge released, one REF edge into the residue block, one CKR
    edge (its source's 50 % point at ckr_s) into the residue block and the TA; the run stops at
    cmp's rise (the lead-in deck at stop_s)."""
    vdd = float(spice.corner()["vdd"])
    t_ref = ref_source_s()
    lines = [
        f"* ta bench: the TA alone at trim {TRIM}, CKR at {ckr_s * 1e12:.2f} ps",
        *around_lines(header, netlist),
        "* pre: high from the start (C_A and C_B precharged), released through two kit inverters",
        f"vpr pr0 0 pwl(0 {vdd} {T_PRE_S - 25e-12:.6e} {vdd} {T_PRE_S + 25e-12:.6e} 0)",
        "xpr1 pr1 pr0 vdrv 0 sg13g2_inv_1",
        "xpr2 pre pr1 vdrv 0 sg13g2_inv_2",
        "* REF: one edge of 100 ps through two kit inverters",
        f"vrf rf0 0 pwl(0 0 {t_ref - REF_EDGE_S / 2:.6e} 0 {t_ref + REF_EDGE_S / 2:.6e} {vdd} "
        f"{t_ref + HIGH_S - REF_EDGE_S / 2:.6e} {vdd} {t_ref + HIGH_S + REF_EDGE_S / 2:.6e} 0)",
        "xrf1 rf1 rf0 vdrv 0 sg13g2_inv_1",
        "xrf2 ref rf1 vdrv 0 sg13g2_inv_1",
        "* CKR: one edge of 40 ps through a kit inverter into a kit inverter of the counter's drive",
        f"vck ck0 0 pwl(0 0 {ckr_s - CKR_EDGE_S / 2:.6e} 0 {ckr_s + CKR_EDGE_S / 2:.6e} {vdd} "
        f"{ckr_s + HIGH_S - CKR_EDGE_S / 2:.6e} {vdd} {ckr_s + HIGH_S + CKR_EDGE_S / 2:.6e} 0)",
        "xck1 ck1 ck0 vdrv 0 sg13g2_inv_1",
        "xck2 ckr ck1 vdrv 0 sg13g2_inv_4",
        *block_lines(),
        "* next stages: the counter's REF input, its CMP retimer's d and the wire; the logic's",
        "* clock pin and wire and the counter's wire on ckr; the counter's wire on pre",
        "xlref ref refl vdd 0 counter_inv wn=1u",
        "xlcmp cmp 0 lcq vdd 0 counter_tspc",
        "xwcmp cmp 0 cparasitic c=3f",
        "xlck lckq ckr vdrv vdrv vdrv 0 sg13g2_dfrbpq_1",
        "xwck ckr 0 cparasitic c=10f",
        "xwckc ckr 0 cparasitic c=10f",
        "xwpre pre 0 cparasitic c=10f",
    ]
    save = "v(ref) v(ckr) v(tin) v(ped) v(cmp) v(pre) v(xres.ckr_rep)"
    ctl = [".control", "set num_threads=1", "option method=trap"]
    if not lead_in:
        ctl.append(f"stop when v(cmp) > {vdd / 2:g}")
    ctl += [f"tran 5p {stop_s:.6e}", f"write {raw} {save}", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def pedestal_deck_text(offsets_s, header, netlist, raw):
    """The residue former and the TA (held in precharge) behind the counter's own REF retimer:
    CKC at the counter clock, REF edges every PED_REF_TC periods, each offsets_s after its CKC
    edge (source to source, 50 % points), after a lead edge at offset 0."""
    vdd = float(spice.corner()["vdd"])
    tc = 1e-6 / tdc.fcnt_mhz()
    e0 = T_CKC0_S + CKC_EDGE_S / 2
    offsets_s = [0.0] + list(offsets_s)
    pwl = ["0 0"]
    for i, d in enumerate(offsets_s):
        t = e0 + (PED_FIRST_EDGE + PED_REF_TC * i) * tc + d
        pwl += [f"{t - REF_EDGE_S / 2:.6e} 0", f"{t + REF_EDGE_S / 2:.6e} {vdd}",
                f"{t + 1.5 * tc - REF_EDGE_S / 2:.6e} {vdd}", f"{t + 1.5 * tc + REF_EDGE_S / 2:.6e} 0"]
    stop = e0 + (PED_FIRST_EDGE + PED_REF_TC * len(offsets_s)) * tc
    lines = [
        f"* ta bench: the pedestal, {len(offsets_s)} REF edges against the counter's retimer",
        *around_lines(header, netlist),
        "* pre: held high (C_A and C_B precharged) through two kit inverters",
        f"vpr pr0 0 {vdd}",
        "xpr1 pr1 pr0 vdrv 0 sg13g2_inv_1",
        "xpr2 pre pr1 vdrv 0 sg13g2_inv_2",
        "* CKC: 40 ps edges through two kit inverters",
        f"vck ck0 0 pulse(0 {vdd} {T_CKC0_S:.6e} {CKC_EDGE_S:.6e} {CKC_EDGE_S:.6e} "
        f"{tc / 2 - CKC_EDGE_S:.6e} {tc:.6e})",
        "xck1 ck1 ck0 vdrv 0 sg13g2_inv_1",
        "xck2 ckc ck1 vdrv 0 sg13g2_inv_2",
        "* REF: 100 ps edges through two kit inverters",
        "vrf rf0 0 pwl(" + " ".join(pwl) + ")",
        "xrf1 rf1 rf0 vdrv 0 sg13g2_inv_1",
        "xrf2 ref rf1 vdrv 0 sg13g2_inv_1",
        *ta_pedestal.retimer_lines(),
        *block_lines(),
        "* next stages as in a cycle's deck, less the counter's REF input and its wire on ckr",
        "* (the retimer's own)",
        "xlcmp cmp 0 lcq vdd 0 counter_tspc",
        "xwcmp cmp 0 cparasitic c=3f",
        "xlck lckq ckr vdrv vdrv vdrv 0 sg13g2_dfrbpq_1",
        "xwck ckr 0 cparasitic c=10f",
        "xwpre pre 0 cparasitic c=10f",
        "* the flops' stage-3 nodes, free while their clock is low: CKR low at the start",
        f".ic v(ckrq)=0 v(xfr.qb)={vdd} v(xf1.qb)={vdd}",
        ".control", "set num_threads=1", "option method=trap",
        f"tran 5p {stop:.6e}", f"write {raw} v(ckc) v(ref) v(ckr) v(tin) v(ped)",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read_pedestal(wave, vdd, n_offsets):
    """(TIN's width, PED's width) at vdd/2 for each REF edge of a pedestal deck after its lead
    edge. BenchError on a REF edge without one CKR, one TIN and one PED pulse after it."""
    t, h = wave["time"], vdd / 2
    ref = crossings(t, wave["v(ref)"], h)
    if len(ref) != n_offsets + 1:
        raise BenchError(f"pedestal deck: {len(ref)} REF edges, {n_offsets + 1} placed")
    edges = {k: (crossings(t, wave[f"v({k})"], h), crossings(t, wave[f"v({k})"], h, False))
             for k in ("ckr", "tin", "ped")}
    ends = np.append(ref[1:], t[-1])
    rows = []
    for a, b in list(zip(ref, ends))[1:]:
        n = []
        for up, down in edges.values():
            up = up[(up > a) & (up < b)]
            down = down[(down > (up[0] if len(up) else a)) & (down < b)]
            n.append((up, down))
        (ckr, _), (tin_r, tin_f), (ped_r, ped_f) = n
        if len(ckr) != 1 or len(tin_r) != 1 or not len(tin_f) or len(ped_r) != 1 or not len(ped_f):
            raise BenchError(f"pedestal deck, REF at {a * 1e9:.3f} ns: {len(ckr)} CKR, "
                             f"{len(tin_r)} TIN and {len(ped_r)} PED rises after it")
        rows.append((tin_f[0] - tin_r[0], ped_f[0] - ped_r[0]))
    return np.array(rows)


def seam_side(offsets_s, rows, tc_s):
    """Where the seam lies against a scan of REF's offsets: 0 inside it (the narrowest TIN has a
    wider one at an earlier offset, and at a later offset the retimer takes REF an edge late, TIN
    PED_MISSED_TC Tc wider), +1 past its latest offset, -1 before its earliest."""
    d = np.asarray(offsets_s, dtype=float)
    w = np.asarray(rows, dtype=float)[:, 0]
    if d.shape != w.shape or len(d) < 3:
        raise BenchError("offsets and widths do not match")
    k = int(np.argmin(w))
    if not np.any(w[d > d[k]] > w[k] + PED_MISSED_TC * tc_s):
        return 1
    if not np.any(d < d[k]):
        return -1
    return 0


def narrowest(offsets_s, rows, tc_s):
    """Index of the narrowest TIN over REF's offsets; BenchError unless the seam is inside the
    scan (seam_side)."""
    side = seam_side(offsets_s, rows, tc_s)
    k = int(np.argmin(np.asarray(rows, dtype=float)[:, 0]))
    d = offsets_s[k] * 1e12
    if side > 0:
        raise BenchError(f"no REF offset after {d:.1f} ps is taken an edge late: "
                         "the seam is past the scan")
    if side < 0:
        raise BenchError(f"the narrowest TIN at the scan's earliest offset ({d:.1f} ps)")
    return k


def one_edge(t, v, level, rising, what, after=None):
    """The one crossing of v through level (after a time, if given); BenchError otherwise."""
    e = crossings(t, v, level, rising)
    if after is not None:
        e = e[e > after]
    if len(e) != 1:
        raise BenchError(f"{what}: {len(e)} {'rising' if rising else 'falling'} edges")
    return float(e[0])


def read_cycle(wave, vdd, crossing=True):
    """(TIN width, PED width, residue, CKR's rise, crossing time after CKR) of one deck, all at
    vdd/2; the residue is CKR's rise less ckr_rep's (the residue block's copy of CKR at the
    seam); the crossing NaN when not asked for. BenchError on a missing or extra edge, CKR
    outside TIN, a crossing before CKR or none."""
    t, h = wave["time"], vdd / 2
    ckr = one_edge(t, wave["v(ckr)"], h, True, "CKR")
    rep = one_edge(t, wave["v(xres.ckr_rep)"], h, True, "ckr_rep")
    tin_r = one_edge(t, wave["v(tin)"], h, True, "TIN")
    tin_f = one_edge(t, wave["v(tin)"], h, False, "TIN", after=tin_r)
    ped_r = one_edge(t, wave["v(ped)"], h, True, "PED")
    ped_f = one_edge(t, wave["v(ped)"], h, False, "PED", after=ped_r)
    if not tin_r < ckr < tin_f:
        raise BenchError(f"CKR at {ckr * 1e9:.3f} ns is not inside TIN "
                         f"({tin_r * 1e9:.3f}..{tin_f * 1e9:.3f} ns)")
    x = np.nan
    if crossing:
        c = crossings(t, wave["v(cmp)"], h)
        if len(c) and c[0] < ckr:
            raise BenchError(f"cmp rose at {c[0] * 1e9:.3f} ns, before CKR at {ckr * 1e9:.3f} ns")
        if len(c) != 1:
            raise BenchError(f"no crossing within {(t[-1] - ckr) * 1e9:.1f} ns of CKR")
        x = c[0] - ckr
    return tin_f - tin_r, ped_f - ped_r, ckr - rep, ckr, x


def endpoint_inl(width_s, cross_s, tc_s):
    """(INL in input LSB at each point, gain): the crossing time against TIN's width, each
    point's distance from the straight line through the first and the last point (by width),
    over gain x Tc/8, the gain being that line's slope. BenchError on fewer than three points,
    two at one width, or a gain under GAIN_MIN."""
    w = np.asarray(width_s, dtype=float)
    t = np.asarray(cross_s, dtype=float)
    if w.shape != t.shape or len(w) < 3 or not np.all(np.isfinite(w)) or not np.all(np.isfinite(t)):
        raise BenchError("an INL needs three crossings with their widths")
    order = np.argsort(w)
    w, t = w[order], t[order]
    if np.any(np.diff(w) <= 0):
        raise BenchError("two crossings at one width")
    gain = (t[-1] - t[0]) / (w[-1] - w[0])
    if not gain > GAIN_MIN:
        raise BenchError(f"gain {gain:.3g}: the crossing does not stretch TIN's width")
    dev = t - (t[0] + gain * (w - w[0]))
    inl = np.empty_like(dev)
    inl[order] = dev / (gain * tc_s / 8)
    return inl, float(gain)


def check_rising(width_s, cross_s, tol_s):
    """BenchError where a crossing comes earlier than the one at the next smaller width by more
    than tol_s (a code that falls)."""
    order = np.argsort(width_s)
    w, t = np.asarray(width_s)[order], np.asarray(cross_s)[order]
    d = np.diff(t)
    if np.any(d < -tol_s):
        i = int(np.argmax(d < -tol_s))
        raise BenchError(f"the crossing falls from {t[i] * 1e12:.1f} ps at TIN {w[i] * 1e12:.1f} ps "
                         f"to {t[i + 1] * 1e12:.1f} ps at {w[i + 1] * 1e12:.1f} ps")


def floor_width(width_s, cross_s, gain):
    """Width past the first point over which the crossing rises at under half the gain (the
    comparator's floor, where the smallest residues cross at its start): the width where the
    local slope, from the first point, first reaches half the gain; 0 when the first step
    does."""
    order = np.argsort(width_s)
    w, t = np.asarray(width_s)[order], np.asarray(cross_s)[order]
    slope = np.diff(t) / np.diff(w)
    steep = np.nonzero(slope >= gain / 2)[0]
    if not len(steep):
        raise BenchError("the crossing never rises at half the gain")
    return float(w[steep[0]] - w[0])


def refine_offsets(x_s, inl, half_span_s, step_s, candidates=REFINE_CANDIDATES,
                   margin=REFINE_MARGIN_LSB):
    """Offsets to add around the peaks of |INL| (points at least as high as their neighbours):
    the highest, and up to candidates - 1 others within margin of it; every step_s within
    half_span_s either side, less the offsets already run (to a quarter step) and those not
    strictly inside the sweep."""
    x = np.asarray(x_s, dtype=float)
    a = np.abs(np.asarray(inl, dtype=float))
    if x.shape != a.shape or len(x) < 3:
        raise BenchError("offsets and INL do not match")
    order = np.argsort(x)
    x, a = x[order], a[order]
    padded = np.concatenate([[-np.inf], a, [-np.inf]])
    peaks = [i for i in range(len(a)) if padded[i + 1] >= padded[i] and padded[i + 1] >= padded[i + 2]]
    peaks.sort(key=lambda i: -a[i])
    picks = [i for i in peaks if a[i] >= a[peaks[0]] - margin][:candidates]
    n = int(round(half_span_s / step_s))
    out = []
    for i in picks:
        for k in range(-n + 1, n):
            v = x[i] + k * step_s
            taken = np.concatenate([x, out])
            if x[0] < v < x[-1] and np.min(np.abs(taken - v)) > step_s / 4:
                out.append(v)
    return sorted(out)


def next_ckr(seen, target_s, too_narrow_s=None):
    """The next seam deck's CKR source time from the decks seen, (CKR source time, TIN's width):
    on the line through the two nearest the target (its slope held to 0.2..2; a slope of 1 from
    one deck alone), or halfway from too_narrow_s (the latest CKR whose TIN did not hold it) to
    the earliest CKR of a TIN wider than the target when the line runs to too_narrow_s or before."""
    near = sorted(seen, key=lambda sw: abs(sw[1] - target_s))
    s0, w0 = near[0]
    slope = 1.0
    if len(near) > 1:
        s1, w1 = near[1]
        slope = min(max((w1 - w0) / (s1 - s0), 0.2), 2.0)
    s_next = s0 + (target_s - w0) / slope
    if too_narrow_s is not None and s_next <= too_narrow_s:
        wider = [s for s, w in seen if w > target_s]
        if not wider:
            raise BenchError("no seam deck gave a TIN wider than the target")
        s_next = (too_narrow_s + min(wider)) / 2
    return s_next


class Decks:
    """One deck a cycle, SIDE_BY_SIDE at a time, each from its own operating point (pre high)."""

    def __init__(self, f_mhz):
        self.f_mhz = f_mhz
        self.run_dir, self.header, self.netlist = spice.setup(f"ta_{f_mhz:g}", ["ta"])
        self.vdd = float(spice.corner()["vdd"])
        self.n = 0
        self.sim_s = 0.0
        self.lock = threading.Lock()
        self.widths_seen = []        # (CKR source time, TIN's width) of the seam's decks
        self.too_narrow_s = None     # the latest CKR source time whose TIN did not hold CKR
        self.too_narrow_why = ""
        self.n_narrow = 0

    def _add_sim(self, t_s):
        with self.lock:
            self.sim_s += t_s

    def pedestal(self, name, offsets_s):
        """One pedestal deck: (TIN's width, PED's width) for each of REF's offsets."""
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(pedestal_deck_text(offsets_s, self.header, self.netlist, f"{name}.raw"))
        t0 = time.time()
        spice.run(deck, self.run_dir)
        wave = spice.read_raw(self.run_dir / f"{name}.raw")
        rows = read_pedestal(wave, self.vdd, len(offsets_s))
        self._add_sim(wave["time"][-1])
        print(f"{name}: TIN " + ", ".join(f"{w * 1e12:.2f}" for w in rows[:, 0]) + " ps at REF "
              + ", ".join(f"{d * 1e12:+.1f}" for d in offsets_s) + f" ps, {time.time() - t0:.0f} s",
              file=sys.stderr)
        return rows

    def pedestal_scan(self, name, offsets_s, parts):
        """The pedestal decks of a scan, its offsets dealt out to parts decks side by side."""
        groups = [list(offsets_s[i::parts]) for i in range(parts)]
        with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
            out = list(pool.map(lambda i: self.pedestal(f"{name}{i + 1}", groups[i]), range(parts)))
        d = np.concatenate(groups)
        return d, np.vstack(out)

    def widths(self, name, ckr_s):
        """A short deck, stopped 0.5 ns after CKR's source edge: (TIN's width, PED's width, CKR
        after ckr_rep)."""
        stop = ckr_s + 0.5e-9
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(deck_text(ckr_s, stop, self.header, self.netlist, f"{name}.raw", True))
        t0 = time.time()
        spice.run(deck, self.run_dir)
        self._add_sim(stop)
        row = read_cycle(spice.read_raw(self.run_dir / f"{name}.raw"), self.vdd, crossing=False)
        with self.lock:
            self.widths_seen.append((ckr_s, row[0]))
        print(f"{name}: CKR's source at {ckr_s * 1e12:.2f} ps: TIN {row[0] * 1e12:.2f} ps, PED "
              f"{row[1] * 1e12:.2f} ps, CKR {row[2] * 1e12:.2f} ps after ckr_rep, "
              f"{time.time() - t0:.0f} s", file=sys.stderr)
        return row[:3]

    def seam(self, target_s):
        """The CKR source time at which TIN is target_s wide (within SEAM_TOL_S). The seam's decks
        so far are kept: a lead-in deck well past the seam first, then one with CKR on ckr_rep's
        rise (TIN about as wide as PED), then each as next_ckr places it."""
        if not self.widths_seen:
            s_lead = ref_source_s() + LEAD_S
            _w, _ped, after_rep = self.widths("ta_00_lead", s_lead)
            self.try_width(s_lead - after_rep)
        for _ in range(SEAM_TRIES):
            s0, w0 = min(self.widths_seen, key=lambda sw: abs(sw[1] - target_s))
            if abs(w0 - target_s) <= SEAM_TOL_S:
                return s0
            self.try_width(next_ckr(self.widths_seen, target_s, self.too_narrow_s))
        s0, w0 = min(self.widths_seen, key=lambda sw: abs(sw[1] - target_s))
        if abs(w0 - target_s) <= SEAM_TOL_S:
            return s0
        raise BenchError(f"TIN's width not within {SEAM_TOL_S * 1e12:g} ps of "
                         f"{target_s * 1e12:.2f} ps in {SEAM_TRIES} decks"
                         + (f" (last: {self.too_narrow_why})" if self.too_narrow_why else ""))

    def try_width(self, ckr_s):
        """A seam's deck at ckr_s; a TIN that does not hold CKR marks ckr_s as too early."""
        try:
            self.widths(f"ta_00_seam{len(self.widths_seen) + self.n_narrow}", ckr_s)
        except BenchError as exc:
            print(f"CKR's source at {ckr_s * 1e12:.2f} ps: {exc}", file=sys.stderr)
            self.n_narrow += 1
            self.too_narrow_why = str(exc)
            self.too_narrow_s = max(ckr_s, self.too_narrow_s or ckr_s)

    def _one(self, k, ckr_s):
        name = f"ta_{k:02d}"
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(deck_text(ckr_s, T_STOP_S, self.header, self.netlist, f"{name}.raw"))
        t0 = time.time()
        spice.run(deck, self.run_dir)
        w = spice.read_raw(self.run_dir / f"{name}.raw")
        row = read_cycle(w, self.vdd)
        print(f"{name}: TIN {row[0] * 1e12:.2f} ps, crossing {row[4] * 1e12:.1f} ps after CKR, "
              f"{time.time() - t0:.0f} s", file=sys.stderr)
        return row, w["time"][-1]

    def run(self, ckr_times_s):
        """Rows (TIN width, PED width, CKR after ckr_rep, CKR's rise, crossing after CKR), one a
        CKR source time."""
        ks = list(range(self.n + 1, self.n + 1 + len(ckr_times_s)))
        self.n += len(ckr_times_s)
        # start the latest CKR (the longest deck) first
        late_first = np.argsort(-np.asarray(ckr_times_s), kind="stable")
        with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
            done = list(pool.map(lambda i: self._one(ks[i], ckr_times_s[i]), late_first))
        out = [None] * len(done)
        for i, o in zip(late_first, done):
            out[i] = o
        self._add_sim(sum(o[1] for o in out))
        return np.array([o[0] for o in out], dtype=float)


def main():
    t_start = time.time()
    f_mhz = tdc.fcnt_mhz()
    tc = 1e-6 / f_mhz
    lsb = tc / 8
    decks = Decks(f_mhz)

    # find the narrowest TIN behind the counter's own REF retimer: REF's offset scanned coarsely,
    # further past whichever end the seam lies beyond
    d, ped_rows = decks.pedestal_scan("ta_00_ped", PED_COARSE_S, SIDE_BY_SIDE)
    for i in range(PED_MORE):
        side = seam_side(d, ped_rows, tc)
        if not side:
            break
        more = (d.max() if side > 0 else d.min()) + side * np.array(PED_MORE_S)
        d_more, rows_more = decks.pedestal_scan(f"ta_00_ped{i + 2}_", more, SIDE_BY_SIDE)
        d, ped_rows = np.concatenate([d, d_more]), np.vstack([ped_rows, rows_more])
    k = narrowest(d, ped_rows, tc)

    # scan finely around it while the seam's decks close in on that width
    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        fine = pool.submit(decks.pedestal, "ta_00_pedfine", list(d[k] + np.array(PED_FINE_S)))
        first = pool.submit(decks.seam, ped_rows[k, 0])
        d = np.concatenate([d, d[k] + np.array(PED_FINE_S)])
        ped_rows = np.vstack([ped_rows, fine.result()])
        first.result()
    k = narrowest(d, ped_rows, tc)
    tin_seam = ped_rows[k, 0]
    print(f"pedestal: TIN {tin_seam * 1e12:.2f} ps, PED {ped_rows[k, 1] * 1e12:.2f} ps, REF "
          f"{d[k] * 1e12:+.1f} ps after its CKC edge (sources)", file=sys.stderr)

    # place the seam: TIN as wide as the pedestal
    ckr_seam = decks.seam(tin_seam)

    # sweep CKR over one counter period from the seam
    x = np.arange(round(8 / COARSE_LSB) + 1) * COARSE_LSB * lsb
    rows = decks.run(ckr_seam + x)

    # refine around the peak of |INL|
    for half_span, step in REFINE_LSB:
        inl, _gain = endpoint_inl(rows[:, 0], rows[:, 4], tc)
        k = int(np.argmax(np.abs(inl)))
        print(f"peak |INL| {abs(inl[k]):.3f} LSB at TIN {rows[k, 0] * 1e12:.2f} ps, "
              f"{len(x)} cycles", file=sys.stderr)
        more = refine_offsets(x, inl, half_span * lsb, step * lsb)
        if more:
            x = np.concatenate([x, more])
            rows = np.vstack([rows, decks.run(ckr_seam + np.array(more))])

    # measure the INL of the crossing against TIN's width
    order = np.argsort(rows[:, 0])
    rows, x = rows[order], x[order]
    width, cross = rows[:, 0], rows[:, 4]
    inl, gain = endpoint_inl(width, cross, tc)
    inl_x, _gain_x = endpoint_inl(x, cross, tc)
    for w_k, x_k, t_k, i_k in zip(width, x, cross, inl):
        print(f"CKR +{x_k * 1e12:7.2f} ps  TIN {w_k * 1e12:7.2f} ps  crossing {t_k * 1e12:7.1f} ps  "
              f"INL {i_k:+.3f} LSB", file=sys.stderr)
    k = int(np.argmax(np.abs(inl)))
    g_lsq, t0_lsq = np.polyfit(width - width[0], cross, 1)

    spice.figure("inl_lsb", float(np.abs(inl).max()))
    spice.figure("inl_at_lsb", (width[k] - width[0]) / lsb)
    spice.figure("inl_ckr_lsb", float(np.abs(inl_x).max()))
    spice.figure("gain", gain)
    spice.figure("gain_lsq", g_lsq)
    spice.figure("t0_ps", t0_lsq * 1e12)
    spice.figure("t_seam_ps", cross[0] * 1e12)
    spice.figure("floor_ps", floor_width(width, cross, gain) * 1e12)
    spice.figure("tin_seam_ps", tin_seam * 1e12)
    spice.figure("ped_ps", rows[0, 1] * 1e12)
    spice.figure("ckr_seam_ps", rows[0, 2] * 1e12)
    spice.figure("tin_span_tc", (width[-1] - width[0]) / tc)
    spice.figure("cycles", len(width))
    spice.figure("fcnt_mhz", f_mhz)
    spice.figure("sim_ns", decks.sim_s * 1e9)
    spice.figure("run_s", time.time() - t_start)

    # fail on a crossing that falls as TIN widens, once the figures are out
    check_rising(width, cross, tdc.FLAT_TC * tc)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, tdc.BenchError, spice.SimError) as exc:
        print(f"ta bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
