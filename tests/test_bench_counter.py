"""The counter bench's own measurement code (benches/counter_check.py) on hand-made waveforms
with known answers: CKC at 2.0 GHz, a 200 ps clock tree, CKR 60 ps after the internal edge,
cnt_r loaded after CKR's fall, cnt_t and ovf at pre's fall, msb (the count's MSB) toggling
every half period of the count, then the clear."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import counter_check as cc  # noqa: E402

VDD = 1.2
FCKC = 2.0e9
TC = 1 / FCKC
TREE = 0.2e-9          # port CKC to the internal clk
TCQ = 60e-12           # internal clk edge to a flop output (CKR, CKT, pre)
TREF0 = 2.4e-9
CKC0 = 0.12e-9         # first CKC rise at the port
F_CROSS = 9            # the crossing cycles' fine code
TRST = TREF0 + 51e-9
MSB_DELAY = 0.15e-9    # internal clk edge to msb (the count flop and the port's two stages)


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


def msb_wave(t, clk_r, period=64, count0=0):
    """msb of a count that is count0 at the first internal edge and steps one an edge:
    bit (period / 2) of the count, moving MSB_DELAY after each edge, held low by the clear."""
    half = period // 2
    lv = lambda n: ((n + count0) // half) % 2            # noqa: E731
    ch = [(e + MSB_DELAY, lv(n + 1)) for n, e in enumerate(clk_r)
          if e + MSB_DELAY < TRST and lv(n + 1) != lv(n)]
    return wave(t, ch + [(TRST + 0.2e-9, 0)], init=lv(0))


def synth(words=None, change_delay_ns=None, stuck_bit=None, drop_ref=False, msb_period=64,
          msb_count0=0):
    """Waveforms of a right-working counter; words[k] = cnt_r of cycle k (six cycles)."""
    t = np.arange(0, TRST + 3e-9, 2e-12)
    if words is None:
        words = [(5 + 20 * k) % 64 for k in range(6)]
    if change_delay_ns is None:
        change_delay_ns = [0.1] * 6
    ckc_r = CKC0 + TC * np.arange(int((t[-1] + 10e-9) / TC) + 1)   # edges past the end too
    clk_r = ckc_r + TREE
    d = {"time": t}
    d["v(ckc)"] = wave(t, [(x, 1) for x in ckc_r] + [(x + TC / 2, 0) for x in ckc_r])
    d["v(xcnt.clk)"] = wave(t, [(x, 1) for x in clk_r] + [(x + TC / 2, 0) for x in clk_r])
    refs = TREF0 + 10e-9 * np.arange(6)
    if drop_ref:
        refs = refs[:-1]
    d["v(ref)"] = wave(t, [(x, 1) for x in refs] + [(x + 5e-9, 0) for x in refs])
    ei = [clk_r[ckc_r > r][0] for r in refs]              # the internal edge CKR follows
    ckr_r = [e + TCQ for e in ei]
    ckr_f = [clk_r[clk_r > r + 5e-9][0] + TCQ for r in refs]
    d["v(ckr)"] = wave(t, [(x, 1) for x in ckr_r] + [(x, 0) for x in ckr_f])
    r_ch, t_ch, pre, ovf, cmp = [], [], [], [], []
    for k in range(len(refs)):
        w = gray(words[k])
        r_ch.append((ckr_f[k] + change_delay_ns[k] * 1e-9, w))
        timeout = k % 2 == 1
        rel = ei[k] + 17 * TC + TCQ
        if timeout:
            ckt = ei[k] + 16 * TC + TCQ
        else:
            c = refs[k] + 4.17e-9
            cmp += [(c, 1), (c + 3e-9, 0)]
            ckt = clk_r[clk_r > c][1] + TCQ
        pre += [(ckt, 1), (rel, 0)]
        t_ch.append((rel + 50e-12, gray((words[k] + (16 if timeout else F_CROSS)) % 64)))
        ovf.append((rel + 50e-12, 1 if timeout else 0))
    for i in range(6):
        d[f"v(r{i})"] = wave(t, [(x, (w >> i) & 1) for x, w in r_ch])
        d[f"v(t{i})"] = wave(t, [(x, (w >> i) & 1) for x, w in t_ch])
    d["v(pre)"] = wave(t, pre)
    d["v(ckt)"] = wave(t, pre)
    d["v(cmp)"] = wave(t, cmp)
    d["v(ovf)"] = wave(t, ovf)
    d["v(rstn)"] = wave(t, [(TRST, 0)], init=1)
    d["v(msb)"] = msb_wave(t, clk_r, msb_period, msb_count0)
    for b in cc.STATE_BITS:
        hi = [(TREF0 + 1e-9, 1), (TRST + 0.1e-9, 0)] if b != stuck_bit else [(TREF0, 1)]
        d[f"v(xcnt.{b})"] = wave(t, hi)
    # supply: 1 mA inside the four measured periods, 5 mA outside, so a wrong window shows
    inside = (t >= refs[1]) & (t <= refs[min(5, len(refs) - 1)])
    d["i(vdd)"] = np.where(inside, -1e-3, -5e-3)
    d["v(vdd)"] = np.full_like(t, VDD)
    return d


def run(d):
    out = {}
    cc.measure(d, VDD, FCKC, 40, TRST, out)
    return out


def test_a_right_counter_gives_the_known_figures():
    f = run(synth())
    assert f["count_err_max"] == 0
    assert f["count_step"] == 20
    assert f["msb_period_ckc"] == 64
    assert f["ckr_tcq_ps"] == pytest.approx(260, abs=2)      # tree 200 ps + 60 ps
    assert f["timeout_count"] == 16
    assert f["crossing_count"] == F_CROSS
    assert f["cmp_to_ckt_edges"] == 2
    assert f["release_count"] == 17
    # next REF - (internal edge 0.42 ns after REF + 17 Tc + 60 ps)
    assert f["release_margin_ns"] == pytest.approx(10 - 0.42 - 8.5 - 0.06, abs=0.01)
    # cnt_r changes 0.1 ns after CKR's fall (internal edge after REF's fall + 60 ps)
    fall = 5.42 + 0.06
    assert f["cnt_r_hold_ns"] == pytest.approx(fall + 0.1 - 0.48, abs=0.01)
    assert f["cnt_r_setup_ns"] == pytest.approx(10 - (fall + 0.1) + 0.48, abs=0.01)
    assert f["power_mw"] == pytest.approx(1.2, rel=0.01)
    assert f["clear_high_bits"] == 0


@pytest.mark.parametrize("errs", [(2, 1), (1, 2)])
def test_count_error_is_the_largest_step_error_in_either_order(errs):
    words = [5, 25, 45, 1, 21, 41]
    words[2] = (words[2] + errs[0]) % 64       # one cycle's step too large, the next too small
    words[4] = (words[4] + errs[1]) % 64
    assert run(synth(words))["count_err_max"] == max(errs)


def test_a_backward_count_gives_its_full_error():
    words = [(40 - 20 * k) % 64 for k in range(6)]    # steps of 44: -20
    assert run(synth(words))["count_err_max"] == 24


def test_the_count_figure_is_kept_when_a_later_check_fails():
    d = synth([(40 - 20 * k) % 64 for k in range(6)])
    d["v(ovf)"] = 0 * d["v(ovf)"]                   # no overflow flag: the timer check fails
    f = {}
    with pytest.raises(cc.BenchError):
        cc.measure(d, VDD, FCKC, 40, TRST, f)
    assert f["count_err_max"] == 24


@pytest.mark.parametrize("delays", [(0.1, 0.3), (0.3, 0.1)])
def test_setup_and_hold_take_the_worst_cycle_in_either_order(delays):
    d = [0.2] * 6
    d[2], d[3] = delays
    f = run(synth(change_delay_ns=d))
    fall = 5.42 + 0.06
    assert f["cnt_r_hold_ns"] == pytest.approx(fall + 0.1 - 0.48, abs=0.01)
    assert f["cnt_r_setup_ns"] == pytest.approx(10 - (fall + 0.3) + 0.48, abs=0.01)


def test_a_bit_not_cleared_is_counted():
    assert run(synth(stuck_bit="g3"))["clear_high_bits"] == 1


def test_a_missing_reference_edge_fails():
    with pytest.raises(cc.BenchError):
        run(synth(drop_ref=True))


def test_a_missing_waveform_fails():
    d = synth()
    del d["v(rstn)"]
    with pytest.raises(cc.BenchError):
        run(d)


def test_count_error_wraps_the_six_bit_count():
    assert cc.count_error(20, 20) == 0
    assert cc.count_error(21, 20) == 1
    assert cc.count_error(19, 20) == 1
    assert cc.count_error(44, 20) == 24
    assert cc.count_error(63, 1) == 2
    assert cc.count_error(1, 63) == 2


def test_start_state_nominal_and_from_a_seed():
    assert cc.start_state("") == {"g0": 0, "b1": 1, "g1": 0, "g2": 0, "g3": 0, "g4": 0, "g5": 0}
    a, b = cc.start_state("1"), cc.start_state("2")
    assert a == cc.start_state("1")                 # fixed by the seed
    assert a != cc.start_state("") and b != cc.start_state("")
    assert len({tuple(cc.start_state(str(s)).values()) for s in range(1, 11)}) >= 8


NETLIST = """.subckt counter_tspc d ck q vdd vss
XM1 n0 d vdd vdd sg13_lv_pmos w=1.5u
.ends counter_tspc
.subckt counter ckc ref rstn vdd vss
XFR refi clkr ckrq vdd vss counter_tspc
XG0 b1n clkd g0 rsti vdd vss counter_tspcr wo=2u
XB1 g0 clkd b1 rsti vdd vss counter_tspcpr
XG1 dg1 clkd g1 rsti vdd vss counter_tspcr
XG2 d2 clkd g2 rsti vdd vss counter_tspcr
XG3 d3 clkd g3 rsti vdd vss counter_tspcr
XG4 d4 clkd g4 rsti vdd vss counter_tspcr
XG5 d5 clkd g5 rsti vdd vss counter_tspcr
XIB1 b1 b1n vdd vss counter_inv wn=1.5u
XT0 u0 clk q0 vdd vss counter_tspcp
.ends counter
.subckt other a b
XQ a b q vdd vss counter_tspc
.ends other
"""


def test_flop_instances_reads_only_the_counter():
    assert cc.flop_instances(NETLIST) == ["xfr", "xg0", "xb1", "xg1", "xg2", "xg3", "xg4",
                                          "xg5", "xt0"]


def test_ic_lines_set_the_count_state_and_every_other_flop_low():
    lines = cc.ic_lines(cc.START_NOMINAL, 1.2, cc.flop_instances(NETLIST))
    assert ".ic v(xcnt.b1)=1.2 v(xcnt.xb1.qb)=0" in lines
    assert ".ic v(xcnt.g0)=0 v(xcnt.xg0.qb)=1.2" in lines
    assert ".ic v(xcnt.xfr.qb)=1.2 v(xcnt.xt0.qb)=1.2" in lines
    assert len(lines) == 8


def test_ic_lines_fail_without_a_count_flop():
    with pytest.raises(cc.BenchError):
        cc.ic_lines(cc.START_NOMINAL, 1.2, ["xfr", "xg0"])
    with pytest.raises(cc.BenchError):
        cc.flop_instances(".subckt counter a\nXA a b inv\n.ends counter\n")


def test_case_timing_puts_the_clear_after_the_last_reference_edge():
    tref0, tcmp, trst, tstop = cc.case_timing(2.0e9)
    assert trst > tref0 + 50e-9 + 0.5e-9
    assert tstop > trst + 2e-9
    assert 3.3e-9 < tcmp < 4.5e-9


def test_msb_period_from_its_rises():
    # count 0 at the first edge: msb rises at counts 32 and 96, high at the clear
    d = synth()
    assert len(cc.crossings(d["time"], d["v(msb)"], VDD / 2, True)) == 2
    assert run(d)["msb_period_ckc"] == 64


def test_msb_period_from_its_falls_where_it_rises_once():
    # count 40 at the first edge: one rise (count 96) and two falls (64, 128) before the clear
    d = synth(msb_count0=40)
    assert len(cc.crossings(d["time"], d["v(msb)"], VDD / 2, True)) == 1
    assert run(d)["msb_period_ckc"] == 64


@pytest.mark.parametrize("period", [32, 16])
def test_msb_period_of_a_faster_bit(period):
    assert run(synth(msb_period=period))["msb_period_ckc"] == period


def test_msb_edges_after_the_end_are_not_read():
    t = np.arange(0, 60e-9, 2e-12)
    ckc = CKC0 + TC * np.arange(120)
    r0 = CKC0 + 2 * TC + 0.3e-9
    msb = wave(t, [(r0, 1), (r0 + 32 * TC, 0), (r0 + 64 * TC, 1), (r0 + 68 * TC, 0),
                   (r0 + 70 * TC, 1)])
    assert cc.msb_period_ckc(t, msb, ckc, VDD / 2, r0 + 66 * TC) == 64
    assert cc.msb_period_ckc(t, msb, ckc, VDD / 2, t[-1]) == 35


def test_msb_with_one_edge_of_each_direction_fails():
    with pytest.raises(cc.BenchError):
        run(synth(msb_period=128))


@pytest.mark.parametrize("garble", ["missing", "flat", "nan", "short"])
def test_a_missing_or_garbled_msb_fails(garble):
    d = synth()
    if garble == "missing":
        del d["v(msb)"]
    elif garble == "flat":
        d["v(msb)"] = np.full_like(d["time"], VDD / 2)
    elif garble == "nan":
        d["v(msb)"][len(d["time"]) // 2] = np.nan
    else:
        d["v(msb)"] = d["v(msb)"][:-10]
    f = {}
    with pytest.raises(cc.BenchError):
        cc.measure(d, VDD, FCKC, 40, TRST, f)
    assert "msb_period_ckc" not in f


def test_msb_off_the_ckc_grid_fails():
    t = np.arange(0, 40e-9, 2e-12)
    ckc = CKC0 + TC * np.arange(80)
    msb = wave(t, [(1e-9, 1), (17e-9, 0), (33.25e-9, 1)])     # 64.5 CKC cycles apart
    with pytest.raises(cc.BenchError):
        cc.msb_period_ckc(t, msb, ckc, VDD / 2, 39e-9)
