"""Tests of the div bench's own measurements on synthetic waveforms with known answers.

No ngspice: figures() is fed hand-made differential I and Q, a CMOS ckc and constant supply
currents on a seeded non-uniform grid, as read_raw would give them; clock_pwl() is read back
as the source ngspice would draw.  Tolerances catch a factor of 2, a swapped edge or a sign;
where a worst is picked, unequal values are given in both orders; a missing or garbled input
must fail.
"""
import re
import sys
from pathlib import Path

import numpy as np

from synth import clock_pwl  # noqa: E402
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

F_IN = 4.0e9
T_OUT = 2 / F_IN                  # I and Q at 2.0 GHz
VCC, VDD = 2.5, 1.2
T_EDGE = 30e-12                   # 0..100 % edges of the synthetic outputs
T_I0 = 0.1e-9                     # I's first rising edge


def grid(t_stop, dt_min=1e-12, dt_max=6e-12, seed=11):
    """Seeded non-uniform time grid from 0 to t_stop, steps in [dt_min, dt_max]."""
    rng = np.random.default_rng(seed)
    n = int(t_stop / dt_min) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(dt_min, dt_max, n))))
    t = t[t < t_stop]
    return np.append(t, t_stop)


def square(t, rises, falls, low, high, tr=T_EDGE):
    """Trapezoid through the given mid-level rise and fall times (linear 0..100 % edges of tr)."""
    return clock_pwl(t, rises, falls, low, high, tr)


def pair(t, rises, falls, amp_v, cm_v=VCC - 0.4):
    """(p, n) of a differential output whose p - n crosses zero at the rises and falls, with a
    differential amplitude (max - min) / 2 of amp_v."""
    d = square(t, rises, falls, -amp_v, amp_v)
    return cm_v + d / 2, cm_v - d / 2


def waves(duty_i=50.0, duty_q=50.0, q_rise_deg=90.0, q_fall_deg=90.0, duty_ckc=50.0,
          amp_i=0.30, amp_q=0.25, f_out=1 / T_OUT, t_stop=None, seed=11):
    """Synthetic div.raw: I rises at T_I0 + k T with duty_i; Q rises q_rise_deg after I and
    falls duty_q % of a period later, moved by q_fall_deg - q_rise_deg (with equal duties,
    Q's falls are q_fall_deg after I's); ckc rises 40 ps after I with duty_ckc."""
    t_stop = t_stop or div.t_stop_s(F_IN)
    t = grid(t_stop, seed=seed)
    T = 1 / f_out
    n = int(t_stop / T) + 2
    i_r = T_I0 + np.arange(-1, n) * T
    i_f = i_r + duty_i / 100 * T
    q_r = i_r + q_rise_deg / 360 * T
    q_f = q_r + duty_q / 100 * T + (q_fall_deg - q_rise_deg) / 360 * T
    ip, in_ = pair(t, i_r, i_f, amp_i)
    qp, qn = pair(t, q_r, q_f, amp_q)
    ckc = square(t, i_r + 40e-12, i_r + 40e-12 + duty_ckc / 100 * T, 0.0, VDD)
    return {"time": t, "v(ip)": ip, "v(in)": in_, "v(qp)": qp, "v(qn)": qn, "v(ckc)": ckc,
            "v(ckq)": ckc, "v(ckp)": np.zeros(t.size), "v(ckn)": np.zeros(t.size),
            "i(vccdiv)": np.full(t.size, -2e-3), "i(vccc2c)": np.full(t.size, -1e-3),
            "i(vddc2c)": np.full(t.size, -3e-3)}


# ---------------------------------------------------------------- the clock source

def pwl_points(text, vcc=VCC):
    """(t, v) of a PWL(...) r=0 source text, brace expressions evaluated with vcc."""
    m = re.fullmatch(r"PWL\((.*)\) r=0", text)
    assert m, text
    tok = m.group(1).split()
    t = np.array([float(x) for x in tok[0::2]])
    v = np.array([eval(x.strip("{}").replace("vcc", repr(vcc)), {}) for x in tok[1::2]])
    return t, v


