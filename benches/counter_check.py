"""Counter bench (sign-off bench `counter`): benches/counter.sp at the corner's fastest counter clock.

    python3 benches/counter_check.py        (SKAQPLL_CORNER=slow or fast outside signoff)

CKC at the highest frequency the count must handle at the corner (the architecture, "One
reference cycle of the TDC"): tt 2.0 GHz, slow 2.2 GHz, fast 3.0 GHz; FCW 40; six reference
cycles, then a clear (rstn low). Every flop of the block starts by .ic (the operating point
leaves their stage-3 nodes free, and without a defined start it may not converge): the count
from a set state of its seven state flops (g0, b1, g1..g5), the others at q = 0. The count state: without a mismatch seed the state g0 = 0, b1 = 1, g1..g5 = 0, which
counted backwards in the former counter (the design review, R1) and is one of the states slowest
to join the count cycle (three counts); with SIGNOFF_SEED, another state drawn from the seed.
Under signoff the run works in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; outside
it in build/counter/<corner>[_s<seed>] with a header and netlist of its own.
Figures (`name = number`, schematic), read as the logic reads them, at the next CKR rise:
    count_err_max       largest |cnt_r step - fckc/fref mod 64| over cycles 1..5 (steps wrapped
                        to -32..31 first), counts
    count_step          the cnt_r step of the last cycle, counts
    msb_period_ckc      CKC cycles per period of the msb port (the count's MSB) before the
                        clear, from its rising edges (its falling edges where the run holds
                        fewer than two rises, a start state late in the count); 64 by design
    ckr_tcq_ps          CKC edge (port) to CKR rise (port), mean of cycles 2..6
    timeout_count       f = bin(cnt_t) - bin(cnt_r) mod 64 in the cycles without a crossing
    crossing_count      f in the cycles with a crossing
    cmp_to_ckt_edges    CKC rising edges (at the flops) from CMP's rise to CKT's rise: two with
                        CMP 0.8 Tc after a rising edge (the falling edge after CMP takes it,
                        the rising edge after that sets CKT)
    release_count       CKC edges (at the flops) from CKR's edge to pre's fall (F - 3)
    release_margin_ns   pre's fall to the next REF rise, least
    cnt_r_setup_ns      last cnt_r change before a CKR rise, to that rise, least
    cnt_r_hold_ns       CKR rise to the first cnt_r change after it, least
    power_mw            vdd power of the counter over four whole reference periods
    clear_high_bits     count flops not held low from 1.5 ns after rstn falls (of seven)
count_err_max is printed before the timer checks, so a count that is wrong still gives its
figure; any failed step then exits non-zero.
"""
import os
import random
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

FREF_HZ = 100e6
FCW = 40
FCKC_GHZ = {"tt": 2.0, "slow": 2.2, "fast": 3.0}   # the fastest CKC the count must handle
N_REF = 6                   # reference cycles in the run
STATE_BITS = ("g0", "b1", "g1", "g2", "g3", "g4", "g5")   # count flops: net (its flop is x<net>)
START_NOMINAL = {"g0": 0, "b1": 1, "g1": 0, "g2": 0, "g3": 0, "g4": 0, "g5": 0}
CLEAR_SETTLE_S = 1.5e-9     # the clear is judged from this long after rstn falls (it takes
                            # 0.6 ns at tt) to the end of the run, three CKC edges or more
CLEAR_LOW_FRAC = 0.1        # a count flop is held low below this share of vdd


class BenchError(spice.SimError):
    """A failed step of the counter bench; carries the figures measured before it."""


def fail(msg):
    raise BenchError(msg)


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


