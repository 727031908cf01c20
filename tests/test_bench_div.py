"""Tests of the div bench's own measurements on synthetic waveforms with known answers.

No ngspice: figures() is fed a hand-made differential clock, I and Q, a CMOS ckc and constant
supply currents on a seeded non-uniform grid, as read_raw would give them; deck_text() is read
for the ring's bits and start.  Tolerances catch a factor of 2, a swapped edge or a sign;
where a worst is picked, unequal values are given in both orders; a missing or garbled input
must fail.
"""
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
          amp_i=0.30, amp_q=0.25, f_out=1 / T_OUT, t_stop=None, seed=11, f_clk=None,
          duty_clk=50.0):
    """Synthetic div.raw: the clock (ckp - ckn) rises 20 ps before each I and Q edge at f_clk
    (default 2 f_out) with duty_clk; I rises at T_I0 + k T with duty_i; Q rises q_rise_deg
    after I and falls duty_q % of a period later, moved by q_fall_deg - q_rise_deg (with equal
    duties, Q's falls are q_fall_deg after I's); ckc rises 40 ps after I with duty_ckc."""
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
    tk = 1 / (f_clk or 2 * f_out)
    k_r = T_I0 - 20e-12 + np.arange(-1, int(t_stop / tk) + 2) * tk
    ckp, ckn = pair(t, k_r, k_r + duty_clk / 100 * tk, 0.2, cm_v=VCC - 1.2)
    return {"time": t, "v(ip)": ip, "v(in)": in_, "v(qp)": qp, "v(qn)": qn, "v(ckc)": ckc,
            "v(ckq)": ckc, "v(ckp)": ckp, "v(ckn)": ckn,
            "i(vccdiv)": np.full(t.size, -2e-3), "i(vccc2c)": np.full(t.size, -1e-3),
            "i(vddc2c)": np.full(t.size, -3e-3)}


# ---------------------------------------------------------------- the deck

def test_deck_sets_the_corner_band_and_code_on_the_bits():
    band, code = 21, 457
    d = div.deck_text("h.spice", "c.spice", band, code, VDD, VCC)
    for k in range(5):
        assert f"Vb{k} b{k}s 0 {VDD if (band >> k) & 1 else 0}" in d
    for k in range(10):
        assert f"Vc{k} c{k}s 0 {VDD if (code >> k) & 1 else 0}" in d
    assert "Xdco ckp ckn b0 b1 b2 b3 b4 itail" in d
    assert "Xdiv ckp ckn ip in qp qn ib_div vccd 0 div" in d
    assert "Ikick ckn ckp" in d                        # the ring's start
    assert " uic" not in d                             # from the operating point
    assert ".nodeset v(xbias.pb)=1.64" in d            # vcc - 0.86 at vcc = 2.5


def test_settings_cover_the_locked_corners():
    assert set(div.SETTING) == {"tt", "slow", "fast"}
    for band, code in div.SETTING.values():
        assert 0 <= band < 32 and 0 <= code < 1024


def test_run_length():
    # 12 ns of settling, then 12 output cycles of 0.5 ns at a 4.0 GHz input
    assert div.t_stop_s(4.0e9) == pytest.approx(18e-9)
    assert div.t_stop_s(3.2e9) == pytest.approx(12e-9 + 12 * 2 / 3.2e9)


# ---------------------------------------------------------------- figures

def test_figures_ideal_quadrature_known_answer():
    f = div.figures(waves(), VCC, VDD)
    assert f["fout_mhz"] == pytest.approx(2000.0, rel=1e-6)
    assert f["iq_err_deg"] < 1e-6
    assert f["duty_err_pct"] < 1e-6
    assert f["ckc_duty_err_pct"] < 1e-6
    assert f["swing_mv"] == pytest.approx(250.0, abs=0.01)     # the smaller: Q
    assert f["power_div_mw"] == pytest.approx(2e-3 * VCC * 1e3)
    assert f["power_c2c_mw"] == pytest.approx((1e-3 * VCC + 3e-3 * VDD) * 1e3)
    assert f["power_mw"] == pytest.approx(5.0 + 6.1)


def test_figures_order_of_printing():
    f = div.figures(waves(), VCC, VDD)
    assert list(f) == ["fout_mhz", "iq_err_deg", "duty_err_pct", "ckc_duty_err_pct",
                       "swing_mv", "power_div_mw", "power_c2c_mw", "power_mw", "f_in_mhz",
                       "clk_duty_err_pct"]


@pytest.mark.parametrize("deg", [93.0, 86.0])
def test_iq_spacing_off_by_a_known_angle_either_sign(deg):
    f = div.figures(waves(q_rise_deg=deg, q_fall_deg=deg), VCC, VDD)
    assert f["iq_err_deg"] == pytest.approx(abs(deg - 90), abs=1e-6)


@pytest.mark.parametrize("rise_deg, fall_deg", [(93.0, 88.0), (88.0, 93.0)])
def test_iq_worst_of_rising_and_falling_pairs_in_either_order(rise_deg, fall_deg):
    # Q's rises 93 deg after I's, its falls 88 deg after I's (and the other way round)
    f = div.figures(waves(q_rise_deg=rise_deg, q_fall_deg=fall_deg), VCC, VDD)
    assert f["iq_err_deg"] == pytest.approx(3.0, abs=1e-6)


