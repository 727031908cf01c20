"""Tests of the tdc bench's own measurements on synthetic crossings and codes with known answers.

No ngspice: the functions are fed hand-made residues, crossing times t = D + G (r Tc + p) of a
linear TA, the codes an ideal quantizer reads from them, f = floor(t/Tc - beta), and for the
decoder hand-made waveforms of the counter's pins. Tolerances catch a factor of 2, a swapped edge
or a sign; where a worst is picked, unequal values are given in both orders; garbled input (a
code that disagrees with its crossing, a falling crossing, too few points, NaN) must fail.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tdc  # noqa: E402
from tdc import BenchError  # noqa: E402

F = 1600.0
TC = 1e-6 / F


def crossing_s(r, g=8.0, d=0.35e-9, p=0.1e-9):
    """Crossing time after E0 of a linear TA of gain g: D + G (r Tc + p)."""
    return d + g * (np.asarray(r, dtype=float) * TC + p)


def codes_of(t, beta):
    """Codes an ideal retimed quantizer reads: floor(t/Tc - beta)."""
    return np.floor(np.asarray(t) / TC - beta).astype(int)


RES = np.array([-0.1, -0.05, 0.0, 0.05, 0.1, 0.25, 0.5, 0.75])


# ---------------------------------------------------------------- placing the residues

@pytest.mark.parametrize("r", [-0.1, 0.0, 0.5, 0.75])
def test_ref_edge_keeps_a_full_reference_period_and_aims_at_the_residue(r):
    e = tdc.ref_edge_s(r, F)
    assert e >= tdc.T_LEAD_S + 10e-9 - 1e-15
    assert tdc.lead_end_s(F) + tdc.T_FIRST_MIN_S <= e < tdc.lead_end_s(F) + tdc.T_FIRST_MIN_S + TC
    # r Tc before a CKC source edge (mid-level at Tc/4 + i Tc)
    phase = np.mod((e - TC / 4) / TC + r, 1.0)
    assert min(phase, 1 - phase) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("f", [1600.0, 1650.0, 2000.0])
def test_lead_in_ends_on_a_whole_ckc_period_after_its_release(f):
    tc = 1e-6 / f
    end = tdc.lead_end_s(f)
    assert (end / tc) == pytest.approx(round(end / tc), abs=1e-9)
    release = tdc.T_LEAD_S + tc + 0.5e-9 + (tdc.fcw_of(f) // 2 - 3) * tc   # CKR late by a count
    assert release < end <= tdc.T_LEAD_S + 10e-9


def test_ref_pwl_moves_the_edges_and_fails_before_the_start():
    pwl = tdc.ref_pwl([12e-9], 1.2, t_shift=10e-9).split()
    assert float(pwl[2]) == pytest.approx(2e-9 - tdc.REF_EDGE_S / 2)
    with pytest.raises(BenchError):
        tdc.ref_pwl([0.02e-9], 1.2)


def test_stop_is_past_the_time_out_of_a_late_ckr():
    e = tdc.ref_edge_s(0.9, F)
    assert tdc.stop_s(e, F) - e > 0.9 * TC + 0.5e-9 + (16 - 4) * TC + 0.45e-9


def test_start_ic_leaves_out_the_trim_units_and_fails_on_too_few():
    text = "\n".join([f".ic v(xcnt.n{i}) = 1.2" for i in range(120)]
                     + [".ic v(xta.st3) = 0.1", ".ic v(xta.sr0) = 0.1", "* comment"])
    ic = tdc.start_ic_from(text)
    assert "xta.st3" not in ic and "xta.sr0" not in ic and ic.count(".ic") == 120
    with pytest.raises(BenchError):
        tdc.start_ic_from("\n".join([".ic v(a) = 1"] * 10))


# ---------------------------------------------------------------- gain and trim

@pytest.mark.parametrize("g", [6.5, 9.0, 12.0])
def test_crossing_gain_known_answer(g):
    r = np.array([0.1, 0.3, 0.5, 0.7])
    assert tdc.crossing_gain(r, crossing_s(r, g), np.zeros(4), F) == pytest.approx(g, rel=1e-6)


def test_crossing_gain_leaves_out_ovf_and_fails_on_too_few():
    r = np.array([0.1, 0.3, 0.5, 0.7])
    t = crossing_s(r, 9.0)
    t[3] = np.nan
    assert tdc.crossing_gain(r, t, [0, 0, 0, 1], F) == pytest.approx(9.0)
    with pytest.raises(BenchError):
        tdc.crossing_gain(r, t, [0, 0, 1, 1], F)
    with pytest.raises(BenchError):
        tdc.crossing_gain(r, t, [0, 0, 0, 0], F)


@pytest.mark.parametrize("g16, n", [(9.0, 12), (8.12, 16), (10.0, 8), (13.6, 0), (8.8, 12)])
def test_predict_trim_known_steps(g16, n):
    assert tdc.predict_trim(g16) == n


def test_predict_trim_from_another_trim():
    # 8.5 at trim 12 is 8.5 * 35/36 = 8.26 at 11 and 8.03 at 10
    assert tdc.predict_trim(8.5, 12) == 10


@pytest.mark.parametrize("g", [0.0, -3.0, np.nan])
def test_predict_trim_fails_on_no_gain(g):
    with pytest.raises(BenchError):
        tdc.predict_trim(g)


# ---------------------------------------------------------------- the quantizer

@pytest.mark.parametrize("beta", [-1.7, -1.2, 0.3])
def test_quantizer_beta_brackets_the_true_phase(beta):
    r = np.linspace(0.0, 0.95, 12)
    t = crossing_s(r)
    b, width = tdc.quantizer_beta(t, codes_of(t, beta), np.zeros(len(r)), F)
    assert abs(b - beta) <= width / 2 + 1e-9
    assert 0 < width < 0.2


def test_quantizer_beta_fails_on_a_code_that_disagrees_with_its_crossing():
    r = np.linspace(0.0, 0.95, 12)
    t = crossing_s(r)
    f = codes_of(t, -1.5)
    f[5] += 1
    with pytest.raises(BenchError, match="disagree"):
        tdc.quantizer_beta(t, f, np.zeros(len(r)), F)


def test_quantizer_beta_leaves_out_ovf_and_fails_on_none():
    r = np.linspace(0.0, 0.95, 6)
    t = crossing_s(r)
    f = codes_of(t, -1.5)
    f[-1] = 0
    b, _ = tdc.quantizer_beta(t, f, [0, 0, 0, 0, 0, 1], F)
    assert b == pytest.approx(-1.5, abs=0.2)
    with pytest.raises(BenchError):
        tdc.quantizer_beta(t, f, np.ones(6), F)


# ---------------------------------------------------------------- seam and curve

@pytest.mark.parametrize("seam", [-0.12, 0.0, 0.07])
def test_seam_from_residues_on_both_sides(seam):
    r = np.array([seam + 0.02, seam + 0.5, seam + 0.97])
    s, gap = tdc.seam_tc(r)
    assert gap == pytest.approx(0.05)
    assert abs(s - seam) <= gap / 2 + 1e-12


def test_seam_fails_on_residues_over_a_period():
    with pytest.raises(BenchError):
        tdc.seam_tc([0.0, 1.01])


def test_curve_interpolates_and_carries_the_end_slopes():
    r = np.array([0.1, 0.4, 0.8])
    c = tdc.Curve(r[::-1], crossing_s(r[::-1]), seam=0.0)
    for x in (0.0, 0.25, 0.6, 1.0):
        assert c.at(x) == pytest.approx(crossing_s(x), rel=1e-9)
    assert c.residue_at(crossing_s(0.33)) == pytest.approx(0.33)


def test_curve_fails_on_a_crossing_that_falls():
    r = np.array([0.1, 0.4, 0.8])
    t = crossing_s(r)
    t[1] = t[0] - 0.03 * TC
    with pytest.raises(BenchError, match="falls"):
        tdc.Curve(r, t, seam=0.0, tc_s=TC)


def test_curve_takes_a_floor_that_wiggles_and_places_no_edge_on_it():
    """Residues under 0.1 Tc cross at the comparator's start (1.15 ns, +-5 ps); the edges lie
    on the line above it."""
    r = np.array([-0.05, 0.0, 0.05, 0.1, 0.3, 0.5, 0.75])
    line = crossing_s(r, 8.0, d=0.35e-9, p=0.0)
    t = np.maximum(line, 1.15e-9 + np.array([5, -4, 3, -2, 0, 0, 0]) * 1e-12)
    c = tdc.Curve(r, t, seam=-0.07, tc_s=TC)
    edges = tdc.code_edges(c, -1.0, F)
    assert min(edges.values()) > 0.1
    e = np.array([edges[k] for k in sorted(edges)])
    assert np.diff(e[1:]) == pytest.approx(1 / 8, abs=0.02)


def test_scaled_curve_moves_linearly_with_the_trim():
    r = np.array([0.1, 0.4, 0.8])
    c = tdc.Curve(r, crossing_s(r, 8.0), seam=0.0)
    # the trim-16 curve u + v t: gain 10 for the same D, p
    v = 10.0 / 8.0
    u = 0.35e-9 * (1 - v)
    assert c.scaled(u, v, 1.0).at(0.5) == pytest.approx(crossing_s(0.5, 10.0), rel=1e-9)
    assert c.scaled(u, v, 0.5).at(0.5) == pytest.approx(crossing_s(0.5, 9.0), rel=1e-9)


# ---------------------------------------------------------------- full scale and INL

@pytest.mark.parametrize("g", [7.6, 8.0, 8.4])
def test_codes_per_period_reads_the_gain(g):
    c = tdc.Curve(RES, crossing_s(RES, g), seam=-0.12)
    assert tdc.codes_per_period(c, F) == pytest.approx(g, rel=1e-9)


@pytest.mark.parametrize("beta", [-1.37, -1.0, -0.5, -0.01])
def test_code_edges_of_an_ideal_quantizer_are_an_lsb_apart_and_inl_is_zero(beta):
    """Gain 8: eight edges inside the period, the top code and the next period's bottom code
    one code of theta, wherever the quantizer's offset puts them."""
    c = tdc.Curve(RES, crossing_s(RES, 8.0), seam=-0.12)
    edges = tdc.code_edges(c, beta, F)
    assert len(edges) == 8
    assert np.diff([edges[k] for k in sorted(edges)]) == pytest.approx(1 / 8, abs=1e-9)
    assert tdc.inl_peak(edges, c.seam) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("d3, d5, want", [(0.3, -0.1, 0.3), (-0.1, 0.3, 0.3), (0.0, -0.45, 0.45)])