def msb_period_ckc(t, msb, ckc_rises, level, t_end):
    """CKC cycles per period of msb: over the edges of msb before t_end, of one direction (the
    rises, or the falls where there are fewer than two rises), (t_last - t_first) / T_ckc
    rounded to whole cycles, over the periods between them. T_ckc is the mean spacing of the
    CKC rises between those edges. BenchError on a waveform that is not finite or not on the
    time axis, on fewer than two edges of either direction, or on edges off the CKC grid by a
    quarter of a cycle or more."""
    t, msb = np.asarray(t, float), np.asarray(msb, float)
    if t.shape != msb.shape or len(t) < 2 or not np.all(np.isfinite(msb)):
        fail("msb is not a finite waveform on the run's time axis")
    w = t < t_end
    tw, vw = t[w], msb[w]
    edges = crossings(tw, vw, level, True)
    if len(edges) < 2:
        edges = crossings(tw, vw, level, False)
    if len(edges) < 2:
        fail("msb has fewer than two edges of either direction before the clear")
    first, last = edges[0], edges[-1]
    ck = ckc_rises[(ckc_rises >= first) & (ckc_rises <= last)]
    if len(ck) < 2:
        fail("fewer than two CKC rises between msb's edges")
    tc = (ck[-1] - ck[0]) / (len(ck) - 1)
    cycles = (last - first) / tc
    if abs(cycles - round(cycles)) >= 0.25:
        fail(f"msb's edges are {cycles:.2f} CKC cycles apart, off the CKC grid")
    return round(cycles) / (len(edges) - 1)


def count_error(step, n_exp):
    """|step - n_exp| with the difference wrapped to -32..31 (a 6-bit count)."""
    return abs((step - n_exp + 32) % 64 - 32)


def start_state(seed):
    """The count's start state: START_NOMINAL without a seed, else another of the 128 states,
    drawn from the seed (the same seed gives the same state)."""
    if not seed:
        return dict(START_NOMINAL)
    nominal = sum(START_NOMINAL[b] << i for i, b in enumerate(STATE_BITS))
    others = [s for s in range(2 ** len(STATE_BITS)) if s != nominal]
    s = random.Random(f"counter start {seed}").choice(others)
    return {b: (s >> i) & 1 for i, b in enumerate(STATE_BITS)}


FLOP_CELLS = ("counter_tspc", "counter_tspcp", "counter_tspcr", "counter_tspcpr")


def flop_instances(netlist_text):
    """Instance names (lower case) of the single-phase clock flops in subcircuit counter."""
    names, inside, last = [], False, None
    for ln in netlist_text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt "):
            inside = low.split()[1] == "counter"
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("x"):
            last = low.split()
            tok = [x for x in last if "=" not in x]
            if tok[-1] in FLOP_CELLS:
                names.append(tok[0])
        elif inside and low.startswith("+") and last is not None:
            fail("a flop line continues on the next line; not read here")
    if not names:
        fail("no flop found in subcircuit counter")
    return names


def ic_lines(state, vdd, flops):
    """.ic on every flop's stage-3 node qb, the node that the operating point leaves free
    while CKC is low: the count flops (and their outputs) at the start state, every other flop
    at q = 0. A defined start for the whole block (the design review, R1)."""
    count = {"x" + b: b for b in STATE_BITS}
    missing = [x for x in count if x not in flops]
    if missing:
        fail(f"count flops {missing} not in subcircuit counter")
    lines = []
    for b in STATE_BITS:
        q = vdd * state[b]
        lines.append(f".ic v(xcnt.{b})={q:g} v(xcnt.x{b}.qb)={vdd - q:g}")
    rest = [f"v(xcnt.{x}.qb)={vdd:g}" for x in flops if x not in count]
    for i in range(0, len(rest), 4):
        lines.append(".ic " + " ".join(rest[i:i + 4]))
    return lines


def case_timing(fckc_hz):
    """(tref0, tcmp, trst, tstop) in seconds for the deck's .param line.

    REF reaches the port 0.3 Tc before the sixth CKC edge (pulse delay 0.1 ns plus about
    0.07 ns of the source's inverters; REF's inverters about 0.13 ns). CMP about 3.3 ns after
    REF, 0.8 Tc after a CKC edge at the flops (tree about 0.2 ns), 0.3..0.55 Tc after the clkb
    edge that the retimer's first stage samples on (clkb leads clk by the tree's skew), so the edge count of its retimer is not
    decided by the flop's aperture. The clear starts 1 ns after the last REF
    rise (after the last CKR rise the figures read) and lasts 3 ns."""
    tc = 1 / fckc_hz
    tref0 = 0.1e-9 + 0.07e-9 + 5.7 * tc - 0.13e-9
    tcmp = round(3.3e-9 / tc) * tc + 0.8 * tc + 0.27e-9
    trst = tref0 + (N_REF - 1) / FREF_HZ + 1e-9
    return tref0, tcmp, trst, trst + 3e-9