def test_q_swapped_with_i_reads_a_180_deg_error():
    w = waves()
    w["v(ip)"], w["v(qp)"] = w["v(qp)"], w["v(ip)"]
    w["v(in)"], w["v(qn)"] = w["v(qn)"], w["v(in)"]
    f = div.figures(w, VCC, VDD)
    assert f["iq_err_deg"] == pytest.approx(180.0, abs=1e-6)     # Q leads: 270 deg


def test_inverted_q_reads_a_180_deg_error():
    w = waves()
    w["v(qp)"], w["v(qn)"] = w["v(qn)"], w["v(qp)"]
    f = div.figures(w, VCC, VDD)
    assert f["iq_err_deg"] == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("duty_i, duty_q", [(47.0, 51.5), (51.5, 47.0)])
def test_duty_worst_of_i_and_q_in_either_order(duty_i, duty_q):
    f = div.figures(waves(duty_i=duty_i, duty_q=duty_q), VCC, VDD)
    assert f["duty_err_pct"] == pytest.approx(3.0, abs=1e-6)
    assert f["ckc_duty_err_pct"] < 1e-6                          # ckc's own, not I's


def test_ckc_duty_is_its_own_figure():
    f = div.figures(waves(duty_ckc=46.0), VCC, VDD)
    assert f["ckc_duty_err_pct"] == pytest.approx(4.0, abs=1e-6)
    assert f["duty_err_pct"] < 1e-6


@pytest.mark.parametrize("amp_i, amp_q", [(0.30, 0.25), (0.25, 0.30)])
def test_swing_is_the_smaller_of_i_and_q_in_either_order(amp_i, amp_q):
    f = div.figures(waves(amp_i=amp_i, amp_q=amp_q), VCC, VDD)
    assert f["swing_mv"] == pytest.approx(250.0, abs=0.01)


def test_output_not_at_half_the_input_fails():
    # I at the clock's frequency (no division) and I at a quarter of it
    with pytest.raises(MeasureError, match="not half of the input"):
        div.figures(waves(f_out=F_IN, f_clk=F_IN), VCC, VDD)
    with pytest.raises(MeasureError, match="not half of the input"):
        div.figures(waves(f_clk=2 * F_IN), VCC, VDD)


def test_ring_off_its_frequency_fails():
    f_out = (1 + div.F_TOL + 0.01) * F_IN / 2
    with pytest.raises(MeasureError, match="from 4000 MHz"):
        div.figures(waves(f_out=f_out), VCC, VDD)
    f = div.figures(waves(f_out=(1 + div.F_TOL - 0.01) * F_IN / 2), VCC, VDD)
    assert f["f_in_mhz"] == pytest.approx((1 + div.F_TOL - 0.01) * 4000, rel=1e-6)


@pytest.mark.parametrize("duty", [48.5, 52.0])
def test_clock_duty_known_answer_either_side(duty):
    f = div.figures(waves(duty_clk=duty), VCC, VDD)
    assert f["clk_duty_err_pct"] == pytest.approx(abs(duty - 50), abs=1e-6)
    assert f["f_in_mhz"] == pytest.approx(4000.0, rel=1e-6)


def test_power_uses_the_supplies_given():
    f = div.figures(waves(), 2.375, 1.14)
    assert f["power_div_mw"] == pytest.approx(2e-3 * 2.375 * 1e3)
    assert f["power_c2c_mw"] == pytest.approx((1e-3 * 2.375 + 3e-3 * 1.14) * 1e3)


def test_supply_current_the_wrong_way_round_fails():
    w = waves()
    w["i(vccdiv)"] = -w["i(vccdiv)"]
    with pytest.raises(MeasureError, match="not a positive"):
        div.figures(w, VCC, VDD)


def test_missing_waveform_fails():
    w = waves()
    del w["v(qn)"]
    with pytest.raises((KeyError, MeasureError)):
        div.figures(w, VCC, VDD)


def test_nan_in_a_waveform_fails():
    w = waves()
    w["v(ip)"][500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        div.figures(w, VCC, VDD)


def test_q_that_stops_switching_fails():
    w = waves()
    t = w["time"]
    stop = t > 14e-9
    w["v(qp)"][stop] = w["v(qp)"][np.flatnonzero(stop)[0]]
    w["v(qn)"][stop] = w["v(qn)"][np.flatnonzero(stop)[0]]
    with pytest.raises(MeasureError):
        div.figures(w, VCC, VDD)


def test_ckc_that_never_switches_fails():
    w = waves()
    w["v(ckc)"] = np.full(w["time"].size, 0.1)
    with pytest.raises(MeasureError, match="ckc"):
        div.figures(w, VCC, VDD)


def test_run_too_short_for_the_settled_cycles_fails():
    # the run ends 2 ns after the settling time: 4 whole output cycles, 8 needed
    w = waves(t_stop=div.T_SETTLE_S + 2e-9)
    with pytest.raises(MeasureError):
        div.figures(w, VCC, VDD)