def test_inl_peak_is_the_worst_displaced_edge_either_order(d3, d5, want):
    edges = {j: 0.05 + j / 8 for j in range(8)}
    edges[3] += d3 / 8
    edges[5] += d5 / 8
    assert tdc.inl_peak(edges, 0.0) == pytest.approx(want, abs=1e-9)
    # seven edges inside and the eighth at the seam
    edges = {j: j / 8 for j in range(1, 8)}
    edges[3] += d3 / 8
    edges[5] += d5 / 8
    assert tdc.inl_peak(edges, 0.0) == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("shift, want", [(0.05, 0.4), (-0.03, 0.24)])
def test_inl_counts_the_seams_edge(shift, want):
    """Seven edges inside an ideal period: the seam is the eighth; moved by shift Tc, the bottom
    and the top code change width by 8 shift LSB."""
    edges = {j: j / 8 for j in range(1, 8)}
    assert tdc.inl_peak(edges, 0.0) == pytest.approx(0, abs=1e-9)
    assert tdc.inl_peak(edges, shift) == pytest.approx(want, abs=1e-9)


def test_inl_counts_a_wide_bottom_code_that_the_inside_edges_miss():
    """As at slow: residues -0.10..0.08 Tc cross on the comparator's floor (+-3 ps) and read the
    bottom code, about 1.8 LSB wide from the seam; the trim's gain of 10.3 above it brings the
    full scale to 7.87 codes. The inside edges alone lie near their own line (INL under 0.25,
    the figure before the seam was counted); with the seam's edge the INL is over 1.25 at every
    offset of the quantizer."""
    r = np.array([-0.10, -0.055, -0.01, 0.035, 0.08, 0.25, 0.5, 0.75, 0.86])
    floor = float(crossing_s(0.115, 10.3, p=0.0))
    t = np.maximum(crossing_s(r, 10.3, p=0.0), floor + np.array([3, -2, 1, -3, 0, 0, 0, 0, 0]) * 1e-12)
    c = tdc.Curve(r, t, seam=-0.12, tc_s=TC)
    assert abs(tdc.codes_per_period(c, F) - 8) < 0.2
    for beta in np.linspace(-1, 0, 11):
        edges = tdc.code_edges(c, beta, F)
        j = np.array(sorted(edges))
        e = np.array([edges[k] for k in j])
        lsb = (e[-1] - e[0]) / (j[-1] - j[0])
        assert np.abs((e - e[0] - (j - j[0]) * lsb) / lsb).max() < 0.25
        assert tdc.inl_peak(edges, c.seam) > 1.25


