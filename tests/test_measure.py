"""Tests of benches/measure.py on synthetic waveforms and edges whose answers are known.

Each signal is sampled on a seeded random non-uniform grid, as ngspice's adaptive steps give.
Tolerances are tight enough to catch a factor of 2, a swapped edge (rise/fall, I/Q) or a sign;
wherever a worst is picked, unequal values are given in both orders.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402
from measure import MeasureError  # noqa: E402

F_REF = 100e6          # the specification's reference
F_C = 2.0e9            # I at FCW 40
T_C = 1 / F_C


def grid(t_stop, dt_min=1e-12, dt_max=6e-12, seed=1, t_start=0.0):
    """Seeded non-uniform time grid from t_start to t_stop, steps in [dt_min, dt_max]."""
    rng = np.random.default_rng(seed)
    n = int((t_stop - t_start) / dt_min) + 10
    t = t_start + np.concatenate(([0.0], np.cumsum(rng.uniform(dt_min, dt_max, n))))
    t = t[t < t_stop]
    return np.append(t, t_stop)


from synth import clock_pwl  # noqa: E402


# ---------------------------------------------------------------- edges

def test_edges_sine_rise_fall_both_at_known_times():
    f, phi0 = 1.0e9, 0.3
    t = grid(10e-9)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * f * t + phi0)
    rise = m.edges(t, v, 0.6, "rise")
    fall = m.edges(t, v, 0.6, "fall")
    k = np.arange(1, 11)
    want_rise = (k - phi0 / (2 * np.pi)) / f
    want_fall = (k - 0.5 - phi0 / (2 * np.pi)) / f
    assert rise.size == 10 and fall.size == 10
    assert np.max(np.abs(rise - want_rise)) < 0.05e-12
    assert np.max(np.abs(fall - want_fall)) < 0.05e-12
    assert np.all(fall < rise)                   # the sine starts above the level: fall first
    both = m.edges(t, v, 0.6, "both")
    assert both.size == 20 and np.allclose(both, np.sort(np.concatenate([rise, fall])))


def test_edges_interpolate_between_coarse_samples():
    # a 100 ps ramp from 0 to 1 V sampled every 30 ps crosses 0.25 V exactly 25 ps after it starts
    t = np.array([0.0, 30e-12, 60e-12, 90e-12, 120e-12]) + 1e-9
    v = np.clip((t - 1e-9) / 100e-12, 0, 1)
    e = m.edges(t, v, 0.25, "rise")
    assert e.size == 1 and abs(e[0] - (1e-9 + 25e-12)) < 1e-18
    with pytest.raises(MeasureError, match="0 fall crossings"):
        m.edges(t, v, 0.25, "fall")


def test_edges_hysteresis_gives_one_edge_through_a_glitch():
    # rises through 0.6 V at 1.00 ns, dips back to 0.58 V at 1.02 ns, then goes on up
    tp = [0, 0.98e-9, 1.00e-9, 1.01e-9, 1.02e-9, 1.03e-9, 1.05e-9, 1.10e-9, 3e-9]
    vp = [0, 0.40, 0.60, 0.62, 0.58, 0.60, 0.80, 1.2, 1.2]
    t = grid(3e-9, 0.5e-12, 2e-12)
    v = np.interp(t, tp, vp)
    plain = m.edges(t, v, 0.6, "rise")
    assert plain.size == 2                       # the glitch reads as a second rise
    assert m.edges(t, v, 0.6, "fall").size == 1
    h = m.edges(t, v, 0.6, "rise", hysteresis_v=0.1)
    assert h.size == 1
    assert abs(h[0] - 1.03e-9) < 0.1e-12         # the last crossing before it clears 0.65 V
    assert m.edges(t, v, 0.6, "fall", hysteresis_v=0.1, min_count=0).size == 0
    assert np.array_equal(m.edges(t, v, 0.6, "both", hysteresis_v=0.1), h)
    assert m.edges(t, 1.2 - v, 0.6, "fall", hysteresis_v=0.1)[0] == pytest.approx(h[0], abs=1e-18)


def test_edges_raise_when_required_count_is_missing():
    t = grid(2e-9)
    v = np.full(t.size, 0.3)
    with pytest.raises(MeasureError, match="0 rise crossings of 0.6 V"):
        m.edges(t, v, 0.6, "rise", name="v(ckc)")
    assert m.edges(t, v, 0.6, "rise", min_count=0).size == 0
    sine = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError, match="at least 5 needed"):
        m.edges(t, sine, 0.6, "rise", min_count=5)
    with pytest.raises(MeasureError, match="direction"):
        m.edges(t, sine, 0.6, "up")
    with pytest.raises(MeasureError, match="3 edges found, at least 4"):
        m.require_edges([1e-9, 2e-9, 3e-9], 4, "v(ip)")


def test_diff_edges_sign_of_the_pair():
    t = grid(5e-9)
    s = np.sin(2 * np.pi * F_C * t)
    vp, vn = 2.2 + 0.3 * s, 2.2 - 0.3 * s
    rise = m.diff_edges(t, vp, vn, "rise")
    fall = m.diff_edges(t, vp, vn, "fall")
    assert np.max(np.abs(rise - np.arange(1, 10) * T_C)) < 0.05e-12
    assert np.max(np.abs(fall - (np.arange(0, 10) + 0.5) * T_C)) < 0.05e-12
    # p and n swapped: the rises are the other's falls
    assert np.allclose(m.diff_edges(t, vn, vp, "rise"), fall, atol=1e-16)


# ---------------------------------------------------------------- period and TIE

def test_period_and_frequency_over_a_count_window():
    e = np.concatenate([np.arange(20) * 0.50e-9, 19 * 0.50e-9 + np.arange(1, 21) * 0.52e-9])
    assert m.period_s(e, cycles=10) == pytest.approx(0.52e-9, rel=1e-9)
    assert m.frequency_hz(e, cycles=20) == pytest.approx(1 / 0.52e-9, rel=1e-9)
    assert m.period_s(e) == pytest.approx((e[-1] - e[0]) / 39, rel=1e-12)
    with pytest.raises(MeasureError, match="at least 41 needed"):
        m.period_s(e, cycles=40)


def test_tie_pp_of_sinusoidal_tie_with_a_frequency_offset():
    # TIE even about the record's middle, so the least-squares line is the true one: pp = 2a
    n = np.arange(4001)
    a = 10e-12
    e = n * 0.5001e-9 + a * np.cos(2 * np.pi * (n - 2000) / 100)  # period off nominal, removed
    assert m.tie_pp_ps(e) == pytest.approx(20.0, abs=0.01)
    assert m.tie_pp_ps(n * 0.5e-9 + 2 * a * np.cos(2 * np.pi * (n - 2000) / 100)) == \
        pytest.approx(40.0, abs=0.01)


def test_tie_of_a_steady_clock_is_zero_and_a_square_tie_reads_its_step():
    n = np.arange(1025)
    assert m.tie_pp_ps(3e-9 + n * 0.5123e-9) < 1e-6
    step = np.where((n // 25) % 2 == 0, 0.0, 30e-12)    # TIE toggles 0 / 30 ps, 41 blocks
    assert m.tie_pp_ps(n * 0.5e-9 + step) == pytest.approx(30.0, abs=0.01)


def test_tie_raises_on_a_missing_or_unordered_edge():
    e = np.arange(100) * 0.5e-9
    with pytest.raises(MeasureError, match="missing or extra edge"):
        m.tie_pp_ps(np.delete(e, 40))
    with pytest.raises(MeasureError, match="not strictly increasing"):
        m.tie_pp_ps(e[::-1])
    with pytest.raises(MeasureError, match="at least 3"):
        m.tie_pp_ps(e[:2])


# ---------------------------------------------------------------- phase against the reference

def test_phase_sign_out_lagging_reads_positive():
    ref = np.arange(1, 40) * 10e-9
    out = np.arange(0, 800) * T_C + 100e-12
    ph = m.phase_to_nearest_ps(ref, out)
    assert ph.size == 39 and np.allclose(ph, 100.0, atol=1e-6)
    ph = m.phase_to_nearest_ps(ref, out - 200e-12)
    assert np.allclose(ph, -100.0, atol=1e-6)


def test_phase_is_reported_only_for_reference_edges_within_the_output():
    # the output starts at 35 ns: the first three reference edges have no phase
    ref = np.arange(1, 21) * 10e-9
    out = 35e-9 + np.arange(0, 400) * T_C + 60e-12
    ph = m.phase_to_nearest_ps(ref, out)
    within = m.ref_edges_within_s(ref, out)
    assert ph.size == within.size == 17
    assert within[0] == ref[3] and within[-1] == ref[-1]
    assert np.allclose(ph, 60.0, atol=1e-6)


def test_phase_unwraps_across_an_output_period():
    # I's phase drifts from 0.1 to 0.9 of its period over 40 reference cycles: the nearest edge
    # changes at 0.5, where the raw distance jumps by -500 ps; unwrapped it is a steady ramp
    ref = np.arange(1, 41) * 10e-9
    drift = lambda tt: (0.1 + 0.8 * (tt - ref[0]) / (ref[-1] - ref[0])) * T_C  # noqa: E731
    n = np.arange(0, 840)
    out = n * T_C + drift(n * T_C)
    ph = m.phase_to_nearest_ps(ref, out)
    assert np.all(np.diff(ph) > 0)
    assert np.ptp(ph) == pytest.approx(400.0, abs=2.0)
    assert ph[0] == pytest.approx(50.0, abs=1.0)
    assert m.lock_err_pp_ps(ref, out, cycles=40) == pytest.approx(400.0, abs=2.0)


def test_lock_err_takes_only_the_last_cycles():
    ref = np.arange(1, 101) * 10e-9
    out = np.arange(0, 2100) * T_C
    err = np.zeros(ref.size)
    err[-32:] = np.where(np.arange(32) % 2 == 0, 20e-12, -15e-12)   # locked dither: 35 ps pp
    err[-33] = 150e-12                                              # settling, before the window
    shifted = out.copy()
    for r, d in zip(ref, err):
        k = int(round(r / T_C))
        shifted[k] = out[k] + d
    assert m.lock_err_pp_ps(ref, shifted, cycles=32) == pytest.approx(35.0, abs=1e-6)
    assert m.lock_err_pp_ps(ref, shifted, cycles=33) == pytest.approx(165.0, abs=1e-6)
    with pytest.raises(MeasureError, match="200 needed"):
        m.lock_err_pp_ps(ref, shifted, cycles=200)


def test_ref_distance_to_nearest_ckc_edge_either_side():
    ckc = np.arange(0, 2100) * T_C
    ref = np.arange(1, 101) * 10e-9 + 120e-12
    assert m.ref_distance_to_edges_ps(ref, ckc) == pytest.approx(120.0, abs=1e-6)
    assert m.ref_distance_to_edges_lsb(ref, ckc) == pytest.approx(120 / 62.5, rel=1e-9)
    for near in (-30e-12, 30e-12):                  # before and after a CKC edge
        r = ref.copy()
        r[50] = 51 * 10e-9 + near
        assert m.ref_distance_to_edges_ps(r, ckc) == pytest.approx(30.0, abs=1e-6)
        assert m.ref_distance_to_edges_ps(r, ckc, cycles=40) == pytest.approx(120.0, abs=1e-6)


# ---------------------------------------------------------------- spur

def pm_sine(t, spur_dbc, fm=F_REF, amp=0.4):
    beta = 2 * 10 ** (spur_dbc / 20)                 # each sideband is beta/2 of the carrier
    return amp * np.sin(2 * np.pi * F_C * t + beta * np.sin(2 * np.pi * fm * t))


@pytest.mark.parametrize("level", [-40.0, -30.0, -55.0])
def test_spur_of_a_pm_sine(level):
    t = grid(330e-9, 2e-12, 8e-12, seed=3)
    v = pm_sine(t, level)
    got = m.spur_dbc(t, v, F_C, F_REF, t_start_s=0.0, t_stop_s=320e-9)
    assert got == pytest.approx(level, abs=0.3)
    e = m.edges(t, v, 0.0, "rise")[:641]                  # 640 cycles: 32 reference periods
    assert m.spur_from_tie_dbc(e, F_REF) == pytest.approx(level, abs=0.3)


def test_spur_of_a_pm_square_clock_with_finite_edges():
    # the I output after a CML stage is nearer a square wave: its harmonics must not fold onto
    # the spur; edge times modulated with TIE amplitude a: spur = 20 log10(pi fc a) = -40 dBc
    a = 0.01 / (np.pi * F_C)
    n = np.arange(0, 1400)
    tn = 1e-9 + n * T_C / 2 + a * np.sin(2 * np.pi * F_REF * n * T_C / 2)
    t = grid(350e-9, 2e-12, 8e-12, seed=4)
    v = clock_pwl(t, tn[0::2], tn[1::2], tr=30e-12)
    got = m.spur_dbc(t, v, F_C, F_REF, t_start_s=2e-9, t_stop_s=322e-9)
    assert got == pytest.approx(-40.0, abs=0.5)
    rises = m.edges(t, v, 0.6, "rise")
    sel = rises[(rises > 1.5e-9)][:641]
    assert m.spur_from_tie_dbc(sel, F_REF) == pytest.approx(-40.0, abs=0.5)


@pytest.mark.parametrize("harmonics", [5, 10])
def test_spur_rate_holds_for_a_square_clock(harmonics):
    # resampled at 4 x harmonics x carrier: at 5 (the default) the clock's harmonics that fold
    # back onto the spur bins are far below it; at 1 (4 x carrier) they read -43 dBc for -40
    a = 0.01 / (np.pi * F_C)
    n = np.arange(0, 1400)
    tn = 1e-9 + n * T_C / 2 + a * np.sin(2 * np.pi * F_REF * n * T_C / 2)
    t = grid(350e-9, 2e-12, 8e-12, seed=4)
    v = clock_pwl(t, tn[0::2], tn[1::2], tr=30e-12)
    got = m.spur_dbc(t, v, F_C, F_REF, 2e-9, 322e-9, harmonics=harmonics)
    assert got == pytest.approx(-40.0, abs=0.1)


def test_spur_from_tie_over_a_window_of_reference_edges():
    # I's edges sit 37 ps after the reference edges; the window's edges are whole cycles
    t = grid(400e-9, 2e-12, 8e-12, seed=12)
    v = np.sin(2 * np.pi * F_C * (t - 37e-12) + 0.02 * np.sin(2 * np.pi * F_REF * t))
    e = m.edges(t, v, 0.0, "rise")
    t0, t1 = m.cycles_window_s(np.arange(0, 40) * 10e-9, 32)
    assert m.spur_from_tie_dbc(e, F_REF, t0, t1) == pytest.approx(-40.0, abs=0.3)
    assert m.spur_dbc(t, v, F_C, F_REF, t0, t1) == pytest.approx(-40.0, abs=0.3)
    with pytest.raises(MeasureError, match="no edge at or after"):
        m.spur_from_tie_dbc(e, F_REF, t0, 500e-9)


def test_spur_am_is_seen_by_the_waveform_and_not_by_edges():
    t = grid(330e-9, 2e-12, 8e-12, seed=5)
    mam = 2 * 10 ** (-40 / 20)
    v = 0.4 * (1 + mam * np.sin(2 * np.pi * F_REF * t)) * np.sin(2 * np.pi * F_C * t)
    assert m.spur_dbc(t, v, F_C, F_REF, 0.0, 320e-9) == pytest.approx(-40.0, abs=0.3)
    e = m.edges(t, v, 0.0, "rise")[:641]
    assert m.spur_from_tie_dbc(e, F_REF) < -80


@pytest.mark.parametrize("lower, upper", [(-40.0, -46.0), (-46.0, -40.0)])
def test_spur_takes_the_larger_sideband_in_either_order(lower, upper):
    t = grid(320e-9, 2e-12, 8e-12, seed=6)
    v = (np.sin(2 * np.pi * F_C * t)
         + 10 ** (lower / 20) * np.sin(2 * np.pi * (F_C - F_REF) * t + 0.7)
         + 10 ** (upper / 20) * np.sin(2 * np.pi * (F_C + F_REF) * t + 1.9))
    assert m.spur_dbc(t, v, F_C, F_REF) == pytest.approx(-40.0, abs=0.2)


def test_spur_raises_without_whole_reference_periods():
    t = grid(330e-9, 2e-12, 8e-12, seed=7)
    v = pm_sine(t, -40)
    with pytest.raises(MeasureError, match="32.5000 periods"):
        m.spur_dbc(t, v, F_C, F_REF, t_start_s=0, t_stop_s=325e-9)
    with pytest.raises(MeasureError, match="at least 8 needed"):
        m.spur_dbc(t, v, F_C, F_REF, t_start_s=0, t_stop_s=50e-9)
    with pytest.raises(MeasureError, match="not inside"):
        m.spur_dbc(t, v, F_C, F_REF, t_start_s=10e-9, t_stop_s=340e-9)
    e = m.edges(t, v, 0.0, "rise")
    with pytest.raises(MeasureError, match="not a whole number"):
        m.spur_from_tie_dbc(e[:651], F_REF)
    assert m.cycles_window_s(np.arange(40) * 10e-9, 32) == (70e-9, 390e-9)


# ---------------------------------------------------------------- duty and I/Q

def clock_edges(n, period, duty, delay=0.0):
    r = 1e-9 + delay + np.arange(n) * period
    return r, r + duty * period


def test_duty_of_a_47_pct_clock_and_swapped_edges():
    r, f = clock_edges(40, T_C, 0.47)
    t = grid(22e-9, 1e-12, 4e-12, seed=8)
    v = clock_pwl(t, r, f)
    rise, fall = m.edges(t, v, 0.6, "rise"), m.edges(t, v, 0.6, "fall")
    d = m.duty_pct(rise, fall)
    assert d.size == 39 and np.allclose(d, 47.0, atol=0.02)
    assert m.duty_err_pct(d) == pytest.approx(3.0, abs=0.02)
    assert np.allclose(m.duty_pct(fall, rise), 53.0, atol=0.02)    # a swapped edge reads 53


def test_duty_raises_when_edges_do_not_alternate():
    r, f = clock_edges(10, T_C, 0.5)
    with pytest.raises(MeasureError, match="cycle 3 holds 0 falling"):
        m.duty_pct(r, np.delete(f, 3))
    with pytest.raises(MeasureError, match="holds 2 falling"):
        m.duty_pct(r, np.sort(np.append(f, f[4] + 10e-12)))


def test_iq_spacing_q_3_deg_late_and_early_and_swapped():
    late = 93.0 / 360 * T_C
    i_r, i_f = clock_edges(40, T_C, 0.5)
    q_r, q_f = clock_edges(40, T_C, 0.5, delay=late)
    t = grid(22e-9, 1e-12, 4e-12, seed=9)
    vi = clock_pwl(t, i_r, i_f)
    vq = clock_pwl(t, q_r, q_f)
    ir, qr = m.edges(t, vi, 0.6, "rise"), m.edges(t, vq, 0.6, "rise")
    s = m.iq_spacing_deg(ir, qr)
    assert np.allclose(s, 93.0, atol=0.02)
    assert np.allclose(m.iq_spacing_deg(ir, qr, period_s=T_C), 93.0, atol=0.02)
    assert m.iq_err_deg(s) == pytest.approx(3.0, abs=0.02)
    assert np.allclose(m.iq_spacing_deg(qr, ir), 267.0, atol=0.02)   # I and Q swapped
    assert m.iq_err_deg(m.iq_spacing_deg(qr, ir)) == pytest.approx(177.0, abs=0.02)
    early = clock_edges(40, T_C, 0.5, delay=87.0 / 360 * T_C)[0]
    assert np.allclose(m.iq_spacing_deg(i_r, early), 87.0, atol=1e-9)


@pytest.mark.parametrize("vals, worst", [([47.0, 51.0], 3.0), ([53.5, 46.0], 4.0),
                                         ([49.0, 55.0, 50.0], 5.0)])
def test_duty_worst_in_both_orders(vals, worst):
    assert m.duty_err_pct(np.array(vals)) == pytest.approx(worst)
    assert m.duty_err_pct(np.array(vals[::-1])) == pytest.approx(worst)
    a, b = np.array(vals[:1]), np.array(vals[1:])
    assert m.duty_err_pct(a, b) == pytest.approx(worst)
    assert m.duty_err_pct(b, a) == pytest.approx(worst)


@pytest.mark.parametrize("vals, worst", [([92.0, 85.5], 4.5), ([95.0, 88.0], 5.0),
                                         ([90.5, 89.0], 1.0)])
def test_iq_worst_in_both_orders(vals, worst):
    assert m.iq_err_deg(np.array(vals)) == pytest.approx(worst)
    assert m.iq_err_deg(np.array(vals[::-1])) == pytest.approx(worst)
    assert m.iq_err_deg(vals[:1], vals[1:]) == pytest.approx(worst)
    assert m.iq_err_deg(vals[1:], vals[:1]) == pytest.approx(worst)


def test_iq_raises_on_a_missing_q_edge():
    i_r = clock_edges(10, T_C, 0.5)[0]
    q_r = clock_edges(10, T_C, 0.5, delay=T_C / 4)[0]
    with pytest.raises(MeasureError, match="I cycle 2 holds 0 Q edges"):
        m.iq_spacing_deg(i_r, np.delete(q_r, 2))
    with pytest.raises(MeasureError, match="no values"):
        m.iq_err_deg(np.array([]))


# ---------------------------------------------------------------- power

def test_average_power_over_whole_reference_cycles():
    # vdd: 10 mA steady plus 5 mA for the first 3 ns of each 10 ns cycle (1.5 mA mean);
    # vcc: 20 mA steady.  P = 1.2 x 11.5 + 2.5 x 20 = 63.8 mW.  Branch currents read negative.
    ref = np.arange(0, 11) * 10e-9
    corners = np.concatenate([ref[:-1] + d for d in (0.975e-9, 1.025e-9, 3.975e-9, 4.025e-9)])
    t = np.union1d(grid(100e-9, 5e-12, 40e-12, seed=10), corners)  # samples on the corners
    pulse = clock_pwl(t, ref[:-1] + 1e-9, ref[:-1] + 4e-9, 0.0, 5e-3, tr=50e-12)
    supplies = {"vdd": (1.2, -(10e-3 + pulse)), "vcc": (2.5, np.full(t.size, -20e-3))}
    assert m.average_power_mw(t, supplies, ref) == pytest.approx(63.8, abs=0.01)
    assert m.average_power_mw(t, supplies, ref, cycles=3) == pytest.approx(63.8, abs=0.01)
    # the supply's voltage as a waveform: a 1.2 V supply dipping to 1.1 V only when idle
    vwave = np.where(pulse > 2.5e-3, 1.2, 1.1)
    p = m.average_power_mw(t, {"vdd": (vwave, -(10e-3 + pulse))}, ref)
    want = (0.3 * 1.2 * 15 + 0.7 * 1.1 * 10)                   # mW
    assert p == pytest.approx(want, abs=0.05)
    # a partial cycle would bias the mean: the window is whole cycles only
    assert m.mean_over_window(t, pulse, 0, 5e-9) == pytest.approx(5e-3 * 3 / 5, rel=1e-9)
    assert m.mean_over_window(t, pulse, 0.5e-9, 3.5e-9) == pytest.approx(5e-3 * 2.5 / 3, rel=1e-9)


def test_power_raises_on_wrong_sign_or_no_supply():
    t = grid(20e-9, 5e-12, 40e-12, seed=11)
    ref = np.arange(0, 3) * 10e-9
    with pytest.raises(MeasureError, match="not a positive power"):
        m.average_power_mw(t, {"vdd": (1.2, np.full(t.size, 10e-3))}, ref)
    with pytest.raises(MeasureError, match="no supply"):
        m.average_power_mw(t, {}, ref)
    with pytest.raises(MeasureError, match="values against"):
        m.average_power_mw(t, {"vdd": (1.2, np.full(t.size - 1, -1e-3))}, ref)


# ---------------------------------------------------------------- missing, empty, garbled

def test_missing_waveform_names_what_is_there():
    waves = {"time": np.linspace(0, 1e-9, 11), "v(ip)": np.zeros(11)}
    with pytest.raises(MeasureError, match=r"no waveform 'v\(qp\)'.*v\(ip\)"):
        m.waveform(waves, "v(qp)")
    t, v = m.waveform(waves, "V(IP)")
    assert t.size == v.size == 11
    with pytest.raises(MeasureError, match="no 'time'"):
        m.waveform({"v(ip)": np.zeros(3)}, "v(ip)")
    with pytest.raises(MeasureError, match="no waveforms"):
        m.waveform({}, "v(ip)")


@pytest.mark.parametrize("t, v, msg", [
    ([], [], "empty waveform"),
    ([0.0], [1.0], "empty waveform"),
    ([0, 1e-9, 2e-9], [0, 1], "2 values against 3"),
    ([0, 1e-9, 2e-9], [0, np.nan, 1], "NaN"),
    ([0, 2e-9, 1e-9], [0, 1, 0], "time goes backwards"),
    ([0, 1e-9], ["a", "b"], "not numeric"),
    ([[0, 1e-9]], [[0, 1]], "one-dimensional"),
    ([1e-9, 1e-9], [0, 1], "spans no time"),
])
def test_garbled_waveform_fails_clearly(t, v, msg):
    with pytest.raises(MeasureError, match=msg):
        m.edges(t, v, 0.5, "rise")


def test_garbled_edges_fail_clearly():
    with pytest.raises(MeasureError, match="NaN"):
        m.period_s([0, np.nan, 1e-9])
    with pytest.raises(MeasureError, match="not numbers"):
        m.tie_pp_ps(["x", "y", "z"])
    with pytest.raises(MeasureError, match="0 edges found"):
        m.period_s([])
    with pytest.raises(MeasureError, match="no reference edge"):
        m.phase_to_nearest_ps([100e-9], np.arange(10) * T_C)