def measure(data, vdd, fckc_hz, fcw, trst_s, out):
    """All figures of one run into the dict `out` (in print order); BenchError on any failed
    check, with the figures measured so far already in `out`."""
    need = (["time", "v(ckc)", "v(xcnt.clk)", "v(ref)", "v(ckr)", "v(cmp)", "v(ckt)", "v(pre)",
             "v(ovf)", "v(rstn)", "v(msb)", "i(vdd)", "v(vdd)"] + [f"v(r{i})" for i in range(6)]
            + [f"v(t{i})" for i in range(6)] + [f"v(xcnt.{b})" for b in STATE_BITS])
    missing = [n for n in need if n not in data]
    if missing:
        fail(f"the run saved no {', '.join(missing)}")
    t = data["time"]
    h = vdd / 2
    ckc = crossings(t, data["v(ckc)"], h, True)
    ref = crossings(t, data["v(ref)"], h, True)
    ckr = crossings(t, data["v(ckr)"], h, True)
    if len(ref) != N_REF or len(ckr) != N_REF:
        fail(f"{len(ref)} REF rises and {len(ckr)} CKR rises, {N_REF} of each expected")
    tc = 1 / fckc_hz
    rn = [f"v(r{i})" for i in range(6)]
    tn = [f"v(t{i})" for i in range(6)]
    f_half = fcw // 2

    # count: cnt_r of cycle k (frozen at CKR rise k) read at CKR rise k+1, cycles 1..5
    words_r = [word_at(t, data, rn, ckr[k], h) for k in range(1, N_REF)]
    steps = [(b - a) % 64 for a, b in zip(words_r, words_r[1:])]
    n_exp = round(fckc_hz / FREF_HZ) % 64
    print(f"cnt_r words {words_r}, steps {steps}, {n_exp} expected", file=sys.stderr)
    out["count_err_max"] = float(max(count_error(s, n_exp) for s in steps))
    out["count_step"] = float(steps[-1])
    out["msb_period_ckc"] = float(msb_period_ckc(t, data["v(msb)"], ckc, h, trst_s))

    # retimer: per cycle, the internal clock edge CKR follows is the last one before CKR's
    # rise; its port edge is the last port edge before that
    clk = crossings(t, data["v(xcnt.clk)"], h, True)
    edge_int, tcq = [], []
    for k in range(1, N_REF):
        ei = clk[clk < ckr[k]][-1]
        e = ckc[ckc < ei][-1]
        rtc = e - ref[k]
        if not 0 < rtc < 1.1 * tc:
            fail(f"cycle {k + 1}: CKR follows a CKC edge {1e12 * rtc:.0f} ps after REF")
        edge_int.append(ei)
        tcq.append(ckr[k] - e)
    out["ckr_tcq_ps"] = 1e12 * float(np.mean(tcq))

    pre_f = crossings(t, data["v(pre)"], h, False)
    if n_exp <= f_half - 4:
        fail(f"{n_exp} counts a cycle do not reach the time-out at {f_half - 4}")
    # time-out in cycles 2, 4 (no cmp); crossing in cycles 3, 5
    ckt_r = crossings(t, data["v(ckt)"], h, True)
    cmp_r = crossings(t, data["v(cmp)"], h, True)
    to_f, cr_f, rel, marg, c2 = [], [], [], [], []
    for k in range(1, N_REF - 1):  # cycle k+1, read at CKR rise k+2 (index k+1)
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
            crs = cmp_r[(cmp_r > ref[k]) & (cmp_r < ref[k + 1])]
            if len(crs) == 0:
                fail(f"cycle {k + 1}: no CMP rise")
            kr = ckt_r[ckt_r > crs[0]]
            if len(kr) == 0:
                fail(f"cycle {k + 1}: no CKT rise after CMP")
            c2.append(edges_between(clk, crs[0], kr[0]))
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

    # cnt_r output registers against CKR rises 3..5 (each has a load after it in the run)
    chg = np.sort(np.concatenate([crossings(t, data[n], h, True) for n in rn]
                                 + [crossings(t, data[n], h, False) for n in rn]))
    setup, hold = [], []
    for k in range(2, N_REF - 1):
        before, after = chg[chg < ckr[k]], chg[chg > ckr[k]]
        if len(before) == 0 or len(after) == 0:
            fail(f"no cnt_r change around CKR rise {k + 1}")
        setup.append(ckr[k] - before[-1])
        hold.append(after[0] - ckr[k])
    out["cnt_r_setup_ns"] = 1e9 * min(setup)
    out["cnt_r_hold_ns"] = 1e9 * min(hold)

    # power over the four whole reference periods from REF rise 2 to REF rise 6
    m = (t >= ref[1]) & (t <= ref[5])
    p = -data["i(vdd)"][m] * data["v(vdd)"][m]
    out["power_mw"] = 1e3 * np.trapezoid(p, t[m]) / (t[m][-1] - t[m][0])

    # clear: every count flop low from CLEAR_SETTLE_S after rstn falls to the end of the run
    rs_f = crossings(t, data["v(rstn)"], h, False)
    if len(rs_f) != 1 or abs(rs_f[0] - trst_s) > 0.5e-9:
        fail(f"rstn fell at {rs_f} s, once near {trst_s:.3e} s expected")
    w = t >= rs_f[0] + CLEAR_SETTLE_S
    if np.count_nonzero(w) < 2:
        fail("the run ends before the clear is judged")
    out["clear_high_bits"] = float(sum(
        int(np.max(data[f"v(xcnt.{b})"][w]) > CLEAR_LOW_FRAC * vdd) for b in STATE_BITS))
    return out