def test_inl_reads_codes_skipped_at_the_seam():
    """Six edges inside an ideal-width period: theta steps twice at the seam, a missing code."""
    edges = {j: 0.1 + j / 8 for j in range(6)}
    assert tdc.inl_peak(edges, 0.0) == pytest.approx(1.2, abs=1e-9)


def test_inl_reads_the_full_scale_error_at_the_far_end():
    """Gain 7.6 and eight edges inside: each inside code is 8/7.6 LSB wide, so the last edge lies
    7 (8/7.6 - 1) LSB past the line, and the merged top and bottom code is that much short."""
    edges = {j: 0.02 + j / 7.6 for j in range(8)}
    assert tdc.inl_peak(edges, 0.0) == pytest.approx(7 * (8 / 7.6 - 1), abs=1e-9)


@pytest.mark.parametrize("edges", [{}, {j: 0.02 + j / 9 for j in range(9)}, {1: 0.1, 2: 0.2, 4: 0.4}])
def test_inl_fails_on_no_edge_a_falling_seam_or_a_skipped_inside_code(edges):
    with pytest.raises(BenchError):
        tdc.inl_peak(edges, 0.0)


def test_inl_with_the_seam_moved_keeps_the_curve():
    c = tdc.Curve(RES, crossing_s(RES, 8.0), seam=-0.12)
    m = tdc.with_seam(c, -0.1)
    assert m.seam == -0.1 and c.seam == -0.12
    assert m.at(0.3) == pytest.approx(c.at(0.3), rel=1e-12)


