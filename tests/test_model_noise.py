"""Tests of the random-jitter estimate (model/noise.py, model/linear.py) with known answers:
the ISF of a known sinusoidal kick response, the phase noise of a constant ISF in closed form,
a pure 1/f^2 phase noise integrated in closed form, TDC quantization of one LSB giving
LSB/sqrt(12), the loop's crossing for a P loop, each source's share in both orders; garbled
input fails.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import linear, noise  # noqa: E402
from model.inputs import ModelError  # noqa: E402

T_OSC = 250e-12            # 4.0 GHz
Q_MAX = 50e-15             # 100 fF x 0.5 V
Q_KICK = 0.5e-15           # 1 % of q_max


def kicks(n=30, seed=3, c0=0.4, c1=0.9, th1=0.7, c2=0.25, th2=-1.1, t0=0.0, q=Q_KICK):
    """Kick times over several cycles and the phase shifts a known ISF gives them."""
    rng = np.random.default_rng(seed)
    t = t0 + np.sort(rng.uniform(0, 8 * T_OSC, n))
    x = 2 * np.pi * ((t - t0) / T_OSC % 1.0)
    gamma = c0 / 2 + c1 * np.cos(x + th1) + c2 * np.cos(2 * x + th2)
    return t, gamma * q / Q_MAX


def test_isf_of_a_known_kick_response_gives_its_coefficients():
    t, dphi = kicks()
    isf = noise.isf_fourier(t, dphi, Q_KICK, Q_MAX, T_OSC, harmonics=4)
    assert isf["c0"] == pytest.approx(0.4, abs=1e-9)
    assert isf["c"][:2] == pytest.approx([0.9, 0.25], abs=1e-9)
    assert isf["theta"][:2] == pytest.approx([0.7, -1.1], abs=1e-9)
    assert isf["c"][2:] == pytest.approx([0, 0], abs=1e-9)
    assert isf["rms"] == pytest.approx(math.sqrt(0.4 ** 2 / 4 + (0.9 ** 2 + 0.25 ** 2) / 2))
    # kicks of the other sign and a later time origin give the same ISF
    t2, dphi2 = kicks(t0=37e-12, q=-Q_KICK)
    isf2 = noise.isf_fourier(t2, dphi2, -Q_KICK, Q_MAX, T_OSC, t_zero_s=37e-12, harmonics=4)
    assert isf2["c"][0] == pytest.approx(0.9, abs=1e-9)
    assert isf2["theta"][0] == pytest.approx(0.7, abs=1e-9)
    x = np.linspace(0, 2 * np.pi, 7)
    assert noise.isf_value(isf, x) == pytest.approx(0.2 + 0.9 * np.cos(x + 0.7)
                                                    + 0.25 * np.cos(2 * x - 1.1), abs=1e-9)


def test_earlier_edges_are_a_positive_phase_shift():
    assert noise.phase_shift_rad([-2.5e-12, 5e-12], T_OSC) == pytest.approx(
        [2 * np.pi * 0.01, -2 * np.pi * 0.02])


def test_garbled_kicks_fail():
    t, dphi = kicks(n=20)
    for args in ((t, dphi[:-1]), (t, np.r_[dphi[:-1], np.nan]), (t[:2], dphi[:2]),
                 (np.r_[t[:-1], t[0] + T_OSC], dphi)):        # two kicks at one phase
        with pytest.raises(ModelError):
            noise.isf_fourier(*args, Q_KICK, Q_MAX, T_OSC)
    with pytest.raises(ModelError):
        noise.isf_fourier(t, dphi, Q_KICK, Q_MAX, T_OSC, harmonics=10)
    with pytest.raises(ModelError):
        noise.isf_fourier(t, dphi, 0.0, Q_MAX, T_OSC)


def test_constant_isf_and_white_noise_give_the_closed_form():
    # Gamma = 0.5 everywhere (c0 = 1), 4kT/R of 1 kohm at 8 bias points
    isf = {"c0": 1.0, "c": np.zeros(0), "theta": np.zeros(0)}
    s_w = 1.656e-23
    x = np.arange(8) * 2 * np.pi / 8
    f = np.array([1e5, 1e6])
    l_db = noise.ring_phase_noise_dbc_hz(f, isf, Q_MAX, x, np.full(8, s_w), np.zeros(8))
    want = 10 * np.log10(0.25 * s_w / (2 * Q_MAX ** 2 * (2 * np.pi * f) ** 2))
    assert l_db == pytest.approx(want, abs=1e-9)
    # six alike sources: +7.78 dB; flicker alone: 1/f^3, 30 dB a decade
    l6 = noise.ring_phase_noise_dbc_hz(f, isf, Q_MAX, x, np.full(8, s_w), np.zeros(8), count=6)
    assert l6 - l_db == pytest.approx(10 * np.log10(6), abs=1e-9)
    lf = noise.ring_phase_noise_dbc_hz(f, isf, Q_MAX, x, np.zeros(8), np.full(8, 1e-18))
    assert lf[0] - lf[1] == pytest.approx(30.0, abs=1e-9)
    by = noise.ring_phase_noise_by_source(f, isf, Q_MAX, x, {
        "load": (np.full(8, s_w), np.zeros(8), 6), "tail": (np.zeros(8), np.full(8, 1e-18), 1)})
    assert by["load"] == pytest.approx(l6) and by["tail"] == pytest.approx(lf)
    with pytest.raises(ModelError):
        noise.ring_phase_noise_by_source(f, isf, Q_MAX, x, {})


def test_cyclostationary_source_is_weighted_by_the_isf_where_it_is_on():
    # Gamma = cos x, the source on only while |x| < pi/2: the white part sees <Gamma^2 S> = S/4
    # and the flicker <Gamma sqrt K> = sqrt(K)/pi (Gamma's mean is 0, but not where the source
    # is on); the bias points are uneven, weighted round the cycle
    isf = {"c0": 0.0, "c": np.array([1.0]), "theta": np.array([0.0])}
    x = np.sort(np.r_[np.linspace(0, 2 * np.pi, 2001)[:-1], 0.123, 4.5678])
    on = np.cos(x) > 0
    s_w, k = 1e-22, 1e-16
    f = np.array([1e6])
    lw = noise.ring_phase_noise_dbc_hz(f, isf, Q_MAX, x, np.where(on, s_w, 0), np.zeros(x.size))
    want = 10 * np.log10(s_w / 4 / (2 * Q_MAX ** 2 * (2 * np.pi * 1e6) ** 2))
    assert lw[0] == pytest.approx(want, abs=0.01)
    lf = noise.ring_phase_noise_dbc_hz(f, isf, Q_MAX, x, np.zeros(x.size), np.where(on, k, 0))
    want_f = 10 * np.log10((math.sqrt(k) / np.pi) ** 2 / 1e6
                           / (2 * Q_MAX ** 2 * (2 * np.pi * 1e6) ** 2))
    assert lf[0] == pytest.approx(want_f, abs=0.01)


def test_noise_density_splits_into_white_and_flicker():
    f = np.geomspace(1e3, 1e9, 25)
    s = np.vstack([2e-24 + 3e-19 / f, 5e-24 + 0 / f])
    white, flick = noise.noise_psd_split(f, s)
    assert white == pytest.approx([2e-24, 5e-24], rel=1e-6)
    assert flick[0] == pytest.approx(3e-19, rel=1e-6)
    assert flick[1] == pytest.approx(0, abs=1e-30)
    for bad in ((f, s[:, :-1]), (f, -s), (f, np.r_[s[0, :-1], np.nan])):
        with pytest.raises(ModelError):
            noise.noise_psd_split(*bad)


def test_pure_one_over_f_squared_integrates_to_the_closed_form():
    # L = -100 dBc/Hz at 1 MHz, falling 20 dB a decade: int S = S(1M) 1e12 (1/f_lo - 1/f_hi)
    f = noise.offset_grid_hz(10e3, 50e6, points_per_decade=5)
    s = noise.phase_psd_rad2_hz(-100 - 20 * np.log10(f / 1e6))
    want = 2e-10 * 1e12 * (1 / 10e3 - 1 / 50e6)
    assert noise.integrated_phase_rad2(f, s) == pytest.approx(want, rel=1e-12)
    assert noise.rms_jitter_ps(f, s, 4e9) == pytest.approx(math.sqrt(want) / (2 * math.pi * 4e9)
                                                           * 1e12, rel=1e-12)
    # 1/f (b = -1) and flat spectra too
    assert noise.integrated_phase_rad2(f, 1e-9 * 1e6 / f) == pytest.approx(
        1e-3 * math.log(5000), rel=1e-12)
    assert noise.integrated_phase_rad2(f, np.full(f.size, 1e-15)) == pytest.approx(
        1e-15 * (50e6 - 10e3), rel=1e-12)
    for bad in ((f[::-1], s), (f, -s), (f, s[:-1])):
        with pytest.raises(ModelError):
            noise.integrated_phase_rad2(*bad)


def test_tdc_quantization_of_one_lsb_is_lsb_over_sqrt12():
    lsb = 62.5e-12
    f = noise.offset_grid_hz(1e-3, 50e6, points_per_decade=2)
    s = noise.tdc_quantization_psd_rad2_hz(f, lsb, 100e6, 4e9)
    assert noise.rms_jitter_ps(f, s, 4e9) == pytest.approx(lsb / math.sqrt(12) * 1e12,
                                                           rel=1e-9)


def test_p_loop_crosses_where_its_gain_says():
    # L ~ 4 K_D Kp / (j 2 pi f) well below the reference rate: f_c = 4 K_D Kp / (2 pi);
    # the margin is 90 degrees less 1.5 cycles of delay at f_c (z^-1 and the hold)
    kd, kp, t = 0.35e6, 1.0, 10e-9
    pm, fc = linear.phase_margin_deg(kp, 0.0, kd, t)
    assert fc == pytest.approx(4 * kd * kp / (2 * math.pi), rel=0.005)
    assert pm == pytest.approx(90 - 360 * fc * 1.5 * t, abs=0.05)
    # in band the output follows the reference and the DCO's noise is taken away
    f = np.array([1e3])
    assert abs(linear.reference_transfer(f, 9, 0.25, kd, t)[0]) == pytest.approx(1, abs=1e-4)
    assert abs(linear.dco_transfer(f, 9, 0.25, kd, t)[0]) < 1e-5
    with pytest.raises(ModelError):
        linear.loop_gain(f, 9, 0.25, kd, t, latency_s=t)


def test_rj_shares_name_the_larger_source_in_both_orders():
    f = noise.offset_grid_hz(10e3, 50e6, 20)
    big, small = np.full(f.size, 4e-16), np.full(f.size, 1e-16)
    for srcs in ({"tdc": big, "dac": small}, {"dac": small, "tdc": big}):
        rj, share = noise.rj_rms_ps(f, srcs, 4e9)
        assert share["tdc"] == pytest.approx(0.8) and share["dac"] == pytest.approx(0.2)
        assert rj == pytest.approx(math.sqrt(5e-16 * (50e6 - 10e3)) / (2 * math.pi * 4e9)
                                   * 1e12, rel=1e-9)
    with pytest.raises(ModelError):
        noise.rj_rms_ps(f, {}, 4e9)


def test_sources_through_the_loop():
    f = noise.offset_grid_hz()
    ring = {"load": noise.phase_psd_rad2_hz(-100 - 20 * np.log10(f / 1e6))}
    out = noise.output_psd_by_source(f, ring, 62.5e-12, -150, 9, 0.25, 0.35e6, 40,
                                     latency_s=0.5e-9)
    assert sorted(out) == ["dac", "reference", "ring:load", "tdc"]
    # the DAC's held rounding, at low offsets: S_phi = 2 K_D^2 T / (12 f^2), loop not acting
    s_dac = noise.dac_quantization_psd_rad2_hz(np.array([1e3]), 0.35e6, 10e-9)
    assert s_dac[0] == pytest.approx(2 * 0.35e6 ** 2 * 10e-9 / 12 / 1e6, rel=1e-6)
    # the ring is suppressed in band, passed above it; the TDC the other way round
    assert out["ring:load"][0] < 1e-3 * ring["load"][0]
    assert out["ring:load"][-1] == pytest.approx(ring["load"][-1], rel=0.5)
    with pytest.raises(ModelError):
        noise.output_psd_by_source(f, {"load": ring["load"][:-1]}, 62.5e-12, -150, 9, 0.25,
                                   0.35e6, 40)