def test_clock_pwl_levels_edges_and_sign():
    T = 1 / F_IN
    tp, vp = pwl_points(div.clock_pwl(T, 30e-12, 1.2, 0.4, +1))
    tn, vn = pwl_points(div.clock_pwl(T, 30e-12, 1.2, 0.4, -1))
    assert np.array_equal(tp, tn)
    assert tp[0] == 0 and tp[-1] == pytest.approx(T)
    assert vp[0] == pytest.approx(1.3) and vp[-1] == pytest.approx(1.3)   # starts mid-edge
    assert vp.max() == pytest.approx(1.5) and vp.min() == pytest.approx(1.1)
    assert np.allclose(vp + vn, 2 * 1.3)                                  # complementary
    # the differential clock, repeated (r=0): rises at k T, falls at (k + 1/2) T
    t = np.linspace(0.25 * T, 2.25 * T, 20001)
    d = np.interp(t % T, tp, vp - vn)
    rise = measure.edges(t, d, 0.0, "rise")
    fall = measure.edges(t, d, 0.0, "fall")
    assert np.allclose(rise, [T, 2 * T], atol=1e-15)
    assert np.allclose(fall, [T / 2, 1.5 * T], atol=1e-15)
    k = np.flatnonzero((tp > 0) & (tp < T))
    assert np.allclose(np.diff(tp[k])[[0, 2]], T / 2 - 30e-12)            # flat tops
    assert tp[1] - tp[0] == pytest.approx(15e-12)                         # half an edge
    assert vp[1] > vp[0] > vn[1]                                          # ckp rises first


def test_clock_pwl_common_mode_and_swing_arguments():
    tp, vp = pwl_points(div.clock_pwl(1e-9, 50e-12, 1.0, 0.6, +1), vcc=2.375)
    assert vp[0] == pytest.approx(1.375)
    assert np.ptp(vp) == pytest.approx(0.6)
    assert tp[1] == pytest.approx(25e-12)


def test_run_length():
    # 12 ns of settling, then 12 output cycles of 0.5 ns at a 4.0 GHz input
    assert div.t_stop_s(4.0e9) == pytest.approx(18e-9)
    assert div.t_stop_s(3.2e9) == pytest.approx(12e-9 + 12 * 2 / 3.2e9)


# ---------------------------------------------------------------- figures

def test_figures_ideal_quadrature_known_answer():
    f = div.figures(waves(), F_IN, VCC, VDD)
    assert f["fout_mhz"] == pytest.approx(2000.0, rel=1e-6)
    assert f["iq_err_deg"] < 1e-6
    assert f["duty_err_pct"] < 1e-6
    assert f["ckc_duty_err_pct"] < 1e-6
    assert f["swing_mv"] == pytest.approx(250.0, abs=0.01)     # the smaller: Q
    assert f["power_div_mw"] == pytest.approx(2e-3 * VCC * 1e3)
    assert f["power_c2c_mw"] == pytest.approx((1e-3 * VCC + 3e-3 * VDD) * 1e3)
    assert f["power_mw"] == pytest.approx(5.0 + 6.1)


def test_figures_order_of_printing():
    f = div.figures(waves(), F_IN, VCC, VDD)
    assert list(f) == ["fout_mhz", "iq_err_deg", "duty_err_pct", "ckc_duty_err_pct",
                       "swing_mv", "power_div_mw", "power_c2c_mw", "power_mw"]


@pytest.mark.parametrize("deg", [93.0, 86.0])
def test_iq_spacing_off_by_a_known_angle_either_sign(deg):
    f = div.figures(waves(q_rise_deg=deg, q_fall_deg=deg), F_IN, VCC, VDD)
    assert f["iq_err_deg"] == pytest.approx(abs(deg - 90), abs=1e-6)


@pytest.mark.parametrize("rise_deg, fall_deg", [(93.0, 88.0), (88.0, 93.0)])
def test_iq_worst_of_rising_and_falling_pairs_in_either_order(rise_deg, fall_deg):
    # Q's rises 93 deg after I's, its falls 88 deg after I's (and the other way round)
    f = div.figures(waves(q_rise_deg=rise_deg, q_fall_deg=fall_deg), F_IN, VCC, VDD)
    assert f["iq_err_deg"] == pytest.approx(3.0, abs=1e-6)