def test_code_edges_follow_a_bent_curve():
    # gain 7.5 up to 0.5 Tc, 8.5 above: the edges above 0.5 Tc close up by 7.5/8.5
    r = np.array([0.0, 0.25, 0.5, 0.75, 0.95])
    t = np.where(r <= 0.5, crossing_s(r, 7.5), crossing_s(0.5, 7.5) + 8.5 * (r - 0.5) * TC)
    c = tdc.Curve(r, t, seam=-0.02)
    edges = tdc.code_edges(c, -1.0, F)
    e = np.array([edges[k] for k in sorted(edges)])
    gaps = np.diff(e)
    assert gaps[0] == pytest.approx(1 / 7.5, abs=1e-6)
    assert gaps[-1] == pytest.approx(1 / 8.5, abs=1e-6)
    assert tdc.inl_peak(edges, c.seam) > 0.1


# ---------------------------------------------------------------- time-out

def test_retime_is_the_counters_one_and_a_half_periods():
    assert tdc.N_RETIME == 1.5


@pytest.mark.parametrize("t_ns, want", [(5.0, 12 - 8 - 1.5), (6.25, 12 - 10 - 1.5)])
def test_timeout_margin_known_answer_at_1600(t_ns, want):
    assert tdc.timeout_margin(t_ns * 1e-9, F) == pytest.approx(want)