def main():
    c = spice.corner()
    name, vdd = c["corner"], float(c["vdd"])
    if name not in FCKC_GHZ:
        fail(f"corner {name} has no counter clock here")
    fckc_hz = FCKC_GHZ[name] * 1e9
    seed = os.environ.get("SIGNOFF_SEED", "")
    if os.environ.get("SIGNOFF_DIR"):
        run, header, netlist = spice.setup("counter", ["counter"])
    else:
        run = spice.ROOT / "build" / "counter" / (name + (f"_s{seed}" if seed else ""))
        run.mkdir(parents=True, exist_ok=True)
        header, netlist = run / "header.spice", run / "cells.spice"
        spice._own_header(header)
        spice._own_netlist(netlist, ["counter"])
        shutil.copy(spice.KIT / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    state = start_state(seed)
    print(f"start state {state}", file=sys.stderr)
    tref0, tcmp, trst, tstop = case_timing(fckc_hz)
    (run / "case.spice").write_text("\n".join(
        [f"* counter bench case: {name}, CKC {fckc_hz / 1e9:g} GHz, FCW {FCW}, seed {seed or '-'}",
         f".param fckc={fckc_hz:.6e} fcw={FCW} tref0={tref0:.6e} tcmp={tcmp:.6e} "
         f"trst={trst:.6e} tstop={tstop:.6e}"]
        + ic_lines(state, vdd, flop_instances(Path(netlist).read_text()))) + "\n")
    deck = (spice.ROOT / "benches" / "counter.sp").read_text()
    for mark, path in ((".include HEADER", header), (".include NETLIST", netlist)):
        if deck.count(mark) != 1:
            fail(f"the deck's line {mark!r} was not found once")
        deck = deck.replace(mark, f".include {path}")
    (run / "counter.sp").write_text(deck)
    t0 = time.monotonic()
    spice.run(run / "counter.sp", run)
    print(f"ngspice {time.monotonic() - t0:.0f} s", file=sys.stderr)
    figs = {}
    try:
        measure(spice.read_raw(run / "counter.raw"), vdd, fckc_hz, FCW, trst, figs)
    finally:
        for k, v in figs.items():
            spice.figure(k, v)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