def test_q_swapped_with_i_reads_a_180_deg_error():
    w = waves()
    w["v(ip)"], w["v(qp)"] = w["v(qp)"], w["v(ip)"]
    w["v(in)"], w["v(qn)"] = w["v(qn)"], w["v(in)"]
    f = div.figures(w, F_IN, VCC, VDD)
    assert f["iq_err_deg"] == pytest.approx(180.0, abs=1e-6)     # Q leads: 270 deg


def test_inverted_q_reads_a_180_deg_error():
    w = waves()
    w["v(qp)"], w["v(qn)"] = w["v(qn)"], w["v(qp)"]
    f = div.figures(w, F_IN, VCC, VDD)
    assert f["iq_err_deg"] == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("duty_i, duty_q", [(47.0, 51.5), (51.5, 47.0)])
def test_duty_worst_of_i_and_q_in_either_order(duty_i, duty_q):
    f = div.figures(waves(duty_i=duty_i, duty_q=duty_q), F_IN, VCC, VDD)
    assert f["duty_err_pct"] == pytest.approx(3.0, abs=1e-6)
    assert f["ckc_duty_err_pct"] < 1e-6                          # ckc's own, not I's


def test_ckc_duty_is_its_own_figure():
    f = div.figures(waves(duty_ckc=46.0), F_IN, VCC, VDD)
    assert f["ckc_duty_err_pct"] == pytest.approx(4.0, abs=1e-6)
    assert f["duty_err_pct"] < 1e-6


@pytest.mark.parametrize("amp_i, amp_q", [(0.30, 0.25), (0.25, 0.30)])
def test_swing_is_the_smaller_of_i_and_q_in_either_order(amp_i, amp_q):
    f = div.figures(waves(amp_i=amp_i, amp_q=amp_q), F_IN, VCC, VDD)
    assert f["swing_mv"] == pytest.approx(250.0, abs=0.01)


def test_output_not_at_half_the_input_fails():
    # I at the input frequency (no division) and I at a quarter of it
    with pytest.raises(MeasureError, match="not half of the input"):
        div.figures(waves(), 2 * F_IN, VCC, VDD)
    with pytest.raises(MeasureError, match="not half of the input"):
        div.figures(waves(), F_IN / 2, VCC, VDD)


def test_power_uses_the_supplies_given():
    f = div.figures(waves(), F_IN, 2.375, 1.14)
    assert f["power_div_mw"] == pytest.approx(2e-3 * 2.375 * 1e3)
    assert f["power_c2c_mw"] == pytest.approx((1e-3 * 2.375 + 3e-3 * 1.14) * 1e3)


def test_supply_current_the_wrong_way_round_fails():
    w = waves()
    w["i(vccdiv)"] = -w["i(vccdiv)"]
    with pytest.raises(MeasureError, match="not a positive"):
        div.figures(w, F_IN, VCC, VDD)


def test_missing_waveform_fails():
    w = waves()
    del w["v(qn)"]
    with pytest.raises((KeyError, MeasureError)):
        div.figures(w, F_IN, VCC, VDD)


def test_nan_in_a_waveform_fails():
    w = waves()
    w["v(ip)"][500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        div.figures(w, F_IN, VCC, VDD)


def test_q_that_stops_switching_fails():
    w = waves()
    t = w["time"]
    stop = t > 14e-9
    w["v(qp)"][stop] = w["v(qp)"][np.flatnonzero(stop)[0]]
    w["v(qn)"][stop] = w["v(qn)"][np.flatnonzero(stop)[0]]
    with pytest.raises(MeasureError):
        div.figures(w, F_IN, VCC, VDD)


def test_ckc_that_never_switches_fails():
    w = waves()
    w["v(ckc)"] = np.full(w["time"].size, 0.1)
    with pytest.raises(MeasureError, match="ckc"):
        div.figures(w, F_IN, VCC, VDD)


def test_run_too_short_for_the_settled_cycles_fails():
    # the run ends 2 ns after the settling time: 4 whole output cycles, 8 needed
    w = waves(t_stop=div.T_SETTLE_S + 2e-9)
    with pytest.raises(MeasureError):
        div.figures(w, F_IN, VCC, VDD)