def test_timeout_margin_at_1650_uses_floor_of_half_fcw():
    tc = 1e-6 / 1650
    assert tdc.timeout_count(1650) == 12
    assert tdc.timeout_margin(8 * tc, 1650) == pytest.approx(12 - 8 - 1.5)


def test_timeout_margin_fails_on_no_crossing():
    with pytest.raises(BenchError):
        tdc.timeout_margin(np.nan, F)


# ---------------------------------------------------------------- the logic's rule

def line_curve(g, seam=-0.05):
    return tdc.Curve(RES, crossing_s(RES, g), seam=seam)


def test_rule_codes_cover_two_periods_and_count_ovf():
    hist, h_ovf = tdc.rule_codes(line_curve(8.0), -1.5, F, -0.05)
    assert sum(hist) + h_ovf == tdc.RULE_CYCLES
    assert h_ovf == 0
    # a late curve reads ovf at the top: t/Tc + 1.5 > 12 for t > 6.56 ns
    late = tdc.Curve(RES, crossing_s(RES, 8.0, d=1.5e-9), seam=-0.05)
    _, h_ovf = tdc.rule_codes(late, -1.5, F, -0.05)
    assert h_ovf > 0


@pytest.mark.parametrize("g_at_n, n", [(8.0, 12), (7.6, 12), (8.6, 12), (9.4, 16)])
def test_rule_stop_on_linear_trims(g_at_n, n):
    """G(m) = g_at_n (24 + m)/(24 + n): the walk's 16 phases a period read G_est to about half a
    code, so the stop moves with the start phase; its most common value lies within one step of
    the crossing-gain trim, and every stop within two."""
    def curve_of_trim(m):
        return line_curve(g_at_n * (24 + m) / (24 + n))
    want = tdc.predict_trim(g_at_n, n)
    stops = [tdc.rule_stop(curve_of_trim, -1.5, F, -0.05 + k / 128) for k in range(8)]
    assert abs(tdc.most_common(stops) - want) <= 1
    assert all(abs(s - want) <= 2 for s in stops)


def test_most_common_takes_the_lower_of_a_tie_in_either_order():
    assert tdc.most_common([12, 13, 13, 12, 14]) == 12
    assert tdc.most_common([14, 13, 12, 13, 12]) == 12
    assert tdc.most_common([11, 12, 12, 12]) == 12


def test_most_common_prefers_the_simulated_trim_of_a_tie_only():
    assert tdc.most_common([12, 13, 13, 12, 14], prefer=13) == 13
    assert tdc.most_common([12, 13, 13, 12, 14], prefer=14) == 12
    assert tdc.most_common([11, 12, 12, 12], prefer=11) == 12


def test_rule_stop_at_sixteen_when_the_gain_is_low():
    assert tdc.rule_stop(lambda m: line_curve(6.0 * (24 + m) / 40), -1.5, F, -0.05) == 16


def test_gain_est_known_answers():
    assert tdc.gain_est([0, 0, 0, 2, 4, 4, 4, 4, 4, 4, 4, 2] + [0] * 4, 0) == pytest.approx(8.0)
    assert tdc.gain_est([0, 0, 0, 2, 4, 4, 4, 4, 4, 4, 4, 4, 2, 0, 0, 0], 0) == pytest.approx(9.0)
    with pytest.raises(BenchError):
        tdc.gain_est([0] * 16, 0)


def test_seam_step_reads_top_less_bottom():
    rows = np.array([[0.02, 4, 0, 1e-9, 0, 0], [0.97, 11, 0, 6e-9, 0, 0], [0.5, 8, 0, 4e-9, 0, 0]])
    assert tdc.seam_step(rows) == 7
    assert tdc.seam_step(rows[::-1]) == 7


# ---------------------------------------------------------------- the decoder

def gray(b):
    return b ^ (b >> 1)


def test_gray_to_bin_inverts_every_word():
    assert [tdc.gray_to_bin(gray(b)) for b in range(64)] == list(range(64))


