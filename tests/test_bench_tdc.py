"""Tests of the tdc bench's own measurements on synthetic code staircases with known answers.

No ngspice: the functions are fed hand-made residue walks, codes of an ideal quantizer
code = floor(G r + phi) (or one with chosen transitions), crossing times t_cmp = G (r Tc + p) + d
with a floor where the residue pulse vanishes, and for the decoder hand-made waveforms of the
counter's pins. Tolerances catch a factor of 2, a swapped edge or a sign; where a worst is
picked, unequal values are given in both orders; a garbled input (a falling code, too few
points, NaN) must fail.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tdc  # noqa: E402
from tdc import BenchError  # noqa: E402

LIMIT = 8.125                     # DR2: 8 + half a step of 1/4


def quantize(r, g, phi=0.0, c0=3):
    """Ideal TDC code of residue r (Tc): floor(G r + phi) + c0."""
    return np.floor(g * np.asarray(r) + phi).astype(int) + c0


def walk(n, step_tc, r_first=0.5):
    """Residues of a walk that falls by step_tc a cycle, folded into [0, 1) at each seam."""
    return np.mod(r_first - step_tc * np.arange(n), 1.0)


def staircase(r, thresholds, c0=3):
    """Code of residue r: c0 plus the number of transition residues at or below it."""
    return c0 + np.searchsorted(np.sort(thresholds), np.asarray(r), side="right")


# ---------------------------------------------------------------- G_est (DR2)

def test_gain_estimate_whole_bins_reads_eight():
    r = (np.arange(24) + 0.5) / 24                       # three points a code at G = 8
    assert tdc.gain_estimate(quantize(r, 8), np.zeros(24)) == pytest.approx(8.0, abs=1e-12)


def test_gain_estimate_partial_end_bins_reads_eight():
    # offset 1/3 code: end bins hold 2 and 1 points, seven interior bins hold 3
    r = (np.arange(24) + 0.5) / 24
    c = quantize(r, 8, phi=1 / 3)
    assert np.bincount(c - c.min()).tolist() == [2, 3, 3, 3, 3, 3, 3, 3, 1]
    assert tdc.gain_estimate(c, np.zeros(24)) == pytest.approx(8.0, abs=1e-12)


@pytest.mark.parametrize("g", [6.0, 7.25, 8.0, 10.0])
@pytest.mark.parametrize("phi", [0.1, 0.5, 0.9])
def test_gain_estimate_dense_walk_reads_the_gain(g, phi):
    # DR2's test: end-bin offsets of 0.1, 0.5 and 0.9 code
    r = (np.arange(960) + 0.5) / 960
    assert tdc.gain_estimate(quantize(r, g, phi), np.zeros(960)) == pytest.approx(g, abs=0.03)


def test_gain_estimate_counts_ovf_as_beyond_max():
    r = (np.arange(24) + 0.5) / 24
    c = quantize(r, 9)                                   # codes 3..11 (9 bins), 24 points
    ovf = (c == c.max()).astype(int)                     # the top code reads ovf instead
    clipped = np.where(ovf == 1, 0, c)                   # ovf cycles carry any code
    assert tdc.gain_estimate(clipped, ovf) == pytest.approx(tdc.gain_estimate(c, np.zeros(24)))
    # the same clipped codes without their ovf flags read a different gain
    with pytest.raises(AssertionError):
        assert tdc.gain_estimate(clipped, np.zeros(24)) == pytest.approx(
            tdc.gain_estimate(c, np.zeros(24)), abs=0.1)


def test_gain_estimate_is_the_interior_density_not_the_span():
    # a floor (lowest codes stuck for 0.15 Tc) inflates the bottom bin, not the estimate
    r = (np.arange(960) + 0.5) / 960
    c = np.maximum(quantize(r, 8, 0.3), quantize(0.15, 8, 0.3))
    assert tdc.gain_estimate(c, np.zeros(960)) == pytest.approx(8.0, abs=0.05)


@pytest.mark.parametrize("codes, ovf", [
    ([3, 4, np.nan, 6], [0, 0, 0, 0]),                   # NaN code
    ([3, 4, 5.5, 6], [0, 0, 0, 0]),                      # a fraction
    ([3, 4, 5, 6], [0, 0, 0]),                           # lengths differ
    ([3, 4, 5, 6], [0, 0, 2, 0]),                        # ovf not 0/1
    ([3, 4, 4, 3], [0, 0, 0, 0]),                        # no interior bin
    ([3, 4, 5, 6], [1, 1, 1, 1]),                        # every sample ovf
    ([], []),
])
def test_gain_estimate_fails_on_garbled_codes(codes, ovf):
    with pytest.raises(BenchError):
        tdc.gain_estimate(codes, ovf)


# ---------------------------------------------------------------- code against residue

def test_code_by_residue_sorts_and_merges_a_residue_read_twice():
    r = [0.30, 0.10, 0.10 + 1e-4, 0.70]
    f = [5, 2, 3, 9]
    pos, code = tdc.code_by_residue(r, f, step=1 / 24)
    assert pos == pytest.approx([0.10005, 0.30, 0.70])
    assert code == pytest.approx([2.5, 5, 9])


def test_code_by_residue_keeps_the_walks_interleaved_residues_apart():
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC)
    pos, code = tdc.code_by_residue(r, quantize(r, 8))
    assert len(pos) == 23
    assert np.diff(pos) == pytest.approx(np.full(22, 1 / 23), abs=1e-9)


@pytest.mark.parametrize("r, f", [
    ([0.1, np.nan, 0.5], [3, 4, 5]),
    ([0.1, 0.3, 0.5], [3, 4, np.nan]),
    ([0.1, 0.3], [3, 4, 5]),
    ([0.1], [3]),
])
def test_code_by_residue_fails_on_garbled_input(r, f):
    with pytest.raises(BenchError):
        tdc.code_by_residue(r, f)


def test_transitions_at_known_residues():
    thr = np.array([0.07, 0.21, 0.33, 0.46, 0.58, 0.71, 0.83, 0.96])
    r = (np.arange(1000) + 0.5) / 1000
    tr = tdc.transitions(r, staircase(r, thr), step=1 / 1000)
    assert sorted(tr) == list(range(4, 12))              # code 3 + k after threshold k
    assert np.array([tr[j] for j in range(4, 12)]) == pytest.approx(thr, abs=0.6e-3)


def test_transitions_do_not_depend_on_the_order_of_the_walk():
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC)
    f = quantize(r, 8, 0.4)
    fwd = tdc.transitions(r, f)
    rev = tdc.transitions(r[::-1], f[::-1])
    assert fwd == pytest.approx(rev)
    # each transition lies between the two residues on either side of the true one
    for j, t in fwd.items():
        true = (j - 3 - 0.4) / 8
        assert abs(t - true) <= 1 / 23 / 2 + 1e-12


def test_transitions_fail_on_a_falling_code():
    r = [0.1, 0.2, 0.3, 0.4, 0.5]
    with pytest.raises(BenchError, match="code falls"):
        tdc.transitions(r, [3, 4, 5, 4, 6])


def test_transitions_fail_on_a_code_that_falls_with_residue_in_walk_order():
    # the walk's codes fall cycle by cycle as the residue falls: right; rising instead: wrong
    r = walk(8, 1 / 8, 0.95)
    tdc.transitions(r, quantize(r, 8), step=1 / 8)
    with pytest.raises(BenchError, match="code falls"):
        tdc.transitions(r, quantize(r, 8)[::-1], step=1 / 8)


# ---------------------------------------------------------------- codes per period and INL

@pytest.mark.parametrize("g", [7.0, 8.0, 9.5])
def test_codes_per_period_reads_the_gain(g):
    r = (np.arange(960) + 0.5) / 960
    assert tdc.codes_per_period(r, quantize(r, g, 0.37), step=1 / 960) == pytest.approx(g, abs=0.02)


def test_codes_per_period_on_the_benchs_walk():
    # the docstring's resolution on the 23 residues: -0.36..+0.49 codes for G 7.5..8.5
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC)
    err = [tdc.codes_per_period(r, quantize(r, g, phi)) - g
           for g in (7.5, 7.75, 8.0, 8.25, 8.5) for phi in np.linspace(0, 1, 50, endpoint=False)]
    assert -0.4 < min(err) < -0.2 and 0.3 < max(err) < 0.5


def test_gain_estimate_on_the_benchs_walk():
    # the docstring's resolution on the 23 residues: -0.33..+0.44 for G 7.5..8.5
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC)
    err = [tdc.gain_estimate(quantize(r, g, phi), np.zeros(r.size)) - g
           for g in (7.5, 7.75, 8.0, 8.25, 8.5) for phi in np.linspace(0, 1, 50, endpoint=False)]
    assert -0.4 < min(err) < -0.2 and 0.3 < max(err) < 0.5


def test_codes_per_period_fails_on_too_few_transitions():
    r = (np.arange(24) + 0.5) / 24
    with pytest.raises(BenchError, match="transitions"):
        tdc.codes_per_period(r, quantize(r, 2.0))


def test_inl_of_an_ideal_quantizer_is_small():
    r = (np.arange(960) + 0.5) / 960
    assert tdc.inl_peak(r, quantize(r, 8, 0.2), step=1 / 960) < 0.01


@pytest.mark.parametrize("d3, d5, want", [(0.3, -0.5, 0.5), (-0.5, 0.3, 0.5),
                                           (0.6, -0.2, 0.6), (-0.2, 0.6, 0.6)])
def test_inl_peak_is_the_worst_displaced_transition_either_order(d3, d5, want):
    lsb = 1 / 8
    thr = (np.arange(1, 8) - 0.5) * lsb                  # seven transitions, ends undisplaced
    thr[2] += d3 * lsb
    thr[4] += d5 * lsb
    r = (np.arange(2000) + 0.5) / 2000
    assert tdc.inl_peak(r, staircase(r, thr), step=1 / 2000) == pytest.approx(want, abs=0.01)


def test_inl_on_the_benchs_walk_resolves_a_third_of_an_lsb():
    # the docstring's resolution: an ideal quantizer reads under 1/3 LSB on the 23 residues
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC)
    for g in (7.75, 8.0, 8.25):
        for phi in np.linspace(0, 0.95, 20):
            assert tdc.inl_peak(r, quantize(r, g, phi)) < 1 / 3
    # and a transition displaced by 0.75 LSB reads over half an LSB
    thr = (np.arange(1, 8) - 0.5) / 8
    thr[3] += 0.75 / 8
    assert tdc.inl_peak(r, staircase(r, thr)) > 0.5


def test_inl_fails_on_a_falling_code():
    with pytest.raises(BenchError):
        tdc.inl_peak([0.1, 0.2, 0.3, 0.4, 0.5], [3, 4, 6, 5, 7], step=0.1)


# ---------------------------------------------------------------- crossing gain and time-out

TC = 0.5e-9                       # 2000 MHz
P_S = 40e-12


def crossing_times(r, g, tc=TC, p=P_S, d=0.3e-9):
    """t_cmp = G max(r Tc + p, 0) + d: the crossing delay, flat where the residue pulse vanishes."""
    return g * np.maximum(np.asarray(r) * tc + p, 0.0) + d


@pytest.mark.parametrize("g", [6.5, 8.93, 10.0])
def test_crossing_gain_known_answer(g):
    r = walk(8, 1 / 8, 0.95)
    assert tdc.crossing_gain(r, crossing_times(r, g), np.zeros(8), 2000) == pytest.approx(g, rel=1e-9)


def test_crossing_gain_leaves_out_the_floor_and_ovf():
    r = np.mod(0.5 - np.arange(16) / 16, 1.0) - 0.25      # residues -0.25..0.69: 3 on the floor
    t = crossing_times(r, 9.0)
    assert np.sum(r * TC + P_S <= 0) == 3
    # all points in one line would read well under the gain
    assert np.polyfit(r * TC, t, 1)[0] < 8.5
    ovf = np.zeros(16)
    ovf[np.argmax(r)] = 1
    t[np.argmax(r)] = np.nan                               # a cycle that read ovf: no crossing
    assert tdc.crossing_gain(r, t, ovf, 2000) == pytest.approx(9.0, abs=0.05)


def test_crossing_gain_leaves_out_a_floor_below_the_line():
    # the trim-16 walk of failure note "tdc: the bench took about an hour a corner against a CI budget of 36 cycles": at the two lowest residues cmp fired at ~1.26 ns, far
    # below the line of the rest (8.99); kept, the upper one read 10.8 and trim 6, not 12
    r = np.array([0.384, 0.261, 0.137, 0.01, -0.116, 0.761, 0.636, 0.51])
    t = np.array([4.019, 3.464, 2.884, 1.273, 1.255, 5.701, 5.129, 4.596]) * 1e-9
    g = tdc.crossing_gain(r, t, np.zeros(8), 2000)
    assert g == pytest.approx(np.polyfit(r[r > 0.1] * TC, t[r > 0.1], 1)[0], rel=1e-9)
    assert g == pytest.approx(8.99, abs=0.01)
    assert tdc.predict_trim(g) == 12


def test_crossing_gain_point_on_the_knee_costs_under_a_percent():
    # a floor point right at the knee (its slope to the next over 0.7 of the gain) is kept
    r = np.mod(0.5 - np.arange(16) / 16, 1.0) - 0.15
    t = crossing_times(r, 9.0)
    assert tdc.crossing_gain(r, t, np.zeros(16), 2000) == pytest.approx(9.0, rel=0.01)


def test_crossing_gain_with_scattered_crossings():
    rng = np.random.default_rng(5)
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC) - 0.1
    t = crossing_times(r, 8.0) + rng.normal(0, 20e-12, r.size)
    assert tdc.crossing_gain(r, t, np.zeros(r.size), 2000) == pytest.approx(8.0, abs=0.15)


def test_crossing_gain_is_in_the_runs_own_period():
    # crossings made at Tc = 0.5 ns and read as a 1600 MHz run (Tc = 0.625 ns): 8 x 0.5/0.625
    r = walk(8, 1 / 8)
    t = crossing_times(r, 8.0)
    assert tdc.crossing_gain(r, t, np.zeros(8), 2000) == pytest.approx(8.0)
    assert tdc.crossing_gain(r, t, np.zeros(8), 1600) == pytest.approx(6.4)


@pytest.mark.parametrize("r, t, ovf", [
    ([0.1, 0.3, 0.5, 0.7], [1e-9, np.nan, 2e-9, 2.5e-9], [0, 0, 0, 0]),    # no crossing, no ovf
    ([0.1, 0.3, np.nan, 0.7], [1e-9, 1.5e-9, 2e-9, 2.5e-9], [0, 0, 0, 0]),
    ([0.1, 0.3, 0.5], [1e-9, 1.5e-9, 2e-9], [0, 0, 0]),                    # too few points
    ([0.1, 0.2, 0.3, 0.4, 0.5], [1e-9] * 5, [0, 0, 1, 1, 1]),               # too few without ovf
    ([0.1, 0.15, 0.2, 0.25], [1e-9, 1.1e-9, 1.2e-9, 1.3e-9], [0, 0, 0, 0]),  # a quarter period
    ([0.1, 0.3, 0.5, 0.7], [1e-9, 1.5e-9, 2e-9], [0, 0, 0, 0]),            # lengths differ
])
def test_crossing_gain_fails_on_garbled_input(r, t, ovf):
    with pytest.raises(BenchError):
        tdc.crossing_gain(r, t, ovf, 2000)


def test_top_crossing_moves_the_latest_to_the_top_of_the_range():
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC) + 0.05
    t = crossing_times(r, 8.0)
    top = tdc.top_crossing_s(r, t, 8.0, 2000)
    assert top == pytest.approx(crossing_times(r.min() + 1, 8.0), rel=1e-12)
    assert top > t.max()
    # the order of the cycles does not matter
    assert tdc.top_crossing_s(r[::-1], t[::-1], 8.0, 2000) == pytest.approx(top)


def test_top_crossing_fails_on_a_missing_crossing_or_no_gain():
    r, t = [0.1, 0.5, 0.9], [1e-9, np.nan, 3e-9]
    with pytest.raises(BenchError):
        tdc.top_crossing_s(r, t, 8.0, 2000)
    with pytest.raises(BenchError):
        tdc.top_crossing_s([0.1, 0.5], [1e-9, 2e-9], np.nan, 2000)
    with pytest.raises(BenchError):
        tdc.top_crossing_s([0.1, 0.5], [1e-9, 2e-9], -8.0, 2000)


@pytest.mark.parametrize("t_ns", [[3.0, 5.0], [5.0, 3.0]])
def test_timeout_margin_known_answer_at_2000_either_order(t_ns):
    # FCW 40: time-out at 16 counts; latest crossing 10 Tc; CKT 2 counts later: 4 counts left
    assert tdc.timeout_margin(np.array(t_ns) * 1e-9, 2000) == pytest.approx(4.0)


@pytest.mark.parametrize("t_ns", [[2.5, 6.25], [6.25, 2.5]])
def test_timeout_margin_known_answer_at_1600_either_order(t_ns):
    # FCW 32: time-out at 12 counts; latest crossing 10 Tc of 0.625 ns: 0 counts left
    assert tdc.timeout_margin(np.array(t_ns) * 1e-9, 1600) == pytest.approx(0.0, abs=1e-9)


def test_timeout_margin_late_crossing_is_negative():
    assert tdc.timeout_margin([7.5e-9], 2000) == pytest.approx(-1.0)


@pytest.mark.parametrize("t", [[1e-9, np.nan], []])
def test_timeout_margin_fails_on_a_missing_crossing(t):
    with pytest.raises(BenchError):
        tdc.timeout_margin(t, 2000)


@pytest.mark.parametrize("order", [1, -1])
def test_timeout_margin_at_top_known_answer_at_1600(order):
    # cancelled pedestal: t_cmp = G r Tc + d; residues 0.02..0.895 Tc, top bound 1.02 Tc
    tc = 1e-6 / 1600
    r = walk(8, 1 / 8, 0.895)
    t = 9.0 * r * tc + 0.4e-9
    top = 9.0 * (r.min() + 1) * tc + 0.4e-9
    want = 12 - top / tc - 2
    m = tdc.timeout_margin_at_top(r[::order], t[::order], np.zeros(8)[::order], 9.0, 1600)
    assert m == pytest.approx(want, abs=1e-9)
    assert m == pytest.approx(10 - 9.0 * 1.02 - 0.64, abs=1e-9)


def test_timeout_margin_at_top_leaves_out_ovf_and_reads_the_same_bound():
    tc = 1e-6 / 1600
    r = walk(8, 1 / 8, 0.895)
    t = 10.0 * r * tc + 0.5e-9
    ovf = (r > 0.8).astype(int)
    t_ovf = np.where(ovf == 1, np.nan, t)                # no crossing in the ovf cycle
    m_all = tdc.timeout_margin_at_top(r, t, np.zeros(8), 10.0, 1600)
    m_ovf = tdc.timeout_margin_at_top(r, t_ovf, ovf, 10.0, 1600)
    assert m_ovf == pytest.approx(m_all, abs=1e-9)
    assert m_ovf < 0                                      # G = 10 at trim 16 reaches the time-out


@pytest.mark.parametrize("r, t, ovf, g", [
    ([0.1, 0.5, 0.9], [1e-9, np.nan, 3e-9], [0, 0, 0], 8.0),     # no crossing, no ovf
    ([0.1, 0.5, 0.9], [1e-9, 2e-9, 3e-9], [1, 1, 1], 8.0),       # every cycle ovf
    ([0.1, 0.5, 0.9], [1e-9, 2e-9, 3e-9], [0, 0], 8.0),          # lengths differ
    ([0.1, 0.5, 0.9], [1e-9, 2e-9, 3e-9], [0, 0, 0], np.nan),    # no gain
])
def test_timeout_margin_at_top_fails_on_garbled_input(r, t, ovf, g):
    with pytest.raises(BenchError):
        tdc.timeout_margin_at_top(r, t, ovf, g, 1600)


def test_seam_gap_of_the_walks():
    # the 23-point walk over two seams leaves the seam within Tc/23 on both sides (R4: 0.05 Tc)
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC, tdc.R_FIRST_TC)
    assert tdc.seam_gap_tc(r) == pytest.approx(1 / 23, abs=1e-9)
    assert tdc.seam_gap_tc(r) <= tdc.SEAM_GAP_TC
    assert tdc.seam_gap_tc(walk(8, 1 / 8, 0.95)) == pytest.approx(1 / 8)
    # a walk that misses the top of the range by 0.1 Tc reads 0.1 plus its spacing
    assert tdc.seam_gap_tc(np.linspace(0.0, 0.9, 10)) == pytest.approx(0.1)


@pytest.mark.parametrize("r", [[0.5], [0.1, np.nan, 0.5], [-0.1, 0.5, 1.05]])
def test_seam_gap_fails_on_garbled_walks(r):
    with pytest.raises(BenchError):
        tdc.seam_gap_tc(r)


# ---------------------------------------------------------------- trim prediction and rule

@pytest.mark.parametrize("g16, n", [(10.0, 8), (9.6, 9), (12.0, 3), (8.93, 12), (8.0, 16),
                                     (8.125, 16), (13.5, 0), (14.0, 0), (20.0, 0), (5.0, 16)])
def test_predict_trim_known_steps(g16, n):
    assert tdc.predict_trim(g16) == n


def test_predict_trim_is_the_first_passing_step_from_the_top():
    for g16 in np.linspace(8.2, 13.5, 200):
        n = tdc.predict_trim(g16)
        assert tdc.predicted_gain(g16, n) <= LIMIT
        assert n == 16 or tdc.predicted_gain(g16, n + 1) > LIMIT


def test_predicted_gain_is_proportional_to_the_units_of_i_a():
    assert tdc.predicted_gain(10.0, 16) == pytest.approx(10.0)
    assert tdc.predicted_gain(10.0, 8) == pytest.approx(8.0)
    assert tdc.predicted_gain(10.0, 0) == pytest.approx(6.0)


@pytest.mark.parametrize("g16", [np.nan, 0.0, -10.0])
def test_predict_trim_fails_on_no_gain(g16):
    with pytest.raises(BenchError):
        tdc.predict_trim(g16)


@pytest.mark.parametrize("g_est, g_cross, n, ok", [
    (8.0, 8.0, 8, 1),          # passes, the step above (8.25) fails: the logic stops here
    (8.2, 8.0, 8, 0),          # G_est over the limit: the logic steps further down
    (8.0, 7.8, 8, 0),          # the step above (8.04) would pass too: the logic stops there
    (7.5, 7.5, 16, 1),         # top step: nothing above
    (8.125, 8.0, 8, 1),        # on the limit passes
])
def test_trim_rule_ok(g_est, g_cross, n, ok):
    assert tdc.trim_rule_ok(g_est, g_cross, n) == ok


def test_trim_rule_fails_on_nan():
    with pytest.raises(BenchError):
        tdc.trim_rule_ok(np.nan, 8.0, 8)


# ---------------------------------------------------------------- the walk

def test_sweep_walk_spans_two_periods_and_crosses_two_seams():
    assert tdc.N_SWEEP * tdc.STEP_SWEEP_TC == pytest.approx(2.0)
    r = walk(tdc.N_SWEEP, tdc.STEP_SWEEP_TC, tdc.R_FIRST_TC)
    assert tdc.seams_crossed(r) == 2
    assert tdc.seams_crossed(walk(8, 1 / 8, 0.95)) == 0
    with pytest.raises(BenchError):
        tdc.seams_crossed([0.5])
    with pytest.raises(BenchError):
        tdc.seams_crossed([0.5, np.nan, 0.3])


def test_runs_stay_within_the_ci_budget_of_36_reference_cycles():
    for f_mhz in (1600, 2000):
        s = (tdc.ref_timing_s(tdc.N_SHORT, tdc.STEP_SHORT_TC, f_mhz)[2]
             + tdc.ref_timing_s(tdc.N_SWEEP, tdc.STEP_SWEEP_TC, f_mhz)[2])
        assert s / 10e-9 <= 36


def test_first_ref_edge_puts_the_first_measured_residue_mid_period():
    for f_mhz in (1600, 2000):
        tc = 1e-6 / f_mhz
        for n, step in ((tdc.N_SHORT, tdc.STEP_SHORT_TC), (tdc.N_SWEEP, tdc.STEP_SWEEP_TC)):
            t0, tref, stop = tdc.ref_timing_s(n, step, f_mhz)
            t_ref = t0 + tdc.N_WARM * tref
            edge = 0.1e-9 + np.ceil((t_ref - 0.1e-9) / tc) * tc
            assert (edge - t_ref) / tc == pytest.approx(tdc.R_FIRST_TC, abs=1e-6)
            assert tref == pytest.approx(10e-9 + step * tc)
            assert stop > t0 + (tdc.N_WARM + n) * tref


# ---------------------------------------------------------------- the decoder

def gray(b):
    return b ^ (b >> 1)


def test_gray_to_bin_inverts_every_word():
    assert [tdc.gray_to_bin(gray(b)) for b in range(64)] == list(range(64))


def pins(f_mhz=2000, codes=(12, 11, 10, 9), ovfs=(0, 0, 0, 1), step_tc=1 / 8, r_first=0.6,
         pre_late=False, count_step=None, dt=5e-12):
    """Hand-made counter pins for a walk: CKC from 0.1 ns, REF edges walking step_tc later a
    cycle, CKR 50 ps after the first CKC edge after REF, cmp t_cmp after that edge, pre falling
    at CKR + (F - 3) counts, output words loaded 1 ns after each CKR (Gray, with levels)."""
    tc, vdd = 1e-6 / f_mhz, 1.2
    n = len(codes) + tdc.N_WARM + 1
    t0 = 0.1e-9 + 4 * tc - r_first * tc
    ref = t0 + np.arange(n) * (10e-9 + step_tc * tc)
    edge = 0.1e-9 + np.ceil((ref - 0.1e-9) / tc) * tc
    ckr = edge + 50e-12
    t_cmp = 0.3e-9 + np.arange(n) * 0.1e-9
    f_half = 2 * f_mhz // 100 // 2
    pre_fall = ckr + (f_half - 3) * tc + (1.0e-9 if pre_late else 0.0)
    t = np.arange(0, ref[-1] + 2e-9, dt)

    def level(rises, falls):
        v = np.zeros_like(t)
        for a, b in zip(rises, falls):
            v[(t >= a) & (t < b)] = vdd
        return v

    def pulses(rises, width):
        return level(rises, np.asarray(rises) + width)

    wave = {"time": t,
            "v(ckc)": pulses(0.1e-9 + np.arange(int(t[-1] / tc)) * tc - dt / 2, tc / 2),
            "v(ref)": pulses(ref - dt / 2, 5e-9),
            "v(ckr)": pulses(ckr - dt / 2, 5e-9),
            "v(cmp)": level(edge + t_cmp - dt / 2, edge + t_cmp + 1e-9),
            "v(pre)": level(edge + t_cmp + 1e-9, pre_fall + dt / 2)}
    step = f_half if count_step is None else count_step
    cnt_r = [(5 + step * k) % 64 for k in range(n)]
    words = {f"v(r{i})": [] for i in range(6)}
    words.update({f"v(t{i})": [] for i in range(6)})
    words["v(ovf)"] = []
    all_codes = [0] * tdc.N_WARM + list(codes) + [0]
    all_ovf = [0] * tdc.N_WARM + list(ovfs) + [0]
    for k in range(n):
        gr, gt = gray(cnt_r[k]), gray((cnt_r[k] + all_codes[k]) % 64)
        for i in range(6):
            words[f"v(r{i})"].append((gr >> i) & 1)
            words[f"v(t{i})"].append((gt >> i) & 1)
        words["v(ovf)"].append(all_ovf[k])
    loads = ckr + 1e-9
    for name, bits in words.items():
        v = np.zeros_like(t)
        for k in range(n):
            v[t >= loads[k]] = bits[k] * vdd
        wave[name] = v
    r = (edge - ref) / tc
    return wave, r, t_cmp, cnt_r


def test_decode_cycles_known_answer():
    codes, ovfs = (12, 11, 10, 9), (0, 0, 0, 1)
    wave, r, t_cmp, cnt_r = pins(codes=codes, ovfs=ovfs)
    rows = tdc.decode_cycles(wave, len(codes), 2000, 1.2)
    k = slice(tdc.N_WARM, tdc.N_WARM + len(codes))
    assert rows[:, 0] == pytest.approx(r[k], abs=0.02)       # residues fall by 1/8 a cycle
    assert np.diff(rows[:, 0]) == pytest.approx(-1 / 8, abs=0.03)
    assert rows[:, 1].tolist() == list(codes)
    assert rows[:, 2].tolist() == list(ovfs)
    assert rows[:, 3] == pytest.approx(t_cmp[k], abs=10e-12)
    assert rows[:, 4].tolist() == cnt_r[k]


def test_decode_cycles_fails_on_a_late_release():
    wave, *_ = pins(pre_late=True)
    with pytest.raises(BenchError, match="pre not released"):
        tdc.decode_cycles(wave, 4, 2000, 1.2)


@pytest.mark.parametrize("step", [13, 18, 22])
def test_decode_cycles_fails_on_a_count_step_off_by_more_than_one(step):
    wave, *_ = pins(count_step=step)
    with pytest.raises(BenchError, match="cnt_r steps"):
        tdc.decode_cycles(wave, 4, 2000, 1.2)


@pytest.mark.parametrize("step", [19, 21])
def test_decode_cycles_takes_a_count_step_off_by_one(step):
    wave, *_ = pins(count_step=step)
    assert len(tdc.decode_cycles(wave, 4, 2000, 1.2)) == 4


def test_decode_cycles_fails_on_a_bit_between_levels():
    wave, *_ = pins()
    wave["v(t3)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(BenchError, match="between levels"):
        tdc.decode_cycles(wave, 4, 2000, 1.2)


def test_decode_cycles_fails_on_too_few_cycles():
    wave, *_ = pins()
    with pytest.raises(BenchError, match="CKR edges"):
        tdc.decode_cycles(wave, 8, 2000, 1.2)