def pins(code=7, cnt_r=21, res=0.3, t_cmp=3e-9, crossing=True, ckt_at=None, dt=5e-12,
         ckr_delay=350e-12):
    """Hand-made pins of one measured deck: CKC from 0, REF r Tc before a CKC edge, CKR 350 ps
    (as at tt) after that edge (E0), cmp t_cmp after E0 (or none), CKT two counts after it (or at
    ckt_at), the sample latches (inverted Gray) frozen by then, the run ending 0.3 ns after CKT."""
    vdd = 1.2
    e0 = 4 * TC
    ref = e0 - res * TC
    ckr = e0 + ckr_delay
    ckt = ckt_at if ckt_at is not None else e0 + t_cmp + 2 * TC
    t = np.arange(0, ckt + 0.3e-9, dt)

    def level(rises, falls):
        v = np.zeros_like(t)
        for a, b in zip(rises, falls):
            v[(t >= a) & (t < b)] = vdd
        return v

    n_ck = int(t[-1] / TC) + 1
    wave = {"time": t,
            "v(ckc)": level(np.arange(n_ck) * TC - dt / 2, np.arange(n_ck) * TC + TC / 2),
            "v(ref)": level([ref - dt / 2], [ref + 5e-9]),
            "v(ckr)": level([ckr - dt / 2], [ckr + 5e-9]),
            "v(cmp)": level([e0 + t_cmp - dt / 2] if crossing else [], [e0 + t_cmp + 1e-9]),
            "v(ckt)": level([ckt - dt / 2], [ckt + 5e-9]),
            "v(pre)": level([ckt - dt / 2], [ckt + 5e-9])}
    for i in range(6):
        wave[f"v(xcnt.sr{i})"] = np.full_like(t, vdd * (1 - ((gray(cnt_r) >> i) & 1)))
        wave[f"v(xcnt.st{i})"] = np.full_like(t, vdd * (1 - ((gray((cnt_r + code) % 64) >> i) & 1)))
    return wave


@pytest.mark.parametrize("code, cnt_r", [(7, 21), (11, 60), (3, 63)])
def test_decode_cycle_known_answer(code, cnt_r):
    r, f, ovf, t_cmp, d = tdc.decode_cycle(pins(code=code, cnt_r=cnt_r), F, 1.2)
    assert r == pytest.approx(0.3, abs=0.02)
    assert (f, ovf) == (code, 0)
    assert t_cmp == pytest.approx(3e-9, abs=10e-12)
    assert d == pytest.approx(350e-12, abs=10e-12)


def test_decode_cycle_takes_e0_a_least_delay_before_ckr():
    # CKR 1.05 periods after E0 (as at slow and 2000 MHz near the seam): the edge
    # just before CKR is the next one; with the least delay (the default) E0 is the right edge
    w = pins(res=-0.1, ckr_delay=1.05 * TC)
    r_plain = tdc.decode_cycle(w, F, 1.2, ckr_min_delay_s=0.0)[0]
    r, _, _, _, d = tdc.decode_cycle(w, F, 1.2)
    assert r_plain == pytest.approx(0.9, abs=0.02)
    assert r == pytest.approx(-0.1, abs=0.02) and d == pytest.approx(1.05 * TC, abs=10e-12)


def test_decode_cycle_reads_ovf_when_no_crossing_came_before_ckt():
    r, f, ovf, t_cmp, _ = tdc.decode_cycle(pins(crossing=False, ckt_at=4 * TC + 12 * TC), F, 1.2)
    assert ovf == 1 and np.isnan(t_cmp)


def test_decode_cycle_fails_when_ckt_never_rose():
    wave = pins()
    wave["v(ckt)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="CKT"):
        tdc.decode_cycle(wave, F, 1.2)


def test_decode_cycle_fails_on_a_bit_between_levels():
    wave = pins()
    wave["v(xcnt.st3)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(BenchError, match="between levels"):
        tdc.decode_cycle(wave, F, 1.2)


def test_decode_cycle_fails_on_a_second_ckr():
    wave = pins()
    t = wave["time"]
    wave["v(ckr)"] = np.where((t > 5e-9) & (t < 5.2e-9), 0.0, wave["v(ckr)"])
    with pytest.raises(BenchError, match="CKR edges"):
        tdc.decode_cycle(wave, F, 1.2)


# ---------------------------------------------------------------- the decks' control lines

def test_lead_in_deck_gives_the_dynamic_nodes_a_path_and_writes_its_end_state(monkeypatch):
    monkeypatch.setenv("SKAQPLL_CORNER", "tt")
    text = tdc.deck_text(16, None, F, "H", "N", "tdc_00_lead.raw")
    assert "option rshunt=1e9 gminsteps=0" in text
    assert "wrnodev tdc_00_lead.ic" in text and "stop when" not in text


def test_measured_deck_starts_from_the_lead_in_and_stops_on_ckt(monkeypatch):
    monkeypatch.setenv("SKAQPLL_CORNER", "tt")
    ic = "\n".join(f".ic v(n{i}) = 0.1" for i in range(120))
    text = tdc.deck_text(12, 0.25, F, "H", "N", "d.raw", ic)
    assert ".ic v(n119) = 0.1" in text and "stop when v(cktd) > 0.6" in text
    assert "rshunt" not in text
    with pytest.raises(BenchError):
        tdc.deck_text(12, 0.25, F, "H", "N", "d.raw", "")


def test_seam_residues_between_the_bounds():
    r = [-0.088, -0.044, 0.001, 0.048, 0.094, 0.253, 0.501, 0.751]
    extra = tdc.seam_residues(r)
    assert len(extra) == 3
    lo, hi = max(r) - 1, min(r)
    assert all(lo < x < hi for x in extra)
    assert extra == tuple(sorted(extra))


def test_seam_residues_none_when_bracketed():
    assert tdc.seam_residues([-0.04, 0.0, 0.04, 0.25, 0.5, 0.75, 0.93]) == ()


# ---------------------------------------------------------------- the counter as the top wires it

TOP_TEXT = """* a top
.subckt skaqpll ref rstn fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ip in qp qn vcc vdd vss
Xres ref ckr tin ped vdd vss residue
Xcnt ckc ref cmp fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ckr ckt pre ovf r0 r1 r2 r3 r4 r5
+ t0 t1 t2 t3 t4 t5 msb rstn vdd vss counter
.ends
"""


def test_top_counter_line_is_the_top_s_own_instance_joined(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(TOP_TEXT)
    line = tdc.top_counter_line(top)
    assert line.split()[:10] == ["Xcnt", "ckc", "ref", "cmp"] + [f"fcw{k}" for k in range(6)]
    assert line.split()[-4:] == ["rstn", "vdd", "vss", "counter"] and "+" not in line.split()


@pytest.mark.parametrize("text", [TOP_TEXT.replace("Xcnt", "Xcount"),
                                  TOP_TEXT.replace("Xres", "Xcnt ckc ref counter\nXres")])
def test_top_counter_line_fails_without_exactly_one_counter(tmp_path, text):
    top = tmp_path / "top.sp"
    top.write_text(text)
    with pytest.raises(BenchError, match="counter instances"):
        tdc.top_counter_line(top)


@pytest.mark.parametrize("f_mhz, bits", [(1600.0, "000001"), (1650.0, "100001"),
                                         (2000.0, "000101")])
def test_decks_drive_the_top_s_fcw_nets_with_the_channel(monkeypatch, f_mhz, bits):
    monkeypatch.setenv("SKAQPLL_CORNER", "tt")
    text = tdc.deck_text(16, None, f_mhz, "H", "N", "tdc_00_lead.raw")
    assert tdc.top_counter_line() in text.splitlines()
    for k, b in enumerate(bits):
        assert f"vfcw{k} fcw{k} 0 {'1.2' if b == '1' else '0'}" in text
    assert "vrstn rstn 0 1.2" in text and "vvss vss 0 0" in text
